* The cells of the noise budget's test
.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf
xm1 drain gate source vss sg13_lv_nmos w=200u l=0.13u ng=80
xcex source gate source vss sg13_lv_nmos w=120u l=0.3u ng=48
xrd drain vdd_stage vss rppd w=4u l=23u
xrgate xfeed_filter gate vss rhigh w=1u l=14.4u
xmmir xfeed_replica pbias vdd vdd sg13_lv_pmos w=28u l=0.3u ng=14
xmn xbuf_drain xbuf_stopper vss_buf vss sg13_lv_nmos w=125u l=0.13u ng=50
xmp xbuf_drain pbias vdd vdd sg13_lv_pmos w=400u l=0.3u ng=200
xrstop xbuf_gate xbuf_stopper vss rppd w=8u l=0.5u
Cw0 drain gate 3f
Rfloat0 net_1 0 1e15
.ends spirx_core
