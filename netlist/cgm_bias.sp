.subckt cgm_bias vdd vss pbias enable enable_b

* PMOS MIRROR
xmpref pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; two unit fingers, gm/ID 6.35, 12.4 uA/um at L 0.3, Vds 0.6
xmpmir nbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ; same as xmpref

* NMOS PAIR AND RESISTOR
xmnmir nbias nbias vss vss sg13_lv_nmos w=100u l=1u ng=20 ; gm/ID 21.5, 0.52 uA/um at L 1.0, Vds 0.6
xmndeg pbias nbias source vss sg13_lv_nmos w=400u l=1u ng=80 ; four times xmnmir
xrdeg source vss vss rppd w=2u l=8.3u ; 3.1 kohm sets 25 uA per unit finger at tt

* Both nMOS sit in weak inversion, so the current follows n UT ln(4) / R and gm holds over
* temperature. Their off current alone lifts the loop out of the zero state on a slow ramp.

* PBIAS DECOUPLING
xcdec pbias vdd cap_cmim w=40u l=40u ; 2.4 pF, about 7 ns with 1/gm of xmpref

* START-UP
xmpull sense enable_b vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ; about 1 uA at tt, off with enable low
xmsense sense nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 ; a tenth of xmnmir, five times xmpull
xmstart pbias sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; sense near 10 mV once running

* POWER-DOWN
* With enable low, pbias rests at vdd and nbias and sense at vss: the zero state, from which
* xmpull and xmstart restart the loop when enable rises, as after supply-up.
xmhold pbias enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; discharges xcdec in about 10 ns
xmnhold nbias enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; nbias to vss
xmshold sense enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds xmstart off, and xmpull's drain low
.ends cgm_bias
