AGORAM input flip-flop hold: every input changes {launch} ns after each CLK edge
.param launch=0.5

vmacro vdd 0 {vdd}
vhub vhub 0 {vdd}

* hub clock, edges at 20, 40, 60 and 80 ns
vclk_src clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xclk_buf clk_src 0 0 vhub vhub clk sky130_fd_sc_hd__buf_4

* Each input holds 1, 0, 1, 0 at the four edges and moves to the next value {launch} ns after
* each edge. Half the inputs take the inverse, so both directions meet every edge.
vtrue_src true_src 0 pwl(0 {vdd} {20n + launch * 1n} {vdd} {20.1n + launch * 1n} 0 {40n + launch * 1n} 0 {40.1n + launch * 1n} {vdd} {60n + launch * 1n} {vdd} {60.1n + launch * 1n} 0 {80n + launch * 1n} 0 {80.1n + launch * 1n} {vdd})
vinverse_src inverse_src 0 pwl(0 0 {20n + launch * 1n} 0 {20.1n + launch * 1n} {vdd} {40n + launch * 1n} {vdd} {40.1n + launch * 1n} 0 {60n + launch * 1n} 0 {60.1n + launch * 1n} {vdd} {80n + launch * 1n} {vdd} {80.1n + launch * 1n} 0)
xa0_buf true_src 0 0 vhub vhub a0 sky130_fd_sc_hd__buf_2
xa1_buf inverse_src 0 0 vhub vhub a1 sky130_fd_sc_hd__buf_2
xa2_buf true_src 0 0 vhub vhub a2 sky130_fd_sc_hd__buf_2
xa3_buf inverse_src 0 0 vhub vhub a3 sky130_fd_sc_hd__buf_2
xd0_buf true_src 0 0 vhub vhub d0 sky130_fd_sc_hd__buf_2
xd1_buf inverse_src 0 0 vhub vhub d1 sky130_fd_sc_hd__buf_2
xd2_buf true_src 0 0 vhub vhub d2 sky130_fd_sc_hd__buf_2
xd3_buf inverse_src 0 0 vhub vhub d3 sky130_fd_sc_hd__buf_2
xd4_buf true_src 0 0 vhub vhub d4 sky130_fd_sc_hd__buf_2
xd5_buf inverse_src 0 0 vhub vhub d5 sky130_fd_sc_hd__buf_2
xd6_buf true_src 0 0 vhub vhub d6 sky130_fd_sc_hd__buf_2
xd7_buf inverse_src 0 0 vhub vhub d7 sky130_fd_sc_hd__buf_2
xd8_buf true_src 0 0 vhub vhub d8 sky130_fd_sc_hd__buf_2
xd9_buf inverse_src 0 0 vhub vhub d9 sky130_fd_sc_hd__buf_2
xd10_buf true_src 0 0 vhub vhub d10 sky130_fd_sc_hd__buf_2
xd11_buf inverse_src 0 0 vhub vhub d11 sky130_fd_sc_hd__buf_2
xd12_buf true_src 0 0 vhub vhub d12 sky130_fd_sc_hd__buf_2
xd13_buf inverse_src 0 0 vhub vhub d13 sky130_fd_sc_hd__buf_2
xd14_buf true_src 0 0 vhub vhub d14 sky130_fd_sc_hd__buf_2
xd15_buf inverse_src 0 0 vhub vhub d15 sky130_fd_sc_hd__buf_2
xce_buf true_src 0 0 vhub vhub ce sky130_fd_sc_hd__buf_2
xwe_buf inverse_src 0 0 vhub vhub we sky130_fd_sc_hd__buf_2
vsleep_src sleep_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xsleep_buf sleep_src 0 0 vhub vhub sleep sky130_fd_sc_hd__buf_2
xpd_buf 0 0 0 vhub vhub pd sky130_fd_sc_hd__buf_2

* clock path and flip-flops of the macro, with the decoder and control on their outputs
xpower pd sleep slp vddp vssa vdd 0 agoram_power
xcontrol clk ceq weq slp dwl clkf pre_b wlp wp sae vddp vdd 0 agoram_control
xio clkf a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ce we aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 ceq weq slp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddp vdd 0 agoram_io
xdecoder aq0 aq1 aq2 aq3 wlp slp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddp vdd 0 agoram_row_decoder

* write-driver inputs (a 0.84/0.42 inverter and a 1.5 um leg) and wire on each data bit, and the
* control lines' wire as in read_access
cdq0 dq0 0 6f
cdq1 dq1 0 6f
cdq2 dq2 0 6f
cdq3 dq3 0 6f
cdq4 dq4 0 6f
cdq5 dq5 0 6f
cdq6 dq6 0 6f
cdq7 dq7 0 6f
cdq8 dq8 0 6f
cdq9 dq9 0 6f
cdq10 dq10 0 6f
cdq11 dq11 0 6f
cdq12 dq12 0 6f
cdq13 dq13 0 6f
cdq14 dq14 0 6f
cdq15 dq15 0 6f
cwire_pre_b pre_b 0 8f
cwire_wp wp 0 8f
cwire_sae sae 0 8f
* wire estimates of the nets that no drawn block carries
.include benches/wire_estimates.inc
xwire_slp slp 0 agoram_sleep_wire

.save v(vdd) v(clk) v(xio.ck) v(xio.ckb) v(xio.xff_a0.dn) v(xio.xff_d1.dn) v(aq0) v(aq1) v(aq2) v(aq3) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15) v(ceq) v(weq)
.control
tran 20p 90n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail

* wrong captures, each output 5 ns after the edges at 20 to 80 ns
let hold_errors = 0
meas tran c0_aq0 find v(aq0) at=25n
let hold_errors = hold_errors + (c0_aq0 lt half)
meas tran c0_aq1 find v(aq1) at=25n
let hold_errors = hold_errors + (c0_aq1 gt half)
meas tran c0_aq2 find v(aq2) at=25n
let hold_errors = hold_errors + (c0_aq2 lt half)
meas tran c0_aq3 find v(aq3) at=25n
let hold_errors = hold_errors + (c0_aq3 gt half)
meas tran c0_dq0 find v(dq0) at=25n
let hold_errors = hold_errors + (c0_dq0 lt half)
meas tran c0_dq1 find v(dq1) at=25n
let hold_errors = hold_errors + (c0_dq1 gt half)
meas tran c0_dq2 find v(dq2) at=25n
let hold_errors = hold_errors + (c0_dq2 lt half)
meas tran c0_dq3 find v(dq3) at=25n
let hold_errors = hold_errors + (c0_dq3 gt half)
meas tran c0_dq4 find v(dq4) at=25n
let hold_errors = hold_errors + (c0_dq4 lt half)
meas tran c0_dq5 find v(dq5) at=25n
let hold_errors = hold_errors + (c0_dq5 gt half)
meas tran c0_dq6 find v(dq6) at=25n
let hold_errors = hold_errors + (c0_dq6 lt half)
meas tran c0_dq7 find v(dq7) at=25n
let hold_errors = hold_errors + (c0_dq7 gt half)
meas tran c0_dq8 find v(dq8) at=25n
let hold_errors = hold_errors + (c0_dq8 lt half)
meas tran c0_dq9 find v(dq9) at=25n
let hold_errors = hold_errors + (c0_dq9 gt half)
meas tran c0_dq10 find v(dq10) at=25n
let hold_errors = hold_errors + (c0_dq10 lt half)
meas tran c0_dq11 find v(dq11) at=25n
let hold_errors = hold_errors + (c0_dq11 gt half)
meas tran c0_dq12 find v(dq12) at=25n
let hold_errors = hold_errors + (c0_dq12 lt half)
meas tran c0_dq13 find v(dq13) at=25n
let hold_errors = hold_errors + (c0_dq13 gt half)
meas tran c0_dq14 find v(dq14) at=25n
let hold_errors = hold_errors + (c0_dq14 lt half)
meas tran c0_dq15 find v(dq15) at=25n
let hold_errors = hold_errors + (c0_dq15 gt half)
meas tran c0_ceq find v(ceq) at=25n
let hold_errors = hold_errors + (c0_ceq lt half)
meas tran c0_weq find v(weq) at=25n
let hold_errors = hold_errors + (c0_weq gt half)
meas tran c1_aq0 find v(aq0) at=45n
let hold_errors = hold_errors + (c1_aq0 gt half)
meas tran c1_aq1 find v(aq1) at=45n
let hold_errors = hold_errors + (c1_aq1 lt half)
meas tran c1_aq2 find v(aq2) at=45n
let hold_errors = hold_errors + (c1_aq2 gt half)
meas tran c1_aq3 find v(aq3) at=45n
let hold_errors = hold_errors + (c1_aq3 lt half)
meas tran c1_dq0 find v(dq0) at=45n
let hold_errors = hold_errors + (c1_dq0 gt half)
meas tran c1_dq1 find v(dq1) at=45n
let hold_errors = hold_errors + (c1_dq1 lt half)
meas tran c1_dq2 find v(dq2) at=45n
let hold_errors = hold_errors + (c1_dq2 gt half)
meas tran c1_dq3 find v(dq3) at=45n
let hold_errors = hold_errors + (c1_dq3 lt half)
meas tran c1_dq4 find v(dq4) at=45n
let hold_errors = hold_errors + (c1_dq4 gt half)
meas tran c1_dq5 find v(dq5) at=45n
let hold_errors = hold_errors + (c1_dq5 lt half)
meas tran c1_dq6 find v(dq6) at=45n
let hold_errors = hold_errors + (c1_dq6 gt half)
meas tran c1_dq7 find v(dq7) at=45n
let hold_errors = hold_errors + (c1_dq7 lt half)
meas tran c1_dq8 find v(dq8) at=45n
let hold_errors = hold_errors + (c1_dq8 gt half)
meas tran c1_dq9 find v(dq9) at=45n
let hold_errors = hold_errors + (c1_dq9 lt half)
meas tran c1_dq10 find v(dq10) at=45n
let hold_errors = hold_errors + (c1_dq10 gt half)
meas tran c1_dq11 find v(dq11) at=45n
let hold_errors = hold_errors + (c1_dq11 lt half)
meas tran c1_dq12 find v(dq12) at=45n
let hold_errors = hold_errors + (c1_dq12 gt half)
meas tran c1_dq13 find v(dq13) at=45n
let hold_errors = hold_errors + (c1_dq13 lt half)
meas tran c1_dq14 find v(dq14) at=45n
let hold_errors = hold_errors + (c1_dq14 gt half)
meas tran c1_dq15 find v(dq15) at=45n
let hold_errors = hold_errors + (c1_dq15 lt half)
meas tran c1_ceq find v(ceq) at=45n
let hold_errors = hold_errors + (c1_ceq gt half)
meas tran c1_weq find v(weq) at=45n
let hold_errors = hold_errors + (c1_weq lt half)
meas tran c2_aq0 find v(aq0) at=65n
let hold_errors = hold_errors + (c2_aq0 lt half)
meas tran c2_aq1 find v(aq1) at=65n
let hold_errors = hold_errors + (c2_aq1 gt half)
meas tran c2_aq2 find v(aq2) at=65n
let hold_errors = hold_errors + (c2_aq2 lt half)
meas tran c2_aq3 find v(aq3) at=65n
let hold_errors = hold_errors + (c2_aq3 gt half)
meas tran c2_dq0 find v(dq0) at=65n
let hold_errors = hold_errors + (c2_dq0 lt half)
meas tran c2_dq1 find v(dq1) at=65n
let hold_errors = hold_errors + (c2_dq1 gt half)
meas tran c2_dq2 find v(dq2) at=65n
let hold_errors = hold_errors + (c2_dq2 lt half)
meas tran c2_dq3 find v(dq3) at=65n
let hold_errors = hold_errors + (c2_dq3 gt half)
meas tran c2_dq4 find v(dq4) at=65n
let hold_errors = hold_errors + (c2_dq4 lt half)
meas tran c2_dq5 find v(dq5) at=65n
let hold_errors = hold_errors + (c2_dq5 gt half)
meas tran c2_dq6 find v(dq6) at=65n
let hold_errors = hold_errors + (c2_dq6 lt half)
meas tran c2_dq7 find v(dq7) at=65n
let hold_errors = hold_errors + (c2_dq7 gt half)
meas tran c2_dq8 find v(dq8) at=65n
let hold_errors = hold_errors + (c2_dq8 lt half)
meas tran c2_dq9 find v(dq9) at=65n
let hold_errors = hold_errors + (c2_dq9 gt half)
meas tran c2_dq10 find v(dq10) at=65n
let hold_errors = hold_errors + (c2_dq10 lt half)
meas tran c2_dq11 find v(dq11) at=65n
let hold_errors = hold_errors + (c2_dq11 gt half)
meas tran c2_dq12 find v(dq12) at=65n
let hold_errors = hold_errors + (c2_dq12 lt half)
meas tran c2_dq13 find v(dq13) at=65n
let hold_errors = hold_errors + (c2_dq13 gt half)
meas tran c2_dq14 find v(dq14) at=65n
let hold_errors = hold_errors + (c2_dq14 lt half)
meas tran c2_dq15 find v(dq15) at=65n
let hold_errors = hold_errors + (c2_dq15 gt half)
meas tran c2_ceq find v(ceq) at=65n
let hold_errors = hold_errors + (c2_ceq lt half)
meas tran c2_weq find v(weq) at=65n
let hold_errors = hold_errors + (c2_weq gt half)
meas tran c3_aq0 find v(aq0) at=85n
let hold_errors = hold_errors + (c3_aq0 gt half)
meas tran c3_aq1 find v(aq1) at=85n
let hold_errors = hold_errors + (c3_aq1 lt half)
meas tran c3_aq2 find v(aq2) at=85n
let hold_errors = hold_errors + (c3_aq2 gt half)
meas tran c3_aq3 find v(aq3) at=85n
let hold_errors = hold_errors + (c3_aq3 lt half)
meas tran c3_dq0 find v(dq0) at=85n
let hold_errors = hold_errors + (c3_dq0 gt half)
meas tran c3_dq1 find v(dq1) at=85n
let hold_errors = hold_errors + (c3_dq1 lt half)
meas tran c3_dq2 find v(dq2) at=85n
let hold_errors = hold_errors + (c3_dq2 gt half)
meas tran c3_dq3 find v(dq3) at=85n
let hold_errors = hold_errors + (c3_dq3 lt half)
meas tran c3_dq4 find v(dq4) at=85n
let hold_errors = hold_errors + (c3_dq4 gt half)
meas tran c3_dq5 find v(dq5) at=85n
let hold_errors = hold_errors + (c3_dq5 lt half)
meas tran c3_dq6 find v(dq6) at=85n
let hold_errors = hold_errors + (c3_dq6 gt half)
meas tran c3_dq7 find v(dq7) at=85n
let hold_errors = hold_errors + (c3_dq7 lt half)
meas tran c3_dq8 find v(dq8) at=85n
let hold_errors = hold_errors + (c3_dq8 gt half)
meas tran c3_dq9 find v(dq9) at=85n
let hold_errors = hold_errors + (c3_dq9 lt half)
meas tran c3_dq10 find v(dq10) at=85n
let hold_errors = hold_errors + (c3_dq10 gt half)
meas tran c3_dq11 find v(dq11) at=85n
let hold_errors = hold_errors + (c3_dq11 lt half)
meas tran c3_dq12 find v(dq12) at=85n
let hold_errors = hold_errors + (c3_dq12 gt half)
meas tran c3_dq13 find v(dq13) at=85n
let hold_errors = hold_errors + (c3_dq13 lt half)
meas tran c3_dq14 find v(dq14) at=85n
let hold_errors = hold_errors + (c3_dq14 gt half)
meas tran c3_dq15 find v(dq15) at=85n
let hold_errors = hold_errors + (c3_dq15 lt half)
meas tran c3_ceq find v(ceq) at=85n
let hold_errors = hold_errors + (c3_ceq gt half)
meas tran c3_weq find v(weq) at=85n
let hold_errors = hold_errors + (c3_weq lt half)
print hold_errors

* master closing against data arrival at the edge of 40 ns, where a0 rises and d1 falls at the pin
meas tran clk_edge when v(clk)=half rise=1 td=39n
meas tran ck_rise when v(xio.ck)=half rise=1 td=39n
meas tran ckb_fall when v(xio.ckb)=half fall=1 td=39n
meas tran dn_a0 when v(xio.xff_a0.dn)=half fall=1 td=39n
meas tran dn_d1 when v(xio.xff_d1.dn)=half rise=1 td=39n
let close = (ck_rise gt ckb_fall) ? ck_rise : ckb_fall
let arrival = (dn_a0 lt dn_d1) ? dn_a0 : dn_d1
let master_close = 1e9 * (close - clk_edge)
let data_arrival = 1e9 * (arrival - clk_edge)
let hold_margin = data_arrival - master_close
print master_close data_arrival hold_margin

* run time and size for the log
rusage time space
.endc

.end
