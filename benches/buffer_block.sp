spirx buffer block bench
.include netlist/cgm_bias.sp
.include netlist/out_buffer.sp

* SOURCE: THE TANK
* The stage's impedance at its drain with the buffer's input cut, from an .ac of the whole
* amplifier on the extraction in its package (input port at 50 ohm), at 2.44 GHz, as a
* resistance in parallel with an inductance:
*   ss_cold 25.0 + j62.7 ohm: 182 ohm, 4.74 nH
*   tt      24.6 + j59.4 ohm: 168 ohm, 4.54 nH
*   ff_cold 22.8 + j56.3 ohm: 162 ohm, 4.28 nH
* The transformer's feedback through M1 (about gm M / L1) sets the real part, not Rd. The bench
* picks the tank by the supply: ss_cold's below 1.14 V, ff_cold's above 1.26 V, tt's between.
.param rtank = {vdd < 1.14 ? 182 : (vdd > 1.26 ? 162 : 168)}
.param ltank = {vdd < 1.14 ? 4.74n : (vdd > 1.26 ? 4.28n : 4.54n)}
rtank tank 0 {rtank}
ltank tank 0 {ltank}
itank 0 tank dc 0 ac 1

* SUPPLIES
* The buffer's supply is a source of its own so that its current reads alone.
vbias vdd 0 dc {vdd}
vbuf vdd_buf 0 dc {vdd}
xbias vdd 0 pbias vdd 0 cgm_bias ; enable high, enable_b low
xbuf tank out vdd_buf 0 0 pbias out_buffer

* LOAD
vport source 0 dc 0 ac 0
rport source out 50

.control
set num_threads=1
op
let buffer_ma = -i(vbuf) * 1e3
let gm_n_ms = @n.xbuf.xmn.nsg13_lv_nmos[gm] * 1e3
let gm_p_ms = @n.xbuf.xmp.nsg13_lv_pmos[gm] * 1e3
let headroom_n_mv = (@n.xbuf.xmn.nsg13_lv_nmos[vds] - @n.xbuf.xmn.nsg13_lv_nmos[vdss]) * 1e3
let headroom_p_mv = (abs(@n.xbuf.xmp.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmp.nsg13_lv_pmos[vdss])) * 1e3
let id_n_ma = @n.xbuf.xmn.nsg13_lv_nmos[ids] * 1e3
let id_p_ma = abs(@n.xbuf.xmp.nsg13_lv_pmos[ids]) * 1e3
echo "buffer_ma = $&buffer_ma"
echo "id_n_ma = $&id_n_ma"
echo "id_p_ma = $&id_p_ma"
echo "gm_n_ms = $&gm_n_ms"
echo "gm_p_ms = $&gm_p_ms"
echo "headroom_n_mv = $&headroom_n_mv"
echo "headroom_p_mv = $&headroom_p_mv"

* FORWARD: gain from the tank node to the 50 ohm load, and transimpedance from the stage's current
ac lin 81 2.40g 2.48g
let gain = db(v(out) / v(tank))
let zt = mag(v(out))
meas ac gain_db find gain at=2.44g
meas ac transimpedance_ohm find zt at=2.44g
echo "gain_db = $&gain_db"
echo "transimpedance_ohm = $&transimpedance_ohm"

* REVERSE: S22 with the stage's current off
alter itank acmag=0
alter vport acmag=1
ac lin 81 2.40g 2.48g
let s22 = db(2 * v(out) - 1)
meas ac s22_db find s22 at=2.44g
meas ac s22_max_db max s22
let zout = 50 * (2 * v(out)) / (2 - 2 * v(out))
let zout_re = real(zout)
let zout_im = imag(zout)
meas ac zout_re_ohm find zout_re at=2.44g
meas ac zout_im_ohm find zout_im at=2.44g
echo "s22_db = $&s22_db"
echo "s22_max_db = $&s22_max_db"
echo "zout_re_ohm = $&zout_re_ohm"
echo "zout_im_ohm = $&zout_im_ohm"
.endc
.end
