tone source of the amplify bench
@TONE@
rsource source1 0 1meg

.control
set wr_singlescale
set wr_vecnames
tran 2p 1.32u 1.28u 10p
wrdata tone.txt v(source1)
.endc
.end
