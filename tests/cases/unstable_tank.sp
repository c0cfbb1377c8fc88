deliberately unstable 15 GHz tank read as the compression bench reads its output
* A 15 GHz tank (1 nH, 112.6 fF, 2 kohm, loaded by 10 kohm) with a van der Pol
* conductance of -0.8 mS, so it grows with a time constant near 1 ns and limits near
* 30 mV. The compression bench's tone couples in through 10 kohm. Integration and
* step are those of the benches.
.options method=gear reltol=1e-4
.param amplitude=3.557m
btone source1 0 v = {amplitude} * sin(2 * pi * 2.44e9 * time) * (time < 40.1639e-9 ? 1 : 0)
rport1 source1 rf_in 50
rcouple rf_in rf_out 10k
ltank rf_out 0 1n
ctank rf_out 0 112.6f
rtank rf_out 0 2k
bnegative rf_out 0 i = -0.8m * v(rf_out) + 0.296 * v(rf_out) * v(rf_out) * v(rf_out)

.control
set wr_singlescale
set wr_vecnames
save v(rf_out)
tran 1p 70.2n 0 2p
wrdata compression_small.txt v(rf_out)
alterparam amplitude=35.57m
reset
tran 1p 70.2n 0 2p
wrdata compression_large.txt v(rf_out)
.endc
.end
