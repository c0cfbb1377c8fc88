* PIN DRIVERS
* The digital core drives enable and low_gain through kit inverters on the chip's vdd, returning
* on vss. enable_on and low_gain_on are global, so a run can set either (--at low_gain_on=1).
.param enable_on=1
.param low_gain_on=0
venable_in enable_in 0 dc {vdd * (1 - enable_on)}
vlow_gain_in low_gain_in 0 dc {vdd * (1 - low_gain_on)}
xenable enable enable_in vdd vss sg13g2_inv_1
xlow_gain low_gain low_gain_in vdd vss sg13g2_inv_1
