spirx spread bench
.include lumped/input_match.sp
.include lumped/transformer.sp
.include netlist/spirx_core.sp
.include netlist/spirx.sp
.include lumped/package.sp
.include benches/pins.sp

* SUPPLY AND PACKAGE
vbench bench 0 dc {vdd}
xpackage bench vdd vss_stage vss_stage vss_stage vss vss_buf vss package

* PORTS
vport1 source1 0 dc 0 ac 1
rport1 source1 rf_in 50
vport2 source2 0 dc 0 ac 0
rport2 source2 rf_out 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out)

* SPREAD CASES
* Lg and Cp each 3 % high or low, with every ground bond at 0.4 or 0.6 nH. Each case sets all
* three, because reset keeps whatever the case before it left.
* LG HIGH CP HIGH SHORT
alterparam lg_spread=1.03
alterparam cp_spread=1.03
alterparam lbond=0.4n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_high_short_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_high_short_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_high_short_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_high_short_wide_reverse.txt v(rf_in) v(rf_out)

* LG HIGH CP LOW SHORT
alterparam lg_spread=1.03
alterparam cp_spread=0.97
alterparam lbond=0.4n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_low_short_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_low_short_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_low_short_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_low_short_wide_reverse.txt v(rf_in) v(rf_out)

* LG LOW CP HIGH SHORT
alterparam lg_spread=0.97
alterparam cp_spread=1.03
alterparam lbond=0.4n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_high_short_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_high_short_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_high_short_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_high_short_wide_reverse.txt v(rf_in) v(rf_out)

* LG LOW CP LOW SHORT
alterparam lg_spread=0.97
alterparam cp_spread=0.97
alterparam lbond=0.4n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_low_short_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_low_short_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_low_short_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_low_short_wide_reverse.txt v(rf_in) v(rf_out)

* LG HIGH CP HIGH LONG
alterparam lg_spread=1.03
alterparam cp_spread=1.03
alterparam lbond=0.6n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_high_long_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_high_long_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_high_long_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_high_long_wide_reverse.txt v(rf_in) v(rf_out)

* LG HIGH CP LOW LONG
alterparam lg_spread=1.03
alterparam cp_spread=0.97
alterparam lbond=0.6n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_low_long_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_low_long_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_low_long_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_high_cp_low_long_wide_reverse.txt v(rf_in) v(rf_out)

* LG LOW CP HIGH LONG
alterparam lg_spread=0.97
alterparam cp_spread=1.03
alterparam lbond=0.6n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_high_long_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_high_long_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_high_long_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_high_long_wide_reverse.txt v(rf_in) v(rf_out)

* LG LOW CP LOW LONG
alterparam lg_spread=0.97
alterparam cp_spread=0.97
alterparam lbond=0.6n
reset
alter @vport1[acmag]=1
alter @vport2[acmag]=0
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_low_long_band_forward.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_low_long_wide_forward.txt v(rf_in) v(rf_out)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_low_long_band_reverse.txt v(rf_in) v(rf_out)
ac dec 40 0.1g 20g
wrdata spread_lg_low_cp_low_long_wide_reverse.txt v(rf_in) v(rf_out)

* SAME CASES WITH THE COUPLING SET TO ZERO
alterparam k=0
alterparam lg_spread=1.03
alterparam cp_spread=1.03
alterparam lbond=0.4n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_high_short_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=1.03
alterparam cp_spread=0.97
alterparam lbond=0.4n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_low_short_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=0.97
alterparam cp_spread=1.03
alterparam lbond=0.4n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_high_short_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=0.97
alterparam cp_spread=0.97
alterparam lbond=0.4n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_low_short_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=1.03
alterparam cp_spread=1.03
alterparam lbond=0.6n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_high_long_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=1.03
alterparam cp_spread=0.97
alterparam lbond=0.6n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_high_cp_low_long_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=0.97
alterparam cp_spread=1.03
alterparam lbond=0.6n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_high_long_band_uncoupled.txt v(rf_in) v(rf_out)

alterparam lg_spread=0.97
alterparam cp_spread=0.97
alterparam lbond=0.6n
reset
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 81 2.40g 2.48g
wrdata spread_lg_low_cp_low_long_band_uncoupled.txt v(rf_in) v(rf_out)
.endc
.end
