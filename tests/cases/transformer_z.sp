transformer open-circuit Z-parameters
.include transformer.sp

* One coil driven by 1 A of AC at a time, the other open; d2 and s2 grounded.
iprimary 0 d1 dc 0 ac 1
isecondary 0 s1 dc 0 ac 0
xtr d1 0 s1 0 transformer

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
wrdata z_primary.txt v(d1) v(s1)
alter @iprimary[acmag]=0
alter @isecondary[acmag]=1
ac lin 1 100meg 100meg
wrdata z_secondary.txt v(d1) v(s1)
.endc
.end
