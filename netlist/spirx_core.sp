.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf

* INPUT
* 3.75 pF is enough to block DC. Its bottom plate (rfin) lies over a shield on vss_stage, so a
* larger plate puts more of the stage's ground bounce onto the input.
xcin gate rfin cap_cmim w=50u l=50u

* AMPLIFIER
xstage gate drain source vdd vdd_stage vss vss_stage lna_stage
xbuf drain rfout vdd vss vss_buf pbias out_buffer

* BIAS
xbias vdd vss pbias cgm_bias
xfeed vdd vss pbias gate gate_feed

* SUPPLY
xdecap vdd vss decap
.ends spirx_core
