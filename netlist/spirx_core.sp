.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf

* INPUT
* One MIM may not exceed 75 um square, so the 12 pF are two plates. Their bottom plates are rfin.
xcin1 gate rfin cap_cmim w=90u l=45u
xcin2 gate rfin cap_cmim w=90u l=45u

* AMPLIFIER
xstage gate drain source vdd vdd_stage vss vss_stage lna_stage
xbuf drain rfout vdd vss vss_buf pbias out_buffer

* BIAS
xbias vdd vss pbias cgm_bias
xfeed vdd vss pbias gate gate_feed

* SUPPLY
xdecap vdd vss decap
.ends spirx_core
