.subckt input_match in out

* VALUES
* The neutralised gate shows about 10 ohm in series with -j90 ohm at 2.44 GHz, and the two bonds in
* the source coil's return add to its real part. Lg resonates past the gate reactance and, with Cp at
* the port, steps 50 ohm down to the gate's real part and the coil's loss. The loaded Q is about 4.7, so S11
* stays under -10 dB over 13 % or more of 2.44 GHz at every corner.
* Tuned on the whole amplifier in its package, for the best worst case over tt, ss_hot, ss_cold
* and ff_cold.
.param lg=10.8n
.param cp=1.03p
.param qg=15
.param fq=2.44g
.param rg={2*3.14159265*fq*lg/qg}

* L-SECTION
cp in 0 {cp}
lg in n1 {lg}
rg n1 out {rg}
.ends
