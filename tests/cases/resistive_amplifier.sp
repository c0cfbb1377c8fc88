resistive stand-in for the amplifier under a bench
.subckt spirx rf_in rf_out vdd vss vss_stage vss_buf enable low_gain
renable enable vss 1meg
rlow_gain low_gain vss 1meg
rsupply vdd vss 100
rinput rf_in vss_stage 50
routput rf_out vss_buf 50
.ends spirx
@PACKAGE@
.param vdd=1.2
@BENCH@
