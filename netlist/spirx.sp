.subckt spirx rf_in rf_out vdd vss
xmatch rf_in rfin input_match
xcore rfin drain source rf_out vdd vss spirx_core
xtr drain vdd source vss transformer
.ends spirx
