* Sequencer as routed kit cells on the macro's own vdd
.include build/sequencer/agoram_sequencer.sp

* The 0 V source meters the sequencer's share of the macro's supply current.
vseq_supply vdd seq_vdd 0
xseq clk rst_n en ce_hub seq_pd seq_sleep ready ce seq_vdd 0 agoram_sequencer
cready ready 0 5f

* power-on hold
* Reset leaves the sequencer in CLAMP, where PD is low, so a deck solved at its operating point
* would start with the periphery powered. A hub-side OR holds PD and SLEEP high until por falls,
* 1 ns after RST_N rises at 5 ns, which is the asleep start that the macro benches expect.
vpor por 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
xseq_pd_hold seq_pd por 0 0 vhub vhub pd sky130_fd_sc_hd__or2_4
xseq_sleep_hold seq_sleep por 0 0 vhub vhub sleep sky130_fd_sc_hd__or2_4
