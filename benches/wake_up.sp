spirx wake-up bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include lumped/package.sp

* SUPPLY AND PACKAGE
vbench bench 0 pwl(0 0 1u {vdd})
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* TIMING
* enable rises at rise1 and rise2 and falls at fall1, each with 100 ps edges. The bias rests
* for 2 us after supply-up and 4 us between the cycles. Each cycle is on for 2 us, the row's
* limit, so a later wake fails the post script, which takes the last window as settled.
.param rise1=3u
.param fall1=5u
.param rise2=9u
.param stop=11u
.csparam rise1={rise1}
.csparam fall1={fall1}
.csparam rise2={rise2}
.csparam stop={stop}
.param edge=100p
.param lead=30n

* PORTS
* -40 dBm available while the amplifier is on, from 30 ns before each rising edge, so the
* match has rung in before the gain is judged. The tone is off while the bias rests.
vtone_gate tone_gate 0 pwl(0 0 {rise1 - lead} 0 {rise1 - lead + 1n} 1 {fall1} 1 {fall1 + 1n} 0
+ {rise2 - lead} 0 {rise2 - lead + 1n} 1)
btone source1 0 v = 6.325m * sin(2 * pi * 2.44e9 * time) * v(tone_gate)
rport1 source1 rf_in 50
rload rf_out 0 50

* AMPLIFIER
xmatch rf_in rfin input_match
xcore rfin drain source rf_out vdd vdd_stage vss vss_stage vss_buf enable low_gain spirx_core
xtr drain vdd_stage source vss_stage transformer

* PIN DRIVERS
* The digital core's inverters on the chip's vdd, enable low through supply-up.
venable_in enable_in 0 pwl(0 {vdd} {rise1} {vdd} {rise1 + edge} 0 {fall1} 0 {fall1 + edge} {vdd}
+ {rise2} {vdd} {rise2 + edge} 0)
xenable enable enable_in vdd vss sg13g2_inv_1
xlow_gain low_gain vdd vdd vss sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out)
* The step is left to the error control, about 13 ps while the tone runs and 1 ns in the
* rests. At tt, a run with a 10 ps maximum step and longer cycles read the gain 0.37 dB
* higher and both wake-up times within 5 ns of this deck's.
tran 1n $&stop
wrdata wake_up.txt v(rf_out)
echo "rise fall" > wake_up_edges.txt
echo "$&rise1 $&fall1" >> wake_up_edges.txt
echo "$&rise2 $&stop" >> wake_up_edges.txt
.endc
.end
