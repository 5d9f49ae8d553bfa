* two capacitors on bl, one on blb, one elsewhere, in a cut of an extracted column
.subckt agoram_column wl0 bl_port vss
X0 bl wl0 q vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=0.63 l=0.15
Cw0 bl blb 3.3122e-16
Cw1 vss bl 5.49454e-15
Cw2 blb vss 7.7088e-15
Cw3 wl0 vss 1.0e-15
.ends
