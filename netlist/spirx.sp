.subckt spirx rf_in rf_out vdd vss vss_stage vss_buf enable low_gain

* GROUNDS
* Three ground nets leave the chip through six pads, in this order along the package's row:
* vss_stage, vss_stage, vss_stage, vss, vss_buf, vss, then the supply pad.
* vss_stage (pads 1 to 3): the source coil's return and the stage's own decoupling, so M1's
* current circulates on chip. Three bonds in parallel shrink the uncoupled inductance in the
* source's return, which the neutralisation would otherwise follow.
* vss (pads 4 and 6): the substrate, the bias, the gate feed, the main decoupling and the digital
* core. Its pads keep vss_buf and the supply away from vss_stage, since adjacent bonds couple.
* vss_buf (pad 5): the buffer's source, which carries the output current.
* A bond shared by the source coil and the buffer closes a loop from the output to the input.
xmatch rf_in rfin input_match
xcore rfin drain source rf_out vdd vdd_stage vss vss_stage vss_buf enable low_gain spirx_core
xtr drain vdd_stage source vss_stage transformer
.ends spirx
