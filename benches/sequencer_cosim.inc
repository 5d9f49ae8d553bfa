* Sequencer RTL in co-simulation, its outputs driven through kit buffers on vdd

* RTL
* Every output lags its cause by 0.8 ns, the clock-to-Q of the kit's dfrtp_1 in its slow library
* (ss, -40 C, 1.60 V: 0.74 ns falling, 0.65 ns rising, into 4 fF), so SLEEP releases as late as a
* gate-level sequencer would. PD and CE, which follow EN through gates, get the same lag, which
* makes every wake-up slower than it would be.
.model agoram_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/agoram_sequencer.vvp"] delay=0.8n

* bridges
* Every delay is set, because the 1 ns XSPICE defaults would add to each path. The kit buffers make
* the real edges.
.model agoram_sequencer_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model agoram_sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

aseq_in [clk rst_n en ce_hub] [seq_clk seq_rst_n seq_en seq_ce_in] agoram_sequencer_adc
aseq [seq_clk seq_rst_n seq_en seq_ce_in] [seq_pd seq_sleep seq_ready seq_ce] agoram_sequencer_rtl

* power-on hold
* The co-simulated outputs read 0 until the RTL's first event, which would start every bench with
* the clamps open and the periphery powered. PD and SLEEP are therefore held high from the operating
* point until 2 ns after the RTL's reset first raises SLEEP, so a bench starts asleep and powered
* down, and a bench that takes the RTL from reset to OFF within those 2 ns sees PD stay high.
.model agoram_sequencer_high d_pullup load=0
.model agoram_sequencer_hold d_dff clk_delay=2n rise_delay=1p fall_delay=1p ic=0 data_load=0 clk_load=0
.model agoram_sequencer_or d_or rise_delay=10p fall_delay=10p input_load=0

aseq_high seq_high agoram_sequencer_high
aseq_released seq_high seq_sleep null null seq_released null agoram_sequencer_hold
aseq_pd_hold [seq_pd ~seq_released] seq_pd_held agoram_sequencer_or
aseq_sleep_hold [seq_sleep ~seq_released] seq_sleep_held agoram_sequencer_or

aseq_out [seq_pd_held seq_sleep_held seq_ready seq_ce] [seq_pd_a seq_sleep_a seq_ready_a seq_ce_a] agoram_sequencer_dac

* output buffers
xseq_pd_buf seq_pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_4
xseq_sleep_buf seq_sleep_a 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_4
xseq_ready_buf seq_ready_a 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xseq_ce_buf seq_ce_a 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
