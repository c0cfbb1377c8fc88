spirx mode-change bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp
.include lumped/package.sp

* SUPPLY AND PACKAGE
vbench bench 0 dc {vdd}
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
* -30 dBm available at 2.44 GHz throughout.
btone source1 0 v = 20m * sin(2 * pi * 2.44e9 * time)
rport1 source1 rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

* PIN DRIVERS
* The digital core's inverters: enable held high, low_gain high from 0.2 to 1.4 us, with
* 100 ps edges at the inverter's input.
venable_in enable_in 0 dc 0
vlow_gain_in low_gain_in 0 pulse({vdd} 0 0.2u 100p 100p 1.2u 10u)
xenable enable enable_in vdd vss sg13g2_inv_1
xlow_gain low_gain low_gain_in vdd vss sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out)
tran 2p 2.6u 0 10p
wrdata mode_change.txt v(rf_out)
.endc
.end
