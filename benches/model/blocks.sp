spirx model bench, blocks of the extracted core at the amplifier's operating point
.include setup_blocks.spice

* BLOCKS FOR Y PARAMETERS
* Sources hold every port at its operating point, and each run drives one port of every
* block. The buffer also brings out its device's drain, for a probe current, and its gate.
vwiring_rfin wiring_rfin 0 dc 0 ac 0
vwiring_gate wiring_gate 0 dc {v_gate} ac 0
vwiring_drain wiring_drain 0 dc {v_drain} ac 0
vwiring_source wiring_source 0 dc {v_source} ac 0
vwiring_vdd wiring_vdd 0 dc {v_vdd} ac 0
vwiring_rfout wiring_rfout 0 dc 0 ac 0
xwiring wiring_rfin wiring_gate wiring_drain wiring_source wiring_vdd wiring_rfout block_wiring

vbuffer_drain buffer_drain 0 dc {v_drain} ac 0
vbuffer_rfout buffer_rfout 0 dc 0 ac 0
vbuffer_vdd buffer_vdd 0 dc {v_vdd} ac 0
vbuffer_pbias buffer_pbias 0 dc {v_pbias} ac 0
ibuffer_probe buffer_probe 0 dc 0 ac 0
xbuffer buffer_drain buffer_rfout buffer_vdd buffer_pbias buffer_probe buffer_gate block_buffer

vfeed_gate feed_gate 0 dc {v_gate} ac 0
vfeed_vdd feed_vdd 0 dc {v_vdd} ac 0
vfeed_pbias feed_pbias 0 dc {v_pbias} ac 0
xfeed feed_gate feed_vdd feed_pbias block_feed

vbias_pbias bias_pbias 0 dc {v_pbias} ac 0
vbias_vdd bias_vdd 0 dc {v_vdd} ac 0
xbias bias_pbias bias_vdd block_bias

vdecap_vdd decap_vdd 0 dc {v_vdd} ac 0
xdecap decap_vdd block_decap

vct_drain ct_drain 0 dc {v_drain} ac 0
vct_vdd ct_vdd 0 dc {v_vdd} ac 0
xct ct_drain ct_vdd block_ct

vrd_drain rd_drain 0 dc {v_drain} ac 0
vrd_vdd rd_vdd 0 dc {v_vdd} ac 0
xrd rd_drain rd_vdd block_rd

vcin_gate cin_gate 0 dc {v_gate} ac 0
vcin_rfin cin_rfin 0 dc 0 ac 0
xcin cin_gate cin_rfin block_cin

vcex_gate cex_gate 0 dc {v_gate} ac 0
vcex_source cex_source 0 dc {v_source} ac 0
xcex cex_gate cex_source block_cex

* BUFFER NOISE, INPUT SHORTED, OUTPUT INTO 50 OHM
vnoise_out_in noise_out_in 0 dc {v_drain} ac 1
rnoise_out noise_out_out 0 50 noisy=0
vnoise_out_vdd noise_out_vdd 0 dc {v_vdd}
vnoise_out_pbias noise_out_pbias 0 dc {v_pbias}
xnoise_out noise_out_in noise_out_out noise_out_vdd noise_out_pbias noise_out_probe noise_out_gate block_buffer

* BUFFER NOISE AT THE INPUT, 1 KOHM SOURCE, OUTPUT SHORTED
vnoise_in_source noise_in_source 0 dc {v_drain} ac 1
rnoise_in noise_in_source noise_in_in 1k noisy=0
vnoise_in_out noise_in_out 0 dc 0
vnoise_in_vdd noise_in_vdd 0 dc {v_vdd}
vnoise_in_pbias noise_in_pbias 0 dc {v_pbias}
xnoise_in noise_in_in noise_in_out noise_in_vdd noise_in_pbias noise_in_probe noise_in_gate block_buffer

* DC SWEEPS ABOUT THE OPERATING POINT
vm1_drain m1_drain 0 dc {v_drain}
vm1_source m1_source 0 dc {v_source}
vm1_bias m1_bias 0 dc {v_gate}
vm1_step m1_gate m1_bias dc 0
xm1 m1_drain m1_gate m1_source 0 m1_alone
vmbuf_drain mbuf_drain 0 dc {v_xbuf_drain}
vmbuf_bias mbuf_bias 0 dc {v_xbuf_gate}
vmbuf_step mbuf_gate mbuf_bias dc 0
xmbuf mbuf_drain mbuf_gate 0 mbuf_alone

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ONE RUN A PORT, THEN THE PROBE CURRENT
* Each run covers the band, the 1 MHz tone difference and the second harmonic.
alter @vwiring_rfin[acmag]=1
alter @vbuffer_drain[acmag]=1
alter @vfeed_gate[acmag]=1
alter @vbias_pbias[acmag]=1
alter @vdecap_vdd[acmag]=1
alter @vct_drain[acmag]=1
alter @vrd_drain[acmag]=1
alter @vcin_gate[acmag]=1
alter @vcex_gate[acmag]=1
ac lin 9 2.40g 2.48g
wrdata blocks_1_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_1_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_1_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

alter @vwiring_rfin[acmag]=0
alter @vwiring_gate[acmag]=1
alter @vbuffer_drain[acmag]=0
alter @vbuffer_rfout[acmag]=1
alter @vfeed_gate[acmag]=0
alter @vfeed_vdd[acmag]=1
alter @vbias_pbias[acmag]=0
alter @vbias_vdd[acmag]=1
alter @vdecap_vdd[acmag]=0
alter @vct_drain[acmag]=0
alter @vct_vdd[acmag]=1
alter @vrd_drain[acmag]=0
alter @vrd_vdd[acmag]=1
alter @vcin_gate[acmag]=0
alter @vcin_rfin[acmag]=1
alter @vcex_gate[acmag]=0
alter @vcex_source[acmag]=1
ac lin 9 2.40g 2.48g
wrdata blocks_2_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_2_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_2_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

alter @vwiring_gate[acmag]=0
alter @vwiring_drain[acmag]=1
alter @vbuffer_rfout[acmag]=0
alter @vbuffer_vdd[acmag]=1
alter @vfeed_vdd[acmag]=0
alter @vfeed_pbias[acmag]=1
alter @vbias_vdd[acmag]=0
alter @vct_vdd[acmag]=0
alter @vrd_vdd[acmag]=0
alter @vcin_rfin[acmag]=0
alter @vcex_source[acmag]=0
ac lin 9 2.40g 2.48g
wrdata blocks_3_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_3_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_3_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

alter @vwiring_drain[acmag]=0
alter @vwiring_source[acmag]=1
alter @vbuffer_vdd[acmag]=0
alter @vbuffer_pbias[acmag]=1
alter @vfeed_pbias[acmag]=0
ac lin 9 2.40g 2.48g
wrdata blocks_4_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_4_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_4_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

alter @vwiring_source[acmag]=0
alter @vwiring_vdd[acmag]=1
alter @vbuffer_pbias[acmag]=0
ac lin 9 2.40g 2.48g
wrdata blocks_5_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_5_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_5_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

alter @vwiring_vdd[acmag]=0
alter @vwiring_rfout[acmag]=1
ac lin 9 2.40g 2.48g
wrdata blocks_6_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_6_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_6_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

alter @vwiring_rfout[acmag]=0
alter @ibuffer_probe[acmag]=1
ac lin 9 2.40g 2.48g
wrdata blocks_7_band.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 1meg 1meg
wrdata blocks_7_difference.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)
ac lin 1 4.88g 4.88g
wrdata blocks_7_second.txt i(vwiring_rfin) i(vwiring_gate) i(vwiring_drain) i(vwiring_source) i(vwiring_vdd) i(vwiring_rfout) i(vbuffer_drain) i(vbuffer_rfout) i(vbuffer_vdd) i(vbuffer_pbias) i(vfeed_gate) i(vfeed_vdd) i(vfeed_pbias) i(vbias_pbias) i(vbias_vdd) i(vdecap_vdd) i(vct_drain) i(vct_vdd) i(vrd_drain) i(vrd_vdd) i(vcin_gate) i(vcin_rfin) i(vcex_gate) i(vcex_source) v(buffer_gate)

* BUFFER NOISE
noise v(noise_out_out) vnoise_out_in lin 9 2.40g 2.48g
setplot previous
wrdata buffer_noise_output.txt onoise_spectrum
noise v(noise_in_in) vnoise_in_source lin 9 2.40g 2.48g
setplot previous
wrdata buffer_noise_input.txt onoise_spectrum

* DRAIN CURRENT AGAINST GATE VOLTAGE
dc vm1_step -0.45 0.6 0.002
wrdata m1_sweep.txt i(vm1_drain)
dc vmbuf_step -0.5 0.6 0.002
wrdata mbuf_sweep.txt i(vmbuf_drain)
.endc
.end
