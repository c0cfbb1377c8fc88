spirx low-gain bench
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
vport1 source1 0 dc 0 ac 1
rport1 source1 rf_in 50
vport2 source2 0 dc 0 ac 0
rport2 source2 rf_out 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out)

* HIGH GAIN
ac lin 81 2.40g 2.48g
wrdata low_gain_high_forward.txt v(rf_in) v(rf_out)

* LOW GAIN
* The digital core's inverter takes low_gain high; the operating point is solved again.
alterparam low_gain_on=1
reset
ac lin 81 2.40g 2.48g
wrdata low_gain_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata low_gain_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata low_gain_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata low_gain_wide_reverse.txt v(rf_in) v(rf_out)
.endc
.end
