* Gate loads of the fifteen columns that read_access leaves out
* Each line sees the summed gate area of those columns on one kit device of the same type.
.subckt column_loads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wp sae vddp vdd vss

* wordlines, 15 x 2 access gates of 0.63/0.15
xwl0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38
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
xwl15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.481 as=5.481 pd=38.38 ps=38.38

* precharge, 15 x 3 PMOS gates of 0.84/0.15
xpre vddp pre_b vddp vdd sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=10.96 as=10.96 pd=76.18 ps=76.18

* write drivers, 15 x 2 enable gates of 1.5/0.15
xwp vss wp vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58

* sense amplifiers, 15 tails of 0.42/0.15 and 15 x 4 precharge gates of 0.42/0.15
xsae_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xsae_p vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98

.ends column_loads
