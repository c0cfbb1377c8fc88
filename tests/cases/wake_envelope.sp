tone that wakes twice with exponential envelopes
.param rise1=0.2u fall1=1.2u tau1=@TAU1@
.param rise2=1.5u fall2=2.5u tau2=@TAU2@
.csparam rise1={rise1}
.csparam fall1={fall1}
.csparam rise2={rise2}
.csparam fall2={fall2}
bout out 0 v = 10m * sin(2 * pi * 2.44e9 * time) * ((time > rise1) * (time < fall1) * (1 - exp(-(time - rise1) / tau1))
+ + (time > rise2) * (1 - exp(-(time - rise2) / tau2)))
rout out 0 1meg

.control
set wr_singlescale
set wr_vecnames
tran 5p 2.5u 0 20p
wrdata wake_up.txt v(out)
echo "rise fall" > wake_up_edges.txt
echo "$&rise1 $&fall1" >> wake_up_edges.txt
echo "$&rise2 $&fall2" >> wake_up_edges.txt
.endc
.end
