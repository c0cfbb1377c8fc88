.subckt spirx_core rfin drain source rfout vdd vss

* INPUT
xcin gate rfin cap_cmim w=73u l=73u                ; 8.0 pF, halves S11's pull from the MIM corner against 4 pF; bottom plate on rfin

* AMPLIFIER
xstage gate drain source vdd vss lna_stage
xbuf drain rfout vdd vss pbias out_buffer

* BIAS
xbias vdd vss pbias cgm_bias
xfeed vdd vss pbias gate gate_feed

* SUPPLY
xdecap vdd vss decap
.ends spirx_core
