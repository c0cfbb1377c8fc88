.subckt lna_stage gate drain source vdd vss

* AMPLIFYING DEVICE
* gm/ID 13.4, 7.9 uA/um at L 0.13, Vds 1.2 (cgs_cgd 1.69, ft 15.6 GHz)
* kit op at 3.5 mA: gm 47.8 mS, Cgs = cgs + cgsol = 83 + 189 = 272 fF, Cgd = cgd + cgdol = 158 fF
xm1 drain gate source vss sg13_lv_nmos w=440u l=0.13u ng=176

* NEUTRALISING CAPACITANCE
* n = |k| (Cgs + Cex) / Cgd. The bare device gives 0.7 * 272 / 158 = 1.2, so Cex brings n to
* 0.7 * (272 + 307) / 158 = 2.57. It is a channel biased at M1's own Vgs rather than a MIM, so it
* follows tox and Vth together with Cgs and keeps Cgs/Cgd and the input resonance centred over corners.
* L 0.3 is well inverted at Vds 0 (Vth 0.32 V) and gives 3.07 fF/um, where L 0.13 gives 1.2 fF/um.
* The deepest S12 null sits 5 % above the closed form because Cm and the leakage inductance load the source.
xcex source gate source vss sg13_lv_nmos w=100u l=0.3u ng=40 ; 307 fF at tt, 314 fF ss_cold, 325 fF ff_cold

* DRAIN TANK
* Ld 1.5 nH needs 2.84 pF at 2.44 GHz, of which device, coil and next stage give about 0.45 pF.
* Ct returns to vdd because a tank capacitor to vss would lift supply ripple by the tank's Q.
xct drain vdd cap_cmim w=40u l=40u ; 2.40 pF
* Sets the stage gain to 16 dB from the port (17.5 dB without it) to hold the buffer's swing budget.
* Its noise is suppressed by the stage gain, and the noise figure does not move.
xrd drain vdd vss rppd w=4u l=3u b=0 ; 212 ohm
.ends
