resistive pads through the sparam measurement
* Pi pads in 50 ohm: 6.02 dB (150, 37.5 ohm) and, as the "uncoupled" reference,
* 3.01 dB (291.42, 17.678 ohm). Known answers: S21 -6.02 dB, S12 drop 3.01 dB, mu 4.
.param shunt=150 series=37.5
vport1 source1 0 dc 0 ac 1
rport1 source1 rf_in 50
rshunt1 rf_in 0 {shunt}
rseries rf_in rf_out {series}
rshunt2 rf_out 0 {shunt}
vport2 source2 0 dc 0 ac 0
rport2 source2 rf_out 50

.control
set wr_singlescale
set wr_vecnames
ac lin 81 2.40g 2.48g
wrdata sparam_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata sparam_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata sparam_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata sparam_wide_reverse.txt v(rf_in) v(rf_out)
alterparam shunt=291.42
alterparam series=17.678
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata sparam_band_uncoupled.txt v(rf_in) v(rf_out)
.endc
.end
