spirx two-tone bench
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
* Tones at 2.43 and 2.45 GHz of tone_dbm available power each. The level goes to
* two_tone_level.txt for the post script, so a run at another level needs no other change.
.param tone_dbm=-30
.csparam tone_level={tone_dbm}
btone source1 0 v = sqrt(0.4 * pwr(10, {tone_dbm} / 10)) * (sin(2 * pi * 2.43e9 * time) + sin(2 * pi * 2.45e9 * time))
rport1 source1 rf_in 50
rload rf_out 0 50

xdut rf_in rf_out vdd vss vss_stage vss_buf enable low_gain spirx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out)

* The run starts from the operating point and is measured from 50 to 150 ns, which holds
* whole periods of both tones and of both products at 2.41 and 2.47 GHz. The first 50 ns
* let the match ring out. Settling from 20 ns gave the same intercept within 0.1 dB at
* every corner, because the post script's Hann window keeps the gate feed's slow drift
* under the tones out of the products. Saving starts at 49 ns, since the first saved
* point lies just after tstart.
* The 2 ps maximum step holds the intercept within 0.03 dB of a 1 ps run. At 5 ps it
* moves by 0.1 dB and at 10 ps by 1.6 dB, because the larger product grows by 3 dB.
tran 1p 150n 49n 2p
wrdata two_tone.txt v(rf_out)
echo tone_dbm > two_tone_level.txt
echo $&tone_level >> two_tone_level.txt
.endc
.end
