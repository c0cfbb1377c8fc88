resistive 3 dB pad, noise figure at @TEMPERATURE@ C
* Pi pad of 3.01 dB in 50 ohm: shunt 291.42 ohm, series 17.678 ohm.
* Port resistors are noiseless, as in the noise bench.
.temp @TEMPERATURE@
vport1 source1 0 dc 0 ac 1
rport1 source1 rf_in 50 noisy=0
rshunt1 rf_in 0 291.42
rseries rf_in rf_out 17.678
rshunt2 rf_out 0 291.42
rload rf_out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rf_out) vport1 lin 81 2.40g 2.48g
setplot previous
wrdata noise_band.txt inoise_spectrum
.endc
.end
