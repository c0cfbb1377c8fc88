.subckt gate_feed vdd vss pbias gate

* MIRROR AND REPLICA
xmmir replica pbias vdd vdd sg13_lv_pmos w=28u l=0.3u ng=14 ; 14 unit fingers, 350 uA
xmrep replica replica vss vss sg13_lv_nmos w=77.5u l=0.13u ng=31 ; 5.30 uA/um at Vgs 0.50, Vds 0.6 against M1 at 7.87 uA/um, Vds 1.2

* FILTER
xrfilt replica filter vss rhigh w=1u l=2u ; 3.1 kohm, small because it adds to xrgate while the gate charges
xcfilt filter vss cap_cmim w=36u l=36u ; 1.9 pF, 34 ohm at 2.44 GHz

* GATE FEED
xrgate filter gate vss rhigh w=1u l=14.4u ; 21.4 kohm at tt, 125 ns with 5.8 pF on the gate
.ends gate_feed
