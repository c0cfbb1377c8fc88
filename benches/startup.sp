spirx startup bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include lumped/package.sp

* Each copy wires spirx_core, the match and the transformer as netlist/spirx.sp does, with the
* core placed in the deck itself. signoff maps an inner net's schematic name (xcore_ramp.xbias.sense)
* onto the extraction only below an instance of the cell in the deck, not below spirx. In each
* copy the digital core's inverters hold enable high and low_gain low.

* RAMPED COPY
* Supply from zero over 100 us, then held.
vramp bench_ramp 0 pwl(0 0 100u {vdd})
xpackage_ramp bench_ramp vdd_ramp vss_stage_ramp vss_stage_ramp vss_stage_ramp vss_ramp vss_buf_ramp vss_ramp package
rport_ramp rf_in_ramp 0 50
rload_ramp rf_out_ramp 0 50
xmatch_ramp rf_in_ramp rfin_ramp input_match
xcore_ramp rfin_ramp drain_ramp source_ramp rf_out_ramp vdd_ramp vdd_stage_ramp vss_ramp vss_stage_ramp vss_buf_ramp enable_ramp low_gain_ramp spirx_core
xenable_ramp enable_ramp vss_ramp vdd_ramp vss_ramp sg13g2_inv_1
xlow_gain_ramp low_gain_ramp vdd_ramp vdd_ramp vss_ramp sg13g2_inv_1
xtr_ramp drain_ramp vdd_stage_ramp source_ramp vss_stage_ramp transformer

* REFERENCE COPY
* Full supply from t = 0, with the bias's nodes started in the running state.
vheld bench_held 0 dc {vdd}
xpackage_held bench_held vdd_held vss_stage_held vss_stage_held vss_stage_held vss_held vss_buf_held vss_held package
rport_held rf_in_held 0 50
rload_held rf_out_held 0 50
xmatch_held rf_in_held rfin_held input_match
xcore_held rfin_held drain_held source_held rf_out_held vdd_held vdd_stage_held vss_held vss_stage_held vss_buf_held enable_held low_gain_held spirx_core
xenable_held enable_held vss_held vdd_held vss_held sg13g2_inv_1
xlow_gain_held low_gain_held vdd_held vdd_held vss_held sg13g2_inv_1
xtr_held drain_held vdd_stage_held source_held vss_stage_held transformer
.ic v(xcore_held.pbias)={vdd - 0.69} v(xcore_held.xbias.nbias)=0.26

* ZERO-STATE COPY
* Full supply from t = 0, with the bias's nodes started in the zero state.
vzero bench_zero 0 dc {vdd}
xpackage_zero bench_zero vdd_zero vss_stage_zero vss_stage_zero vss_stage_zero vss_zero vss_buf_zero vss_zero package
rport_zero rf_in_zero 0 50
rload_zero rf_out_zero 0 50
xmatch_zero rf_in_zero rfin_zero input_match
xcore_zero rfin_zero drain_zero source_zero rf_out_zero vdd_zero vdd_stage_zero vss_zero vss_stage_zero vss_buf_zero enable_zero low_gain_zero spirx_core
xenable_zero enable_zero vss_zero vdd_zero vss_zero sg13g2_inv_1
xlow_gain_zero low_gain_zero vdd_zero vdd_zero vss_zero sg13g2_inv_1
xtr_zero drain_zero vdd_stage_zero source_zero vss_stage_zero transformer
.ic v(xcore_zero.pbias)={vdd} v(xcore_zero.xbias.nbias)=0

* CURRENT PROBES
* Extraction renumbers the core's devices, so the currents of xmstart and xmpref are read from
* copies of the same size whose terminals follow the ramped copy's nets, taken from its vss.
estart_gate start_gate 0 xcore_ramp.xbias.sense vss_ramp 1
estart_drain start_drain 0 xcore_ramp.pbias vss_ramp 1
vstart start_drain start_sense 0
xstart start_sense start_gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ereference_supply reference_supply 0 vdd_ramp 0 1
ereference_gate reference_gate 0 xcore_ramp.pbias 0 1
vreference reference_supply reference_sense 0
xreference reference_gate reference_gate reference_sense reference_sense sg13_lv_pmos w=4u l=0.3u ng=2

.control
set num_threads=1
save i(vramp) i(vheld) i(vzero) i(vstart) i(vreference)
tran 10n 120u
let ramp_current = -i(vramp)
let held_current = -i(vheld)
let zero_current = -i(vzero)
let start_current = abs(i(vstart))
let reference_current = abs(i(vreference))
meas tran ramp_avg avg ramp_current from=110u to=120u
meas tran held_avg avg held_current from=110u to=120u
meas tran start_avg avg start_current from=110u to=120u
meas tran reference_avg avg reference_current from=110u to=120u
let settled_ratio = ramp_avg / held_avg
let startup_share = start_avg / reference_avg
echo "settled_ratio = $&settled_ratio"
echo "startup_share = $&startup_share"

* CURRENTS FOR THE RAMP PLOT AND THE ZERO-STATE START
* Five digits are written after the figures are printed, since numdgt also rounds echo.
set wr_singlescale
set wr_vecnames
set numdgt = 5
wrdata startup_currents.txt ramp_current held_current
wrdata startup_zero.txt held_current zero_current
.endc
.end
