* AGORAM retention power switches and sleep buffers
.subckt agoram_power pd sleep slp vddp vssa vdd vss

* pd buffer, pdn drives the footer switch and pdg the headers
* hvt PMOS in the buffers on vdd, to cut their leakage in retention
* pdn, for 40 um of footer gate and the pdg stage
xmpd1p pdn pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1n pdn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pdg, for 80 um of header gate
xmpd2p pdg pdn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2n pdg pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep buffer for 17 clamps, 16 isolation gates and the control (about 50 um and the wire)
xmsl1p slpn sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsl1n slpn sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsl2p slp slpn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsl2n slp slpn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* headers, 16 x 5 um of hvt, bodies on vdd, about 10 mV of drop at the active current
xmhead0 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead1 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead2 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead3 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead4 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead5 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead6 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead7 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead8 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead9 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead10 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead11 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead12 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead13 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead14 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmhead15 vddp pdg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* footer switch, 8 x 5 um, on while pd is low, about 20 mV on vssa under a word's read current
xmfoot0 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot1 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot2 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot3 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot4 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot5 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot6 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoot7 vssa pdn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* diode footer, sets vssa in retention from the array leakage
* 1 um wide, so 0.3 uA of leakage holds vssa near 0.5 V at ff_hot
xmdiode vssa vssa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends agoram_power
