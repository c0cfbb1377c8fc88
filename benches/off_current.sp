spirx off-current bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include lumped/package.sp

* The core is placed in the deck, wired as netlist/spirx.sp does, so that its inner nets
* (xcore.enable_b) map onto the extraction.

* SUPPLY AND PACKAGE
vbench bench 0 pwl(0 0 1u {vdd})
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
rport1 rf_in 0 50
rload rf_out 0 50

* AMPLIFIER
xmatch rf_in rfin input_match
xcore rfin drain source rf_out vdd vdd_stage vss vss_stage vss_buf enable low_gain spirx_core
xtr drain vdd_stage source vss_stage transformer

* PIN DRIVERS
* The digital core's inverters hold low_gain low and take enable low at 3 us, once the
* amplifier runs, so the bench reaches the off state the way the chip does.
venable_in enable_in 0 pwl(0 0 3u 0 3.0001u {vdd})
xenable enable enable_in vdd vss sg13g2_inv_1
xlow_gain low_gain vdd vdd vss sg13g2_inv_1

* DAMPING BRANCH COPY
* The decoupling's damping switch and MOS capacitor, same size, on a source of their own
* that follows the chip's vdd, with the switch's gate on the chip's enable_b. Its current
* stands for the branch inside the core, whose devices the extraction renumbers.
edamp_supply damp_supply 0 vdd vss 1
edamp_gate damp_gate 0 xcore.enable_b vss 1
vdamp damp_supply damp_source 0
xdamp_switch damp damp_gate damp_source damp_source sg13_lv_pmos w=240u l=0.13u ng=48
xdamp_cap 0 damp 0 0 sg13_lv_nmos w=3440u l=1u ng=688

.control
set num_threads=1
save i(vbench) i(vdamp)
tran 10n 53u

* OFF-STATE WINDOW
* 40 to 50 us after enable falls. M1's gate is down within 2 us, but the buffer's drain
* discharges through its own diode-connected nMOS in weak inversion, a tail that falls as
* 1/t and still adds about 5 % at tt here against the DC operating point. The damping node
* falls through the MOS capacitor's gate leakage and takes milliseconds to rest. Its switch
* leaks about 2 nA less here than at that rest at tt, and under 1 nA less at ff_cold and 85 C.
meas tran supply_a avg i(vbench) from=43u to=53u
meas tran damp_a avg i(vdamp) from=43u to=53u
let off_current_ua = -supply_a * 1e6
let damping_ua = damp_a * 1e6
echo "off_current_ua = $&off_current_ua"
echo "damping_ua = $&damping_ua"
.endc
.end
