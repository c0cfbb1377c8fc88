cubic stand-in for the amplifier under a bench
.subckt spirx rf_in rf_out vdd vss vss_stage vss_buf enable low_gain
renable enable vss 1meg
rlow_gain low_gain vss 1meg
rsupply vdd vss 100
rinput rf_in 0 50
bamplifier emf 0 v = 2 * (@GAIN@ * v(rf_in) - @CUBIC@ * v(rf_in) * v(rf_in) * v(rf_in))
routput emf rf_out 50
.ends spirx
@PACKAGE@
.param vdd=1.2
@BENCH@
