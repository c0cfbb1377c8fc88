.subckt package supply vdd pad1 pad2 pad3 pad4

* SUPPLY PAD
* The bench supply reaches the chip's vdd through the specification's 1 nH and 0.5 ohm.
lsupply supply supply_bond 1n
rsupply supply_bond vdd 0.5

* GROUND PADS
* Each downbond takes its pad to the board's ground (node 0), where the RF ports, the bench
* sources and the match's Cp also return. The bonds are not coupled to each other.
lpad1 pad1 pad1_bond 0.5n
rpad1 pad1_bond 0 0.1
lpad2 pad2 pad2_bond 0.5n
rpad2 pad2_bond 0 0.1
lpad3 pad3 pad3_bond 0.5n
rpad3 pad3_bond 0 0.1
lpad4 pad4 pad4_bond 0.5n
rpad4 pad4_bond 0 0.1
.ends package
