* AGORAM StrongARM sense amplifier with an SR output latch
.subckt agoram_sense_amp bl blb sae dout vddp vdd vss

* The kit scales Vt mismatch up for short or narrow NMOS (2.6 times at 0.84/0.15, 1.6 times at
* 1.0/0.4), so the plain 3.4 mV um rule reads low here. Sizes below use the scaled figures.

* tail, narrow so the input pair stays at low overdrive and gains before the latch fires
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 1.6 um2 each for a 3.2 mV Vt sigma
xin_bl mid_bl bl tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_blb mid_blb blb tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch, out_bl falls when bl is above blb
* latch NMOS wide for matching, about half their Vt offset reaches the input
xlatn_bl out_bl out_blb mid_bl vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn_blb out_blb out_bl mid_blb vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch PMOS small, they switch in only after the split is amplified
xlatp_bl out_bl out_blb vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatp_blb out_blb out_bl vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge high while sae is low, minimum size for a light sae load
xpre_out_bl out_bl sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_out_blb out_blb sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_mid_bl mid_bl sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_mid_blb mid_blb sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, set by out_bl low and reset by out_blb low
* out_bl and out_blb drive the grounded NMOS of each NAND, so their load is the same whichever
* value is held. With them on the upper NMOS, the held value moved the offset 37 mV either way.
* PMOS twice the NMOS width to lift dout quickly
xnand_dout_pa dout out_bl vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_dout_pb dout dout_b vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_dout_nb dout dout_b nand_dout_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_dout_na nand_dout_mid out_bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_doutb_pa dout_b out_blb vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_doutb_pb dout_b dout vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_doutb_nb dout_b dout nand_doutb_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_doutb_na nand_doutb_mid out_blb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends agoram_sense_amp
