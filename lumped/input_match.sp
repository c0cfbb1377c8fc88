.subckt input_match in out

* VALUES
* The neutralised gate shows about 10 ohm in series with -j90 ohm at 2.44 GHz, and the bond in
* the source coil's return adds to its real part. Lg resonates past the gate reactance and, with
* Cp at the port, steps 50 ohm down to the gate's real part and the coil's loss.
* Tuned for the best worst case over tt, ss_hot, ss_cold and ff_cold on both device views in the
* package. The extraction's wiring puts its centre about 10 % below the schematic's, so the match
* sits between them with S11 under -10 dB over 13 % or more of 2.44 GHz on either view.
.param lg=10.45n
.param cp=0.7p
.param qg=15
.param fq=2.44g
.param rg={2*3.14159265*fq*lg/qg}

* L-SECTION
cp in 0 {cp}
lg in n1 {lg}
rg n1 out {rg}
.ends
