spirx supply bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp
.include lumped/package.sp
.include benches/pins.sp

* SUPPLY AND PACKAGE
vbench bench 0 dc {vdd} ac 1
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
vport1 source1 0 dc 0 ac 0
rport1 source1 rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
save v(rf_out)

* TONE ON THE SUPPLY, THEN THE SAME EMF AT THE RF SOURCE
ac lin 1 2.44g 2.44g
let from_supply = mag(v(rf_out))
set supply_gain = "$&from_supply"
alter @vbench[acmag]=0
alter @vport1[acmag]=1
ac lin 1 2.44g 2.44g
let from_input = mag(v(rf_out))
let ratio = db($supply_gain / from_input)
echo "tone_ratio_db = $&ratio"

* SWEEPS OF BOTH PATHS
set wr_singlescale
set wr_vecnames
alter @vport1[acmag]=0
alter @vbench[acmag]=1
ac dec 40 0.1g 10g
wrdata supply_from_supply.txt v(rf_out)
alter @vbench[acmag]=0
alter @vport1[acmag]=1
ac dec 40 0.1g 10g
wrdata supply_from_input.txt v(rf_out)
.endc
.end
