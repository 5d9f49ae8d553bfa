AGORAM io strip alone: input hold and clock to Q of the flops, inputs launched 0.5 ns after each clkf edge

vmacro vdd 0 {vdd}
vhub vhub 0 {vdd}

* clkf edges at 10, 20, 30 and 40 ns
* The control's clkf stage is a 3/1.5 um inverter, and buf_4 (4 um hvt PMOS, 2.6 um NMOS) is the
* kit buffer closest to it. A stronger driver closes the masters sooner and flatters the margin.
vclkf_src clkf_src 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
xclkf_buf clkf_src 0 0 vhub vhub clkf sky130_fd_sc_hd__buf_4

* Inputs hold 1, 0, 1, 0 at the four edges (the inverse for half of them) and move 0.5 ns after each edge.
vtrue_src true_src 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 30.5n {vdd} 30.6n 0 40.5n 0 40.6n {vdd})
vinverse_src inverse_src 0 pwl(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n 0)
xa0_buf true_src 0 0 vhub vhub a0 sky130_fd_sc_hd__buf_2
xd0_buf true_src 0 0 vhub vhub d0 sky130_fd_sc_hd__buf_2
xd1_buf inverse_src 0 0 vhub vhub d1 sky130_fd_sc_hd__buf_2
xce_buf true_src 0 0 vhub vhub ce sky130_fd_sc_hd__buf_2
xwe_buf inverse_src 0 0 vhub vhub we sky130_fd_sc_hd__buf_2

* the strip, awake, with the unwatched inputs and the column outputs held low
xio clkf a0 0 0 0 d0 d1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ce we aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 ceq weq 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdd 0 agoram_io

* next stages as kit gate loads
* dq: the write driver's d inverter (0.84/0.42) and blb data leg (1.5), and the d line of the drawn
* column (0.93 fF in its extraction)
.subckt dq_load in vdd vss
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
cwire in vss 0.93f
.ends dq_load
* aq: the decoder's address inverter and two predecode NAND inputs
.subckt aq_load in vdd vss
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends aq_load
xload_dq0 dq0 vdd 0 dq_load
xload_dq1 dq1 vdd 0 dq_load
xload_aq0 aq0 vdd 0 aq_load
* ceq and weq: the control's inverter and gate inputs on each
xload_cep vdd ceq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xload_cen 0 ceq 0 0 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xload_wep vdd weq vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xload_wen 0 weq 0 0 sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42

* the hub's Q pins
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

.save v(vdd) v(clkf) v(xio.ck) v(xio.ckb) v(aq0) v(dq0) v(dq1) v(ceq) v(weq)
+ v(xio.xff_a0.dn) v(xio.xff_d0.dn) v(xio.xff_d1.dn) v(xio.xff_ce.dn) v(xio.xff_we.dn)
.control
tran 10p 47n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail

* wrong captures, 5 ns after each edge
let capture_errors = 0
meas tran e1_aq0 find v(aq0) at=15n
meas tran e1_dq0 find v(dq0) at=15n
meas tran e1_dq1 find v(dq1) at=15n
meas tran e1_ceq find v(ceq) at=15n
meas tran e1_weq find v(weq) at=15n
let capture_errors = capture_errors + (e1_aq0 lt half) + (e1_dq0 lt half) + (e1_dq1 gt half) + (e1_ceq lt half) + (e1_weq gt half)
meas tran e2_aq0 find v(aq0) at=25n
meas tran e2_dq0 find v(dq0) at=25n
meas tran e2_dq1 find v(dq1) at=25n
meas tran e2_ceq find v(ceq) at=25n
meas tran e2_weq find v(weq) at=25n
let capture_errors = capture_errors + (e2_aq0 gt half) + (e2_dq0 gt half) + (e2_dq1 lt half) + (e2_ceq gt half) + (e2_weq lt half)
meas tran e3_aq0 find v(aq0) at=35n
meas tran e3_dq0 find v(dq0) at=35n
meas tran e3_dq1 find v(dq1) at=35n
meas tran e3_ceq find v(ceq) at=35n
meas tran e3_weq find v(weq) at=35n
let capture_errors = capture_errors + (e3_aq0 lt half) + (e3_dq0 lt half) + (e3_dq1 gt half) + (e3_ceq lt half) + (e3_weq gt half)
meas tran e4_aq0 find v(aq0) at=45n
meas tran e4_dq0 find v(dq0) at=45n
meas tran e4_dq1 find v(dq1) at=45n
meas tran e4_ceq find v(ceq) at=45n
meas tran e4_weq find v(weq) at=45n
let capture_errors = capture_errors + (e4_aq0 gt half) + (e4_dq0 gt half) + (e4_dq1 lt half) + (e4_ceq gt half) + (e4_weq lt half)
print capture_errors

* master closing against data arrival at the edges of 20 ns (true inputs rise at the pin) and 30 ns
meas tran edge2 when v(clkf)=half rise=1 td=19.5n
meas tran ck2 when v(xio.ck)=half rise=1 td=19.5n
meas tran ckb2 when v(xio.ckb)=half fall=1 td=19.5n
let close2 = (ck2 gt ckb2) ? ck2 : ckb2
meas tran a0_2 when v(xio.xff_a0.dn)=half fall=1 td=19.5n
meas tran d0_2 when v(xio.xff_d0.dn)=half fall=1 td=19.5n
meas tran d1_2 when v(xio.xff_d1.dn)=half rise=1 td=19.5n
meas tran ce_2 when v(xio.xff_ce.dn)=half fall=1 td=19.5n
meas tran we_2 when v(xio.xff_we.dn)=half rise=1 td=19.5n
let arrival2 = (a0_2 lt d0_2) ? a0_2 : d0_2
let arrival2 = (arrival2 lt d1_2) ? arrival2 : d1_2
let arrival2 = (arrival2 lt ce_2) ? arrival2 : ce_2
let arrival2 = (arrival2 lt we_2) ? arrival2 : we_2
meas tran edge3 when v(clkf)=half rise=1 td=29.5n
meas tran ck3 when v(xio.ck)=half rise=1 td=29.5n
meas tran ckb3 when v(xio.ckb)=half fall=1 td=29.5n
let close3 = (ck3 gt ckb3) ? ck3 : ckb3
meas tran a0_3 when v(xio.xff_a0.dn)=half rise=1 td=29.5n
meas tran d0_3 when v(xio.xff_d0.dn)=half rise=1 td=29.5n
meas tran d1_3 when v(xio.xff_d1.dn)=half fall=1 td=29.5n
meas tran ce_3 when v(xio.xff_ce.dn)=half rise=1 td=29.5n
meas tran we_3 when v(xio.xff_we.dn)=half fall=1 td=29.5n
let arrival3 = (a0_3 lt d0_3) ? a0_3 : d0_3
let arrival3 = (arrival3 lt d1_3) ? arrival3 : d1_3
let arrival3 = (arrival3 lt ce_3) ? arrival3 : ce_3
let arrival3 = (arrival3 lt we_3) ? arrival3 : we_3
let margin2 = 1e9 * (arrival2 - close2)
let margin3 = 1e9 * (arrival3 - close3)
let master_close = 1e9 * ((close2 - edge2 gt close3 - edge3) ? close2 - edge2 : close3 - edge3)
let io_hold_margin = (margin2 lt margin3) ? margin2 : margin3
print master_close margin2 margin3 io_hold_margin

* clock to Q, clkf at the pin to each watched output, falling at 20 ns and rising at 30 ns for the
* true inputs and the other way round for the inverse
meas tran cq_aq0_2 trig v(clkf) val=half rise=1 td=19.5n targ v(aq0) val=half fall=1 td=19.5n
meas tran cq_aq0_3 trig v(clkf) val=half rise=1 td=29.5n targ v(aq0) val=half rise=1 td=29.5n
meas tran cq_dq0_2 trig v(clkf) val=half rise=1 td=19.5n targ v(dq0) val=half fall=1 td=19.5n
meas tran cq_dq0_3 trig v(clkf) val=half rise=1 td=29.5n targ v(dq0) val=half rise=1 td=29.5n
meas tran cq_dq1_2 trig v(clkf) val=half rise=1 td=19.5n targ v(dq1) val=half rise=1 td=19.5n
meas tran cq_dq1_3 trig v(clkf) val=half rise=1 td=29.5n targ v(dq1) val=half fall=1 td=29.5n
let clk_to_q = (cq_aq0_2 gt cq_aq0_3) ? cq_aq0_2 : cq_aq0_3
let clk_to_q = (clk_to_q gt cq_dq0_2) ? clk_to_q : cq_dq0_2
let clk_to_q = (clk_to_q gt cq_dq0_3) ? clk_to_q : cq_dq0_3
let clk_to_q = (clk_to_q gt cq_dq1_2) ? clk_to_q : cq_dq1_2
let clk_to_q = (clk_to_q gt cq_dq1_3) ? clk_to_q : cq_dq1_3
let clk_to_q = 1e9 * clk_to_q
print clk_to_q

* run time and memory for the log
rusage time space
.endc
