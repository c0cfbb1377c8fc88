* VALUES
* The neutralised gate shows about 10 ohm in series with its reactance at 2.44 GHz, and the bond
* in the source coil's return adds to its real part. Lg resonates past the gate reactance and
* Cin's 17 ohm, and with Cp at the port steps 50 ohm down to the gate's real part and the coil's
* loss. Searched on the extraction with the mode switches drawn, over the spread cases at every
* corner, with Ct, Rf and Cg held at the values that make retune chose before them.
* Global, so that a run can set them (signoff sim ... --at lg=...).
.param lg=10.6n
.param cp=1.225p

* TOLERANCES
* Factors on the off-chip parts, so that one run can take them to the ends of their spread.
.param lg_spread=1
.param cp_spread=1

.subckt input_match in out
.param qg=15
.param fq=2.44g
.param lg_part={lg*lg_spread}
.param rg={2*3.14159265*fq*lg_part/qg}

* L-SECTION
cp in 0 {cp*cp_spread}
lg in n1 {lg_part}
rg n1 out {rg}
.ends
