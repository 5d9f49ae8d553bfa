* AGORAM 6T bitcell, pull-down sources on the array ground
.subckt agoram_bitcell bl blb wl vdd vssa vss

* Every device is 1.5 times the first cut's width at the same length. The kit's mismatch grows
* steeply below about 0.5 um of width, and at 0.42 um the write trip at fs had a sigma of 43 mV.

* pull-ups, a longer channel so the access device wins a write
xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.23 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.23 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* pull-downs, twice the access W/L for read stability
xpd_q q qb vssa vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpd_qb qb q vssa vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* access devices, 1.53 times the pull-up W/L for writability
xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

.ends agoram_bitcell
