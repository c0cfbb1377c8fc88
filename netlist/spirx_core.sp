.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf enable low_gain

* INPUT
* 3.75 pF is enough to block DC. Its bottom plate (rfin) lies over a shield on vss_stage, so a
* larger plate puts more of the stage's ground bounce onto the input.
xcin gate rfin cap_cmim w=50u l=50u

* AMPLIFIER
xstage gate drain source vdd vdd_stage vss vss_stage lg_on lna_stage
xbuf drain rfout vdd vss vss_buf pbias out_buffer

* BIAS
xbias vdd vss pbias enable enable_b cgm_bias
xfeed vdd vss pbias gate enable_b lg_on gate_feed

* SUPPLY
xdecap vdd vss enable_b decap

* MODES
* enable low turns the bias, the gate feed, the stage and the buffer off and lets the damping
* capacitance float; low_gain high switches in the stage's drain shunt and the feed's gate shunt.
xmodes vdd vss enable low_gain enable_b lg_on mode_drivers
.ends spirx_core
