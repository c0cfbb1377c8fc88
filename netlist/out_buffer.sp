.subckt out_buffer in out vdd vss pbias

* INPUT COUPLING
* Cc and the gate's own capacitance form a divider that keeps the gate at
* about 0.6 of the tank swing, which holds gm vb under 70 % of bias when cold
* and keeps the load on the tank near 160 fF.
xcc in gate cap_cmim w=16u l=16u ; 384 fF, bottom plate on the gate

* COMMON SOURCE
xmn drain gate vss vss sg13_lv_nmos w=125u l=0.13u ng=50 ; gm/ID 7.9, 39.7 uA/um at L 0.13, Vds 0.6, 5 mA
xrf drain gate vss rppd w=1u l=15u ; 3.9 kohm, Rf/(1+A) keeps the gate above 2 kohm

* LEVEL SHIFT
* The current of xrup flows through xrf, so the drain sits 0.3 of (vdd - vgs)
* below the gate. Without it the drain equals vgs and the load has under 0.1 V
* of headroom at ss_cold.
xrup vdd gate vss rppd w=1u l=50u ; 13 kohm, Rf/Rup 0.3

* LOAD
xmp drain pbias vdd vdd sg13_lv_pmos w=400u l=0.3u ng=200 ; 200 units of 25 uA, gm/ID 6.35, 12.4 uA/um at L 0.3, Vds 0.6

* OUTPUT COUPLING
xco drain out cap_cmim w=60u l=60u ; 5.4 pF, 12 ohm at 2.44 GHz against 50 ohm
.ends
