* a small extraction for the wiring groups, in the form of the merged extraction
.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf
Rfloat0 net_12_5 0 1e15
Xmerged2 drain gate source vss sg13_lv_nmos w=0.0002 ng=80 l=0.13u pre_layout=0
X101 gate rfin cap_cmim l=45u w=90u
X201 xbuf_drain rfout cap_cmim l=60u w=60u
X76 xdecap_damp vdd vss rppd l=1u w=41u
Cw0 drain gate 3e-15
Cw1 drain net_12_5 0.5f
Cw2 net_12_5 vss 1.0e-14
Cw3 gate vss 44f
Cw4 rfin vss_stage 8.7e-14
Cw5 rfin vss 11f
Cw6 gate source 0.4f
Cw7 rfout xbuf_drain 6f
Cw8 vss vss_stage 0.68p
Cw9 vdd vss 336f
Cw10 vss xdecap_damp 1.13p
Cw11 drain vdd_stage 48f
Cw12 vss_stage rfin 1f
.ends spirx_core
