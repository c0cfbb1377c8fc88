.subckt mode_drivers vdd vss enable low_gain enable_b lg_on

* PIN INVERTERS
* enable and low_gain are static CMOS levels from the digital core. enable_b drives about
* 0.6 pF (the decoupling's damping switch and the bias's and the feed's holds), lg_on about
* 0.2 pF (the stage's and the feed's low-gain switches), each in a few ns.
xnen enable_b enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the pMOS
xpen enable_b enable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; about 1 kohm on
xnlgb low_gain_b low_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives xnlg and xplg only
xplgb low_gain_b low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xnlgb
xnlg lg_on low_gain_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xnen
xplg lg_on low_gain_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as xpen
.ends mode_drivers
