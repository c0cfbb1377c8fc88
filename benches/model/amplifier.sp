spirx model bench, whole amplifier
.include setup.spice

* SUPPLY AND PACKAGE
vbench bench 0 dc {vdd} ac 0
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
* Noiseless port resistors, as in the noise bench: the source's noise is counted at 290 K.
vport1 source1 0 dc 0 ac 1
rport1 source1 rf_in 50 noisy=0
vport2 source2 0 dc 0 ac 0
rport2 source2 rf_out 50 noisy=0

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let v_rfin = v(xdut.rfin)
echo "v_rfin = $&v_rfin"
let v_gate = v(xdut.xcore.gate)
echo "v_gate = $&v_gate"
let v_drain = v(xdut.drain)
echo "v_drain = $&v_drain"
let v_source = v(xdut.source)
echo "v_source = $&v_source"
let v_rfout = v(rf_out)
echo "v_rfout = $&v_rfout"
let v_pbias = v(xdut.xcore.pbias)
echo "v_pbias = $&v_pbias"
let v_vdd = v(vdd)
echo "v_vdd = $&v_vdd"
let v_vdd_stage = v(xdut.vdd_stage)
echo "v_vdd_stage = $&v_vdd_stage"
let v_vss = v(vss)
echo "v_vss = $&v_vss"
let v_vss_stage = v(vss_stage)
echo "v_vss_stage = $&v_vss_stage"
let v_vss_buf = v(vss_buf)
echo "v_vss_buf = $&v_vss_buf"
let v_xbuf_gate = v(xdut.xcore.xbuf_gate)
echo "v_xbuf_gate = $&v_xbuf_gate"
let v_xbuf_pgate = v(xdut.xcore.xbuf_pgate)
echo "v_xbuf_pgate = $&v_xbuf_pgate"
let v_xbuf_drain = v(xdut.xcore.xbuf_drain)
echo "v_xbuf_drain = $&v_xbuf_drain"
let v_enable = v(enable)
echo "v_enable = $&v_enable"
let v_enable_b = v(xdut.xcore.enable_b)
echo "v_enable_b = $&v_enable_b"
let v_lg_on = v(xdut.xcore.lg_on)
echo "v_lg_on = $&v_lg_on"
let m1_ids = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
echo "m1_ids = $&m1_ids"
let m1_vgs = @n.xdut.xcore.xm1.nsg13_lv_nmos[vgs]
echo "m1_vgs = $&m1_vgs"
let m1_vds = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds]
echo "m1_vds = $&m1_vds"
let m1_vsb = @n.xdut.xcore.xm1.nsg13_lv_nmos[vsb]
echo "m1_vsb = $&m1_vsb"
let m1_gm = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]
echo "m1_gm = $&m1_gm"
let m1_gmb = @n.xdut.xcore.xm1.nsg13_lv_nmos[gmb]
echo "m1_gmb = $&m1_gmb"
let m1_gds = @n.xdut.xcore.xm1.nsg13_lv_nmos[gds]
echo "m1_gds = $&m1_gds"
let m1_cgs = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgs]
echo "m1_cgs = $&m1_cgs"
let m1_cgd = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgd]
echo "m1_cgd = $&m1_cgd"
let m1_cgb = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgb]
echo "m1_cgb = $&m1_cgb"
let m1_cdg = @n.xdut.xcore.xm1.nsg13_lv_nmos[cdg]
echo "m1_cdg = $&m1_cdg"
let m1_cdb = @n.xdut.xcore.xm1.nsg13_lv_nmos[cdb]
echo "m1_cdb = $&m1_cdb"
let m1_csb = @n.xdut.xcore.xm1.nsg13_lv_nmos[csb]
echo "m1_csb = $&m1_csb"
let m1_cgsol = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgsol]
echo "m1_cgsol = $&m1_cgsol"
let m1_cgdol = @n.xdut.xcore.xm1.nsg13_lv_nmos[cgdol]
echo "m1_cgdol = $&m1_cgdol"
let m1_cjs = @n.xdut.xcore.xm1.nsg13_lv_nmos[cjs]
echo "m1_cjs = $&m1_cjs"
let m1_cjd = @n.xdut.xcore.xm1.nsg13_lv_nmos[cjd]
echo "m1_cjd = $&m1_cjd"
let m1_sid = @n.xdut.xcore.xm1.nsg13_lv_nmos[sid]
echo "m1_sid = $&m1_sid"
let mbuf_ids = @n.xdut.xcore.xmbuf.nsg13_lv_nmos[ids]
echo "mbuf_ids = $&mbuf_ids"
let mbuf_vgs = @n.xdut.xcore.xmbuf.nsg13_lv_nmos[vgs]
echo "mbuf_vgs = $&mbuf_vgs"
let mbuf_vds = @n.xdut.xcore.xmbuf.nsg13_lv_nmos[vds]
echo "mbuf_vds = $&mbuf_vds"
let mbuf_gm = @n.xdut.xcore.xmbuf.nsg13_lv_nmos[gm]
echo "mbuf_gm = $&mbuf_gm"
let mbuf_gds = @n.xdut.xcore.xmbuf.nsg13_lv_nmos[gds]
echo "mbuf_gds = $&mbuf_gds"
let mbufp_ids = @n.xdut.xcore.xmbufp.nsg13_lv_pmos[ids]
echo "mbufp_ids = $&mbufp_ids"
let mbufp_vgs = @n.xdut.xcore.xmbufp.nsg13_lv_pmos[vgs]
echo "mbufp_vgs = $&mbufp_vgs"
let mbufp_vds = @n.xdut.xcore.xmbufp.nsg13_lv_pmos[vds]
echo "mbufp_vds = $&mbufp_vds"
let mbufp_gm = @n.xdut.xcore.xmbufp.nsg13_lv_pmos[gm]
echo "mbufp_gm = $&mbufp_gm"
let mbufp_gds = @n.xdut.xcore.xmbufp.nsg13_lv_pmos[gds]
echo "mbufp_gds = $&mbufp_gds"

* S-PARAMETERS
ac lin 9 2.40g 2.48g
wrdata amplifier_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 9 2.40g 2.48g
wrdata amplifier_reverse.txt v(rf_in) v(rf_out)

* TONE ON THE SUPPLY
alter @vport2[acmag]=0
alter @vbench[acmag]=1
ac lin 9 2.40g 2.48g
wrdata amplifier_supply.txt v(rf_out)

* NOISE
alter @vbench[acmag]=0
alter @vport1[acmag]=1
noise v(rf_out) vport1 lin 9 2.40g 2.48g
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
.endc
.end
