.subckt decap vdd vss enable_b

* MIM ARRAY
* Twelve plates of 8.4 pF give 101 pF, and their 55 mohm in parallel give 5 mohm.
xc1 vdd vss cap_cmim w=75u l=75u
xc2 vdd vss cap_cmim w=75u l=75u
xc3 vdd vss cap_cmim w=75u l=75u
xc4 vdd vss cap_cmim w=75u l=75u
xc5 vdd vss cap_cmim w=75u l=75u
xc6 vdd vss cap_cmim w=75u l=75u
xc7 vdd vss cap_cmim w=75u l=75u
xc8 vdd vss cap_cmim w=75u l=75u
xc9 vdd vss cap_cmim w=75u l=75u
xc10 vdd vss cap_cmim w=75u l=75u
xc11 vdd vss cap_cmim w=75u l=75u
xc12 vdd vss cap_cmim w=75u l=75u

* DAMPING BRANCH
* The gate faces vdd, so the channel stays inverted at every supply and the
* capacitance holds at 42 to 45 pF. Its gate leaks 1.6 uA at tt and 7 uA at ff_cold, so a
* pMOS switch in place of the damping resistor lets it float with enable low; its own channel
* is the 8 ohm.
xsw damp enable_b vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48 ; about 8 ohm at tt with 1.2 V on the gate
xmd vss damp vss vss sg13_lv_nmos w=3440u l=1u ng=688 ; 3440 um2 of gate, 43 pF at tt, 41.7 pF at ss_cold
.ends
