* Loads of the fifteen columns that read_access leaves out

* One of the other columns, cut down to the two cells that the bench reads (words 0 and 15) and
* its own periphery, so the read current of a whole word flows through the footer and VDDP. The
* other fourteen access devices on each bitline are one merged device with its gate on the
* unselected wordline level.
.subckt column_read_load wl0 wl15 pre_b wp sae d dout vddp vdd vssa vss

* cells on the bench's two words
xc0 bl blb wl0 vdd vssa vss agoram_bitcell
xc15 bl blb wl15 vdd vssa vss agoram_bitcell

* access junctions of the fourteen other cells, 14 x 0.63/0.15
xjbl bl vss vss vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=25.76 ps=25.76
xjblb blb vss vss vss sky130_fd_pr__nfet_01v8 w=8.82 l=0.15 ad=2.558 as=2.558 pd=25.76 ps=25.76

* periphery
xpre bl blb pre_b vddp vdd agoram_precharge
xwrite bl blb wp d vddp vdd vss agoram_write_driver
xsense bl blb sae dout vddp vdd vss agoram_sense_amp

* bitline wire, the drawn column's extracted total on each line
cwire_bl bl vss 16.8f
cwire_blb blb vss 16.2f

.ends column_read_load

* Gate loads of the fifteen columns on the wordlines that no cell above sits on, and the wire of
* the fifteen columns on every control line. Each wordline sees the summed gate area of those
* columns on one kit device.
.subckt column_loads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wp sae vss

* 15 x 2 access gates of 0.63/0.15
xwl1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
xwl14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38

* wire, fifteen times one drawn column's extracted wiring on each line
cwire_wl0 wl0 vss 20.1f
cwire_wl1 wl1 vss 20.1f
cwire_wl2 wl2 vss 20.1f
cwire_wl3 wl3 vss 20.1f
cwire_wl4 wl4 vss 20.1f
cwire_wl5 wl5 vss 20.1f
cwire_wl6 wl6 vss 20.1f
cwire_wl7 wl7 vss 20.1f
cwire_wl8 wl8 vss 20.1f
cwire_wl9 wl9 vss 20.1f
cwire_wl10 wl10 vss 20.1f
cwire_wl11 wl11 vss 20.1f
cwire_wl12 wl12 vss 20.1f
cwire_wl13 wl13 vss 20.1f
cwire_wl14 wl14 vss 20.1f
cwire_wl15 wl15 vss 20.1f
cwire_pre_b pre_b vss 14.5f
cwire_wp wp vss 15.5f
cwire_sae sae vss 148f

.ends column_loads
