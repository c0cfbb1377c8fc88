spirx power bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp
.include lumped/package.sp
.include benches/pins.sp

* SUPPLY AND PACKAGE
vbench bench 0 pwl(0 0 1u {vdd})
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
rport1 rf_in 0 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
save v(bench) i(vbench)
tran 1n 2u
let drawn = -v(bench) * i(vbench)
meas tran drawn_w avg drawn from=1.5u to=2u
let power_mw = drawn_w * 1e3
echo "power_mw = $&power_mw"
meas tran drawn_a avg i(vbench) from=1.5u to=2u
let current_ma = -drawn_a * 1e3
echo "current_ma = $&current_ma"
.endc
.end
