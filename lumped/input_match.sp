.subckt input_match in out

* VALUES
* The gate side shows 5.7 ohm in series with -j92 ohm at 2.44 GHz through Cin, so a series coil alone
* leaves S11 near -5 dB. Lg resonates past the gate reactance and Cp at the port lifts the sum of
* 5.7 ohm and the coil's 7.6 ohm to 50 ohm, for a loaded Q near 5.
* Tuned on the whole amplifier for the best worst case over tt, ss_hot, ss_cold and ff_cold
* rather than for tt alone, because the gate's real part rises at cold and falls at hot.
.param lg=7.2n
.param cp=2.25p
.param qg=15
.param fq=2.44g
.param rg={2*3.14159265*fq*lg/qg}

* L-SECTION
cp in 0 {cp}
lg in n1 {lg}
rg n1 out {rg}
.ends
