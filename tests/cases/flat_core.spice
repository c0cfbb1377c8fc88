* a flat core for the model bench's partition, in the form of the merged extraction
.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf enable low_gain
Xmerged2 source gate drain vss sg13_lv_nmos w=0.0002 ng=80 l=0.13u pre_layout=0
Xmerged8 source gate source vss sg13_lv_nmos w=5.75e-05 ng=23 l=0.3u pre_layout=0
X23 drain vdd_stage cap_cmim l=25.8u w=25.8u
X849 drain vdd_stage vss rppd l=23.7u w=4u
X715 gate rfin cap_cmim l=90u w=90u
X402 vdd vdd_stage vss rppd l=3.9u w=8u
X403 vdd_stage vss_stage cap_cmim l=75u w=75u
Xmerged12 vss_buf xbuf_gate xbuf_drain vss sg13_lv_nmos w=0.000125 ng=50 l=0.13u pre_layout=0
Xmerged7 vdd xbuf_pgate xbuf_drain vdd sg13_lv_pmos w=0.000188 ng=94 l=0.3u pre_layout=0
X1212 xbuf_gate xbuf_pgate cap_cmim l=50.5u w=36u
X1213 pbias xbuf_pgate vss rhigh l=11u w=0.5u
X978 drain xbuf_gate cap_cmim l=29.3u w=29.3u
X1306 xbuf_drain rfout cap_cmim l=60u w=60u
X30 gate xfeed_filter vss rhigh l=14.4u w=1u
X148 vdd vss cap_cmim l=75u w=75u
X348 pbias vdd cap_cmim l=40u w=40u
X31 xfeed_filter enable_b vss vss sg13_lv_nmos w=1e-06 ng=1 l=0.13u pre_layout=0
X32 gate xfeed_lgr vss rhigh l=1.4u w=1u
X33 xfeed_lgr lg_on xfeed_filter vss sg13_lv_nmos w=4e-06 ng=1 l=0.13u pre_layout=0
X349 pbias enable vdd vdd sg13_lv_pmos w=1e-06 ng=1 l=0.13u pre_layout=0
X150 xdecap_damp enable_b vdd vdd sg13_lv_pmos w=0.00024 ng=48 l=0.13u pre_layout=0
X500 drain xstage_lgx cap_cmim l=126u w=26.5u
Xmerged20 xstage_lgx lg_on vss_stage vss sg13_lv_nmos w=0.0001 ng=20 l=0.13u pre_layout=0
X600 enable_b enable vss vss sg13_lv_nmos w=2e-06 ng=1 l=0.13u pre_layout=0
X601 xmodes_low_gain_b low_gain vdd vdd sg13_lv_pmos w=2e-06 ng=1 l=0.13u pre_layout=0
X602 lg_on xmodes_low_gain_b vss vss sg13_lv_nmos w=2e-06 ng=1 l=0.13u pre_layout=0
Cw8 lg_on drain 1.2e-16
Cw0 drain gate 6.81742e-15
Cw1 drain net_114_58_428_9 4.9422e-16
Cw5 drain source 7.20206e-14
Cw6 vss_stage vss_buf 2.3e-15
Cw7 pbias rfout 1.1e-16
Rfloat2 net_114_58_428_9 0 1e15
.ends spirx_core
