AGORAM power block alone: VDDP rise after PD falls, and VSSA on the diode in retention

vmacro vdd 0 {vdd}
vhub vhub 0 {vdd}

* PD falls once, SLEEP stays low, both through kit buffers
vpd_src pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xpd_buf pd_src 0 0 vhub vhub pd sky130_fd_sc_hd__buf_4
vsleep_src sleep_src 0 0
xsleep_buf sleep_src 0 0 vhub vhub sleep sky130_fd_sc_hd__buf_4

xpower pd sleep slp vddp vssa vdd 0 agoram_power

* VDDP carries the periphery. The capacitance is summed from the schematic periphery of the
* macro (every cell but the bitcells and this block): 145 um2 of PMOS junction on vddp at about
* 1 fF/um2, half of the 240 um2 of periphery gate at 8.4 fF/um2 and half of the other 640 um2 of
* junction for the nodes that rise with the supply, the 32 bitlines that precharge from it (about
* 20 fF each) and sixteen columns' vddp wire from the drawn column (8.8 fF each). That is about
* 2.2 pF. The resistor draws 200 uA at 1.8 V, half the macro's supply current at 50 MHz.
cperiphery vddp 0 2.2p
rperiphery vddp 0 9k

* VSSA carries the array. 100 nA stands above the whole array's settled leakage at every corner
* (about 12 nA at ff_hot) and is the current at which the diode level is quoted.
carray vssa 0 0.8p
iarray 0 vssa dc 100n

* slp drives 17 wordline clamps, 16 isolation NORs and the control's enable gate, and its wire
xslp_n 0 slp 0 0 sky130_fd_pr__nfet_01v8 w=17.96 l=0.15 ad=5.208 as=5.208 pd=36.5 ps=36.5
xslp_p vdd slp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xslp_pc vdd slp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.include benches/wire_estimates.inc
xwire_slp slp 0 agoram_sleep_wire

* Leakage-level currents sit below ngspice's default gmin.
.options gmin=1e-15

.save v(pd) v(vddp) v(vssa) v(vdd)
.control
* retention first: PD high, footer and headers off, VSSA set by the diode
op
let vssa_diode = 1000 * v(vssa)
print vssa_diode

tran 10p 25n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail
let high = 0.9 * rail
meas tran rise_time trig v(pd) val=half fall=1 targ v(vddp) val=high rise=1
let vddp_rise = 1e9 * rise_time
print vddp_rise

rusage time space
.endc
