resistive stand-in for the amplifier under a bench
.subckt spirx rf_in rf_out vdd vss
rsupply vdd vss 100
rinput rf_in vss 50
routput rf_out vss 50
.ends spirx
.param vdd=1.2
@BENCH@
