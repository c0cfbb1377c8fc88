.subckt aggressor clock vdd vss

* PRE-DRIVERS
xdrive1 drive1 clock vdd vss sg13g2_inv_1
xdrive2 drive2 drive1 vdd vss sg13g2_inv_4
xdrive3 drive3 drive2 vdd vss sg13g2_inv_16
xdrive4a drive4 drive3 vdd vss sg13g2_inv_16
xdrive4b drive4 drive3 vdd vss sg13g2_inv_16
xdrive4c drive4 drive3 vdd vss sg13g2_inv_16
xdrive4d drive4 drive3 vdd vss sg13g2_inv_16

* SWITCHED LOAD
* Sixteen inv_16 each charge 1.9 pF from vdd once a clock period (27 pF in all at the
* low MIM corner). That stands for a digital core of 1 mA at 1.2 V and 32 MHz
* (26 pF), drawn within about 1 ns.
xload1 node1 drive4 vdd vss sg13g2_inv_16
xload2 node2 drive4 vdd vss sg13g2_inv_16
xload3 node3 drive4 vdd vss sg13g2_inv_16
xload4 node4 drive4 vdd vss sg13g2_inv_16
xload5 node5 drive4 vdd vss sg13g2_inv_16
xload6 node6 drive4 vdd vss sg13g2_inv_16
xload7 node7 drive4 vdd vss sg13g2_inv_16
xload8 node8 drive4 vdd vss sg13g2_inv_16
xload9 node9 drive4 vdd vss sg13g2_inv_16
xload10 node10 drive4 vdd vss sg13g2_inv_16
xload11 node11 drive4 vdd vss sg13g2_inv_16
xload12 node12 drive4 vdd vss sg13g2_inv_16
xload13 node13 drive4 vdd vss sg13g2_inv_16
xload14 node14 drive4 vdd vss sg13g2_inv_16
xload15 node15 drive4 vdd vss sg13g2_inv_16
xload16 node16 drive4 vdd vss sg13g2_inv_16
xcap1 node1 vss cap_cmim w=35.6u l=35.6u
xcap2 node2 vss cap_cmim w=35.6u l=35.6u
xcap3 node3 vss cap_cmim w=35.6u l=35.6u
xcap4 node4 vss cap_cmim w=35.6u l=35.6u
xcap5 node5 vss cap_cmim w=35.6u l=35.6u
xcap6 node6 vss cap_cmim w=35.6u l=35.6u
xcap7 node7 vss cap_cmim w=35.6u l=35.6u
xcap8 node8 vss cap_cmim w=35.6u l=35.6u
xcap9 node9 vss cap_cmim w=35.6u l=35.6u
xcap10 node10 vss cap_cmim w=35.6u l=35.6u
xcap11 node11 vss cap_cmim w=35.6u l=35.6u
xcap12 node12 vss cap_cmim w=35.6u l=35.6u
xcap13 node13 vss cap_cmim w=35.6u l=35.6u
xcap14 node14 vss cap_cmim w=35.6u l=35.6u
xcap15 node15 vss cap_cmim w=35.6u l=35.6u
xcap16 node16 vss cap_cmim w=35.6u l=35.6u

.ends aggressor
