.subckt gate_feed vdd vss pbias gate enable_b lg_on

* MIRROR AND REPLICA
xmmir replica pbias vdd vdd sg13_lv_pmos w=28u l=0.3u ng=14 ; 14 unit fingers, 350 uA
xmrep replica replica vss vss sg13_lv_nmos w=77.5u l=0.13u ng=31 ; 5.30 uA/um at Vgs 0.50, Vds 0.6 against M1 at 7.87 uA/um, Vds 1.2

* FILTER
xrfilt replica filter vss rhigh w=1u l=2u ; 3.1 kohm, small because it adds to xrgate while the gate charges
xcfilt filter vss cap_cmim w=36u l=36u ; 1.9 pF, 34 ohm at 2.44 GHz

* GATE FEED
xrgate filter gate vss rhigh w=1u l=14.4u ; 21.4 kohm at tt, 125 ns with 5.8 pF on the gate

* POWER-DOWN
* xmmir is off with pbias at vdd; this discharges xcfilt, and M1's gate follows through xrgate,
* so no charge holds M1 on and each wake starts from the same state.
xmfhold filter enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1.9 pF in a few ns

* LOW GAIN
* The drain's shunt in the stage halves the real part that the gate shows (11.5 to 5.6 ohm at
* tt), because part of it comes back from the drain. A shunt from the gate to the filter, which
* sits at the gate's DC and is 34 ohm to vss, adds it back: 138^2 / 3.2 kohm is about 6 ohm.
* Both ends sit at the gate's DC, so the bias does not move.
xrlg gate lgr vss rhigh w=1u l=1.4u ; about 2.2 kohm at tt
xmlg lgr lg_on filter vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 1 kohm with 0.7 V on its gate
.ends gate_feed
