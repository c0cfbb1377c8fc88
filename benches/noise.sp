spirx noise bench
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
* Both port resistors are noiseless. The source's noise is counted at 290 K in the
* post script, and the load's belongs to the next stage.
vport1 source1 0 dc 0 ac 1
rport1 source1 rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_out) vport1 lin 81 2.40g 2.48g
setplot previous
wrdata noise_band.txt inoise_spectrum
.endc
.end
