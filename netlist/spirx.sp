.subckt spirx rf_in rf_out vdd vss vss_stage vss_buf

* GROUNDS
* Three ground nets leave the chip through four pads.
* vss_stage (two pads): the source coil's return and the stage's own decoupling, so M1's current
* circulates on chip and the bonds carry only the input current.
* vss_buf (one pad): the buffer's source, which carries the output current.
* vss (one pad): the substrate, the bias, the gate feed, the main decoupling and the digital core.
* A bond shared by the source coil and the buffer closes a loop from the output to the input.
xmatch rf_in rfin input_match
xcore rfin drain source rf_out vdd vdd_stage vss vss_stage vss_buf spirx_core
xtr drain vdd_stage source vss_stage transformer
.ends spirx
