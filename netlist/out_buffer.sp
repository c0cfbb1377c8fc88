.subckt out_buffer in out vdd vss vss_buf pbias

* INPUT COUPLING
* Cc and the gate's own capacitance divide the tank swing, which holds gm vb within
* the bias current when cold.
xcc in gate cap_cmim w=29.3u l=29.3u ; 1.3 pF, bottom plate on the gate

* COMMON SOURCE
* The source returns through a pad of its own (vss_buf), because the output current flows
* there. The bulk is the substrate.
xmn drain stopper vss_buf vss sg13_lv_nmos w=125u l=0.13u ng=50 ; gm/ID 7.9, 39.7 uA/um at L 0.13, Vds 0.4, 5 mA
xrf drain gate vss rppd w=1u l=28u ; 7.3 kohm

* GATE STOPPER
* The stopper damps the buffer's output resonance near 11 GHz, which otherwise takes mu
* below 1 on the schematic view at ss_cold. It costs about 0.3 dB of noise figure and 0.25 dB
* of gain.
xrstop gate stopper vss rppd w=8u l=0.5u b=0 ; 25 ohm, 16 ohm body and 9 ohm of heads

* LEVEL SHIFT
* The current of xrup flows through xrf, so the drain sits about 0.2 V below the
* gate. Without it the drain equals vgs and the load has under 0.1 V of headroom
* at ss_cold.
xrup vdd gate vss rppd w=0.5u l=45u ; 23 kohm, Rf/Rup 0.31

* LOAD
xmp drain pbias vdd vdd sg13_lv_pmos w=400u l=0.3u ng=200 ; 200 units of 25 uA, gm/ID 6.35, 12.4 uA/um at L 0.3, Vds 0.6

* OUTPUT COUPLING
xco drain out cap_cmim w=60u l=60u ; 5.4 pF, 12 ohm at 2.44 GHz against 50 ohm
.ends
