spirx amplify bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp
.include lumped/package.sp
.include benches/pins.sp
.include benches/aggressor.sp

* SUPPLY AND PACKAGE
* Ramp over 1 us from zero, so the bias starts by itself.
vbench bench 0 pwl(0 0 1u {vdd})
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
* -40 dBm available from tone_start. tone_start = 0 starts it with the supply ramp, for
* the recorded run that times the gain's settling.
.param tone_start=1.3u
btone source1 0 v = 6.325m * sin(2 * pi * 2.44e9 * (time - {tone_start})) * (time > {tone_start} ? 1 : 0)
rport1 source1 rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

* DIGITAL AGGRESSOR
* A 32 MHz clock with 100 ps edges from 50 ohm, started once the supply is up, drives
* kit inverters that draw from the chip's vdd behind the supply pad and return through the
* vss pad, as the chip's digital core does. vsense only reads their current.
* clock_on = 0 holds the clock low, for the recorded run without the aggressor.
.param clock_on=1
vclock clock_source 0 pulse(0 {vdd * clock_on} 1u 100p 100p 15.525n 31.25n)
rclock clock_source clock 50
vsense vdd aggressor_vdd 0
xaggressor clock aggressor_vdd vss aggressor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(vdd) i(vsense)
tran 2p 3u 0 10p
wrdata amplify.txt v(rf_out) v(vdd) i(vsense)
.endc
.end
