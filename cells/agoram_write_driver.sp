* AGORAM write driver, two stacked NMOS legs
.subckt agoram_write_driver bl blb wp d vddp vdd vss

* local data inverse, near minimum, drives one leg gate
xinv_p d_b d vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bl leg, pulls bl low to write d=0
* stacked 1.5/0.15 pair takes the bitline to 0.3 V in 0.15 ns of the 2.3 ns pulse at tt
xbl_wp bl wp bl_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbl_data bl_mid d_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* blb leg, pulls blb low to write d=1, sized as the bl leg
xblb_wp blb wp blb_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xblb_data blb_mid d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends agoram_write_driver
