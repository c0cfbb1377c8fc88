spirx startup bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp

* RAMPED COPY
* Supply from zero over 100 us, then held.
vramp bench_ramp 0 pwl(0 0 100u {vdd})
lramp bench_ramp ramp_r 1n
rramp ramp_r vdd_ramp 0.5
rport_ramp rf_in_ramp 0 50
rload_ramp rf_out_ramp 0 50
xramp rf_in_ramp rf_out_ramp vdd_ramp 0 spirx

* REFERENCE COPY
* Full supply from t = 0, with the bias's nodes started in the running state.
vheld bench_held 0 dc {vdd}
lheld bench_held held_r 1n
rheld held_r vdd_held 0.5
rport_held rf_in_held 0 50
rload_held rf_out_held 0 50
xheld rf_in_held rf_out_held vdd_held 0 spirx
.ic v(xheld.xcore.pbias)={vdd - 0.69} v(xheld.xcore.xbias.nbias)=0.26

.control
set num_threads=1
save i(vramp) i(vheld) @n.xramp.xcore.xbias.xmstart.nsg13_lv_nmos[ids] @n.xramp.xcore.xbias.xmpref.nsg13_lv_pmos[ids]
tran 10n 120u
let ramp_current = -i(vramp)
let held_current = -i(vheld)
let start_current = abs(@n.xramp.xcore.xbias.xmstart.nsg13_lv_nmos[ids])
let reference_current = abs(@n.xramp.xcore.xbias.xmpref.nsg13_lv_pmos[ids])
meas tran ramp_avg avg ramp_current from=110u to=120u
meas tran held_avg avg held_current from=110u to=120u
meas tran start_avg avg start_current from=110u to=120u
meas tran reference_avg avg reference_current from=110u to=120u
let settled_ratio = ramp_avg / held_avg
let startup_share = start_avg / reference_avg
echo "settled_ratio = $&settled_ratio"
echo "startup_share = $&startup_share"
.endc
.end
