spirx model bench, blocks of the core at the amplifier's operating point
.include setup_blocks.spice

* BUFFER NOISE, INPUT SHORTED, OUTPUT INTO 50 OHM
vnoise_out_in noise_out_in 0 dc {v_drain} ac 1
rnoise_out noise_out_out 0 50 noisy=0
vnoise_out_vdd noise_out_vdd 0 dc {v_vdd}
vnoise_out_pbias noise_out_pbias 0 dc {v_pbias}
vnoise_out_vss noise_out_vss 0 dc {v_vss}
vnoise_out_vss_buf noise_out_vss_buf 0 dc {v_vss_buf}
xnoise_out noise_out_in noise_out_out noise_out_vdd noise_out_pbias noise_out_vss noise_out_vss_buf
+ noise_out_probe noise_out_gate noise_out_pgate block_buffer

* BUFFER NOISE AT THE INPUT, 1 KOHM SOURCE, OUTPUT SHORTED
vnoise_in_source noise_in_source 0 dc {v_drain} ac 1
rnoise_in noise_in_source noise_in_in 1k noisy=0
vnoise_in_out noise_in_out 0 dc 0
vnoise_in_vdd noise_in_vdd 0 dc {v_vdd}
vnoise_in_pbias noise_in_pbias 0 dc {v_pbias}
vnoise_in_vss noise_in_vss 0 dc {v_vss}
vnoise_in_vss_buf noise_in_vss_buf 0 dc {v_vss_buf}
xnoise_in noise_in_in noise_in_out noise_in_vdd noise_in_pbias noise_in_vss noise_in_vss_buf
+ noise_in_probe noise_in_gate noise_in_pgate block_buffer

* DC SWEEPS ABOUT THE OPERATING POINT
* Each device sits alone with every terminal at its operating point. vNAME_step moves the
* gate and vNAME_drain_step the drain, and the source and bulk stay put.
vm1_drain m1_drain_bias 0 dc {v_drain}
vm1_drain_step m1_drain m1_drain_bias dc 0
vm1_source m1_source 0 dc {v_source}
vm1_bulk m1_bulk 0 dc {v_vss}
vm1_bias m1_bias 0 dc {v_gate}
vm1_step m1_gate m1_bias dc 0
xm1 m1_drain m1_gate m1_source m1_bulk m1_alone
vmbuf_drain mbuf_drain_bias 0 dc {v_xbuf_drain}
vmbuf_drain_step mbuf_drain mbuf_drain_bias dc 0
vmbuf_source mbuf_source 0 dc {v_vss_buf}
vmbuf_bulk mbuf_bulk 0 dc {v_vss}
vmbuf_bias mbuf_bias 0 dc {v_xbuf_gate}
vmbuf_step mbuf_gate mbuf_bias dc 0
xmbuf mbuf_drain mbuf_gate mbuf_source mbuf_bulk mbuf_alone
vmbufp_drain mbufp_drain_bias 0 dc {v_xbuf_drain}
vmbufp_drain_step mbufp_drain mbufp_drain_bias dc 0
vmbufp_source mbufp_source 0 dc {v_vdd}
vmbufp_bias mbufp_bias 0 dc {v_xbuf_pgate}
vmbufp_step mbufp_gate mbufp_bias dc 0
xmbufp mbufp_drain mbufp_gate mbufp_source mbufp_alone

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* DRAIN CURRENT ON A GRID OF GATE AND DRAIN STEPS
* 60 mV of gate and 100 mV of drain either side of the bias, in 5 mV steps, for the
* power series in vgs and vds. The gate step is the inner sweep.
dc vm1_step -0.06 0.06 0.005 vm1_drain_step -0.1 0.1 0.005
wrdata m1_grid.txt v(m1_gate,m1_bias) v(m1_drain,m1_drain_bias) i(vm1_drain)
dc vmbuf_step -0.06 0.06 0.005 vmbuf_drain_step -0.1 0.1 0.005
wrdata mbuf_grid.txt v(mbuf_gate,mbuf_bias) v(mbuf_drain,mbuf_drain_bias) i(vmbuf_drain)
dc vmbufp_step -0.06 0.06 0.005 vmbufp_drain_step -0.1 0.1 0.005
wrdata mbufp_grid.txt v(mbufp_gate,mbufp_bias) v(mbufp_drain,mbufp_drain_bias) i(vmbufp_drain)
.endc

* BLOCKS FOR Y PARAMETERS
* block_runs.spice, which spirx/model_bench.py writes from its lists of ports, holds every block
* with a source on each port at its operating point, and one .ac run a port. Its
* control section runs after the one above, which sets the output format.
.include block_runs.spice
.end
