* AGORAM bitline precharge and equaliser
.subckt agoram_precharge bl blb pre_b vddp vdd

* precharge, restores a written bitline in under 1 ns of the 10 ns low clock phase
xpre_bl bl pre_b vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_blb blb pre_b vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equaliser, as wide as precharge to clear the read split
xequ bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends agoram_precharge
