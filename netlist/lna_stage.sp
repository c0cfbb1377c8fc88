.subckt lna_stage gate drain source vdd vdd_stage vss vss_stage lg_on

* AMPLIFYING DEVICE
* gm/ID 14, 7 uA/um at L 0.13 and Vds 1.0. Its gm of 20 mS sets how hard the transformer's voltage
* feedback loads the drain (about gm M/L1). At the 48 mS of a 3.5 mA device the drain fell to
* 34 ohm, and the bounce of the stage's own ground bond then masked the neutralisation.
xm1 drain gate source vss sg13_lv_nmos w=200u l=0.13u ng=80 ; 1.4 mA

* NEUTRALISING CAPACITANCE
* A channel biased at M1's own Vgs rather than a MIM, so it follows tox and Vth together with
* Cgs and keeps the input resonance centred over corners. (Cgs + Cex)/Cgd is about 6.5 against
* an n/|k| of 3.7, because the source coil returns through uncoupled bond inductance and the
* bounce of the grounds reaches the gate beside Cgd. 40 fingers with the current-reuse buffer,
* whose signal current returns through vss_buf and the supply: 48 left the S12 drop at 8.3 dB
* and 64 at 3.0 dB at ss_cold.
xcex source gate source vss sg13_lv_nmos w=100u l=0.3u ng=40

* DRAIN TANK
* Ct and xrd return to vdd_stage, the tank's own supply, because a tank capacitor to a ground
* would lift supply ripple by the tank's Q. Ct and the buffer's Rf and Cg come from make retune: a
* smaller Ct lifts the tank above the band, which deepens the neutralisation (the S12 drop rose
* from 10.8 to 12.9 dB) and leaves the buffer a higher source impedance for its output match.
xct drain vdd_stage cap_cmim w=20.5u l=20.5u ; 0.64 pF
xrd drain vdd_stage vss rppd w=4u l=23u b=0 ; 1.5 kohm

* STAGE SUPPLY
* M1's drain current leaves vdd_stage through L1 and returns through L2 into vss_stage, so these
* plates close its loop on chip and no bond carries it. xrfilt keeps the supply's tone and the
* digital core's current, which return through the vss pads, out of vss_stage. Its 190 mV drop is
* the price of the supply row's margin.
xrfilt vdd vdd_stage vss rppd w=8u l=3.9u ; 137 ohm
xcstage1 vdd_stage vss_stage cap_cmim w=75u l=75u
xcstage2 vdd_stage vss_stage cap_cmim w=75u l=75u
xcstage3 vdd_stage vss_stage cap_cmim w=75u l=75u
xcstage4 vdd_stage vss_stage cap_cmim w=75u l=75u
xcstage5 vdd_stage vss_stage cap_cmim w=75u l=75u
xcstage6 vdd_stage vss_stage cap_cmim w=75u l=75u

* LOW GAIN
* A shunt from the drain to vss_stage of about 6 - j6.5 ohm takes the gain 13 dB down, and the
* drain's swing with it, so -10 dBm passes within 1 dB of compression. The nMOS sits at vss
* behind a MIM, so its gate has the full 1.2 V whatever vdd_stage does: a pMOS to vdd_stage lost
* its drive when M1's rectified current at -10 dBm pulled vdd_stage down to 0.6 V. Off, it adds
* about 60 fF to the tank.
xclg1 drain lgx cap_cmim w=26.5u l=126u ; 5 pF
xclg2 drain lgx cap_cmim w=26.5u l=126u ; 5 pF, 6.5 ohm at 2.44 GHz with xclg1
xmlg lgx lg_on vss_stage vss sg13_lv_nmos w=100u l=0.13u ng=20 ; about 6 ohm with 1.2 V on its gate
.ends
