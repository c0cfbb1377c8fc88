.subckt lna_stage gate drain source vdd vss

* AMPLIFYING DEVICE
* gm/ID 13.4, 7.9 uA/um at L 0.13, Vds 1.2 (cgs_cgd 1.69, ft 15.6 GHz)
* kit op at 3.5 mA: gm 47.8 mS, Cgs = cgs + cgsol = 83 + 189 = 272 fF, Cgd = cgd + cgdol = 158 fF
xm1 drain gate source vss sg13_lv_nmos w=440u l=0.13u ng=176

* NEUTRALISING CAPACITANCE
* n = |k| (Cgs + Cex) / Cgd. The bare device gives 0.7 * 272 / 158 = 1.2, so Cex brings n to
* about 2.5. It is a channel biased at M1's own Vgs rather than a MIM, so it follows tox and Vth
* together with Cgs and keeps Cgs/Cgd and the input resonance centred over corners.
* Sized on the extracted core, where the kit's models drop their pre-layout overlap and the fingers
* add gate-source and drain-source wiring, so the S12 null needs a little less than the schematic's 40.
xcex source gate source vss sg13_lv_nmos w=90u l=0.3u ng=36

* DRAIN TANK
* Ld 1.5 nH needs 2.84 pF at 2.44 GHz. Extraction adds the drain's wiring and the drain-source
* coupling of the fingers, so Ct is smaller than the schematic's 2.40 pF.
* Ct returns to vdd because a tank capacitor to vss would lift supply ripple by the tank's Q.
xct drain vdd cap_cmim w=39u l=39u ; 2.28 pF
* Holds the stage gain to keep the buffer's swing within budget at the cold corners.
* Its noise is suppressed by the stage gain.
xrd drain vdd vss rppd w=4u l=4.5u b=0 ; 310 ohm
.ends
