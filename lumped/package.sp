* BOND VALUES
* Global, so that one run can take every ground bond to the ends of its spread (alterparam).
.param lbond=0.5n
.param kbond=0.3

.subckt package supply vdd pad1 pad2 pad3 pad4 pad5 pad6

* PAD ORDER
* pad1 to pad6 and then the supply pad sit side by side in this order, and each bond couples to
* its neighbours by kbond whatever it carries. The RF pads lie beyond both ends. The netlists
* that place the package say which ground each pad carries.

* SUPPLY PAD
* The bench supply reaches the chip's vdd through the specification's 1 nH and 0.5 ohm.
lsupply supply supply_bond 1n
rsupply supply_bond vdd 0.5

* GROUND PADS
* Each downbond takes its pad to the board's ground (node 0), where the RF ports, the bench
* sources and the match's Cp also return.
lpad1 pad1 pad1_bond {lbond}
rpad1 pad1_bond 0 0.1
lpad2 pad2 pad2_bond {lbond}
rpad2 pad2_bond 0 0.1
lpad3 pad3 pad3_bond {lbond}
rpad3 pad3_bond 0 0.1
lpad4 pad4 pad4_bond {lbond}
rpad4 pad4_bond 0 0.1
lpad5 pad5 pad5_bond {lbond}
rpad5 pad5_bond 0 0.1
lpad6 pad6 pad6_bond {lbond}
rpad6 pad6_bond 0 0.1

* NEIGHBOURS
kpad12 lpad1 lpad2 {kbond}
kpad23 lpad2 lpad3 {kbond}
kpad34 lpad3 lpad4 {kbond}
kpad45 lpad4 lpad5 {kbond}
kpad56 lpad5 lpad6 {kbond}
kpad6s lpad6 lsupply {kbond}
.ends package
