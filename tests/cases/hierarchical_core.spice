* a hierarchical core for the model bench's flattening, in the form of signoff's schematic cells
.subckt pair a b vss
xr a mid vss rppd w=1u
+ l=2u
xc mid b cap_cmim w=10u l=10u ; bottom plate on mid
.ends pair

.subckt wrap in out vss
xinner in out vss pair
c1 in 0 1f
.ends wrap

.subckt spirx_core rfin drain source rfout vdd vdd_stage vss vss_stage vss_buf enable low_gain
xa rfin drain vss pair
XB rfout vdd vss wrap
xm1 drain gate source vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends spirx_core
