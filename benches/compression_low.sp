spirx low-gain compression bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp
.include lumped/package.sp
.include benches/pins.sp

* SUPPLY AND PACKAGE
vbench bench 0 dc {vdd}
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
* Peak EMF behind 50 ohm for -30 dBm of available power; the second run is -10 dBm, BLE's largest
* input.
* The tone stops after exactly 98 periods, at a zero crossing.
.param amplitude=20m
btone source1 0 v = {amplitude} * sin(2 * pi * 2.44e9 * time) * (time < 40.1639e-9 ? 1 : 0)
rport1 source1 rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out)

* LOW GAIN
alterparam low_gain_on=1
reset

* Both runs keep a 2 ps maximum step, because a coarser one damps a growing mode
* above 10 GHz numerically and gives the two levels different numerical loss.
tran 1p 70.2n 0 2p
wrdata compression_low_small.txt v(rf_out)
alterparam amplitude=200m
reset
tran 1p 70.2n 0 2p
wrdata compression_low_large.txt v(rf_out)
.endc
.end
