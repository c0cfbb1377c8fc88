.subckt input_match in out

* VALUES
* The gate side shows 5.7 ohm in series with -j92 ohm at 2.44 GHz through Cin, so a series coil alone
* leaves S11 near -5 dB. Lg resonates past the gate reactance and Cp at the port lifts the sum of
* 5.7 ohm and the coil's 7.6 ohm to 50 ohm. The gate's own reactance over its real part sets the
* loaded Q at about 8.5 (S11 under -10 dB from 2.34 to 2.53 GHz at tt), above the 6 that the plan
* budgets, so a shift of the gate capacitance moves S11 more than the budget assumed.
* Tuned on the whole amplifier with the core extracted, for the best worst case over tt, ss_hot,
* ss_cold and ff_cold rather than for tt alone, because the gate's real part rises at cold and
* falls at hot. Extracted devices drop the kit's pre-layout overlap, so the gate shows less
* capacitance and needs more Lg than the schematic did (7.2 nH with 2.25 pF).
.param lg=8.2n
.param cp=2.1p
.param qg=15
.param fq=2.44g
.param rg={2*3.14159265*fq*lg/qg}

* L-SECTION
cp in 0 {cp}
lg in n1 {lg}
rg n1 out {rg}
.ends
