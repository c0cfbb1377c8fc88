.subckt spirx rf_in rf_out vdd vss vss_stage vss_buf

* GROUNDS
* Three ground nets leave the chip through four pads.
* vss_stage (one pad): the source coil's return and the stage's own decoupling, so M1's current
* circulates on chip and the bond carries mostly the input and interstage currents.
* vss_buf (one pad): the buffer's source, which carries the output current.
* vss (two pads): the substrate, the bias, the gate feed, the main decoupling and the digital core.
* It takes the supply's tone and the digital core's current, and every wire's capacitance to
* the substrate lands on it, so it gets the second pad.
* A bond shared by the source coil and the buffer closes a loop from the output to the input.
xmatch rf_in rfin input_match
xcore rfin drain source rf_out vdd vdd_stage vss vss_stage vss_buf spirx_core
xtr drain vdd_stage source vss_stage transformer
.ends spirx
