.subckt out_buffer in out vdd vss vss_buf pbias

* INPUT COUPLING
* A block for DC only: the larger Cc, the more of the tank's real part (about 180 ohm, set by the
* transformer's feedback through M1) the gate sees, and the lower the output resistance for a given
* Rf. 4 pF left S22 about 1.4 dB worse at ss_cold.
xcc in gate cap_cmim w=68u l=68u ; 6.9 pF

* CURRENT REUSE
* Both devices amplify the gate's swing, so the stage has gm at half the current. The pMOS gate is
* coupled through xcp and sits at pbias through xrp, so the constant-gm bias sets the current by the
* finger ratio to xmpref (same finger, same length); the nMOS gate takes whatever Vgs carries it,
* through xrf. Vds,n = Vgs,n (about 0.57 V at ss_cold) leaves the pMOS 0.5 V.
xmp drain pgate vdd vdd sg13_lv_pmos w=188u l=0.3u ng=94 ; 94 units of 25 uA, 2.35 mA at tt, gm/ID 6.35 at L 0.3
xmn drain gate vss_buf vss sg13_lv_nmos w=250u l=0.13u ng=50 ; 9.4 uA/um at tt, gm/ID about 13 at L 0.13, Vds 0.5
xcp gate pgate cap_cmim w=36u l=44.5u ; 2.4 pF, about four times the pMOS gate
xrp pbias pgate vss rhigh w=0.5u l=11u ; 30 kohm, 1250 times xcp's 24 ohm at 2.44 GHz, 80 ns with xcp

* FEEDBACK
* Output resistance (Rf + Rs) / (1 + gm Rs) with Rs the gate's source impedance. The feedback also
* loads the tank, so S21 falls as Rf does: 280 ohm left S22 at -8.1 dB, 215 ohm with the larger
* Cg below meets -10 dB with S21 of 12.3 dB at ss_cold.
xrf drain gate vss rppd w=2u l=1.4u ; 182 ohm of body, about 215 ohm with its heads

* GATE CAPACITANCE
* Cgd puts a capacitance across Rf, which makes the output capacitive. A gate node slightly
* capacitive at 2.44 GHz turns the feedback's reactance inductive and cancels part of it. A first cut
* without it (Rf 150 ohm, Co 5.4 pF) had an output of 37 - j32 ohm. 0.42 pF left S22 at -8.1 dB
* in the package; 0.85 pF costs the guard band's S11 about 0.3 dB at ss_cold.
xcg gate vss_buf cap_cmim w=23.4u l=24u ; 0.85 pF

* OUTPUT COUPLING
* Two plates because one MIM device holds at most 5625 um2; 10 pF is 6.5 ohm at 2.44 GHz.
xco1 drain out cap_cmim w=26.5u l=126u ; 5 pF
xco2 drain out cap_cmim w=26.5u l=126u ; 5 pF
.ends
