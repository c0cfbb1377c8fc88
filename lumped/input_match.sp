* TOLERANCES
* Factors on the off-chip parts, global so that one run can take them to the ends of their spread.
.param lg_spread=1
.param cp_spread=1

.subckt input_match in out

* VALUES
* The neutralised gate shows about 10 ohm in series with its reactance at 2.44 GHz, and the bond
* in the source coil's return adds to its real part. Lg resonates past the gate reactance and
* Cin's 17 ohm, and with Cp at the port steps 50 ohm down to the gate's real part and the coil's
* loss. Centred on the extraction, the signed-off view, for S11 under -10 dB from 2.36 to 2.52 GHz
* at every corner, and searched together with Cex and the transformer for the S12 drop.
.param lg=9.62n
.param cp=1.3p
.param qg=15
.param fq=2.44g
.param lg_part={lg*lg_spread}
.param rg={2*3.14159265*fq*lg_part/qg}

* L-SECTION
cp in 0 {cp*cp_spread}
lg in n1 {lg_part}
rg n1 out {rg}
.ends
