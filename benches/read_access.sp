AGORAM read access: one column with decoder, control and io, and the other fifteen columns' read load
.include benches/column_loads.inc

* supplies: the macro's own, and the hub drivers'
vmacro vdd 0 {vdd}
vhub vhub 0 {vdd}

* hub clock and signals through kit buffers, inputs launched 0.5 ns after each edge
* edges at 40, 60, ... ns: write 1 to word 15, write 0 to word 0, read 15, read 0, read 15
vclk_src clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xclk_buf clk_src 0 0 vhub vhub clk sky130_fd_sc_hd__buf_4
vce_src ce_src 0 pwl(0 0 20.5n 0 20.6n {vdd})
xce_buf ce_src 0 0 vhub vhub ce sky130_fd_sc_hd__buf_2
vwe_src we_src 0 pwl(0 0 20.5n 0 20.6n {vdd} 60.5n {vdd} 60.6n 0)
xwe_buf we_src 0 0 vhub vhub we sky130_fd_sc_hd__buf_2
vaddr_src addr_src 0 pwl(0 0 20.5n 0 20.6n {vdd} 40.5n {vdd} 40.6n 0 60.5n 0 60.6n {vdd} 80.5n {vdd} 80.6n 0 100.5n 0 100.6n {vdd})
xaddr_buf addr_src 0 0 vhub vhub addr sky130_fd_sc_hd__buf_4
vd_src d_src 0 pwl(0 0 20.5n 0 20.6n {vdd} 40.5n {vdd} 40.6n 0)
xd_buf d_src 0 0 vhub vhub d0 sky130_fd_sc_hd__buf_2
vsleep_src sleep_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xsleep_buf sleep_src 0 0 vhub vhub sleep sky130_fd_sc_hd__buf_2
xpd_buf 0 0 0 vhub vhub pd sky130_fd_sc_hd__buf_2

* the read path of the macro, bit 0
xpower pd sleep slp vddp vssa vdd 0 agoram_power
xcontrol clk ceq weq slp dwl clkf pre_b wlp wp sae vddp vdd 0 agoram_control
xio clkf addr addr addr addr d0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ce we aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 ceq weq slp
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddp vdd 0 agoram_io
xdecoder aq0 aq1 aq2 aq3 wlp slp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddp vdd 0 agoram_row_decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wp sae dq0 dout0 vddp vdd vssa 0 agoram_column

* the other fifteen columns
xload1 wl0 wl15 pre_b wp sae dq1 dout1 vddp vdd vssa 0 column_read_load
xload2 wl0 wl15 pre_b wp sae dq2 dout2 vddp vdd vssa 0 column_read_load
xload3 wl0 wl15 pre_b wp sae dq3 dout3 vddp vdd vssa 0 column_read_load
xload4 wl0 wl15 pre_b wp sae dq4 dout4 vddp vdd vssa 0 column_read_load
xload5 wl0 wl15 pre_b wp sae dq5 dout5 vddp vdd vssa 0 column_read_load
xload6 wl0 wl15 pre_b wp sae dq6 dout6 vddp vdd vssa 0 column_read_load
xload7 wl0 wl15 pre_b wp sae dq7 dout7 vddp vdd vssa 0 column_read_load
xload8 wl0 wl15 pre_b wp sae dq8 dout8 vddp vdd vssa 0 column_read_load
xload9 wl0 wl15 pre_b wp sae dq9 dout9 vddp vdd vssa 0 column_read_load
xload10 wl0 wl15 pre_b wp sae dq10 dout10 vddp vdd vssa 0 column_read_load
xload11 wl0 wl15 pre_b wp sae dq11 dout11 vddp vdd vssa 0 column_read_load
xload12 wl0 wl15 pre_b wp sae dq12 dout12 vddp vdd vssa 0 column_read_load
xload13 wl0 wl15 pre_b wp sae dq13 dout13 vddp vdd vssa 0 column_read_load
xload14 wl0 wl15 pre_b wp sae dq14 dout14 vddp vdd vssa 0 column_read_load
xload15 wl0 wl15 pre_b wp sae dq15 dout15 vddp vdd vssa 0 column_read_load
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wp sae 0 column_loads

* wire estimates of the nets that no drawn block carries
.include benches/wire_estimates.inc
xwire_slp slp 0 agoram_sleep_wire

* output pin loads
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

* Each cell starts opposite to the value written into it, so both writes must flip a cell.
.ic v(xcol.xc15_q)=0 v(xcol.xc15_qb)={vdd} v(xcol.xc0_q)={vdd} v(xcol.xc0_qb)=0
* The other columns write 0 into both words, so their cells start at 1.
.ic v(xload1.xc0.q)={vdd} v(xload1.xc0.qb)=0 v(xload1.xc15.q)={vdd} v(xload1.xc15.qb)=0 v(xload2.xc0.q)={vdd} v(xload2.xc0.qb)=0 v(xload2.xc15.q)={vdd} v(xload2.xc15.qb)=0 v(xload3.xc0.q)={vdd} v(xload3.xc0.qb)=0 v(xload3.xc15.q)={vdd} v(xload3.xc15.qb)=0 v(xload4.xc0.q)={vdd} v(xload4.xc0.qb)=0 v(xload4.xc15.q)={vdd} v(xload4.xc15.qb)=0 v(xload5.xc0.q)={vdd} v(xload5.xc0.qb)=0 v(xload5.xc15.q)={vdd} v(xload5.xc15.qb)=0 v(xload6.xc0.q)={vdd} v(xload6.xc0.qb)=0 v(xload6.xc15.q)={vdd} v(xload6.xc15.qb)=0 v(xload7.xc0.q)={vdd} v(xload7.xc0.qb)=0 v(xload7.xc15.q)={vdd} v(xload7.xc15.qb)=0 v(xload8.xc0.q)={vdd} v(xload8.xc0.qb)=0 v(xload8.xc15.q)={vdd} v(xload8.xc15.qb)=0
.ic v(xload9.xc0.q)={vdd} v(xload9.xc0.qb)=0 v(xload9.xc15.q)={vdd} v(xload9.xc15.qb)=0 v(xload10.xc0.q)={vdd} v(xload10.xc0.qb)=0 v(xload10.xc15.q)={vdd} v(xload10.xc15.qb)=0 v(xload11.xc0.q)={vdd} v(xload11.xc0.qb)=0 v(xload11.xc15.q)={vdd} v(xload11.xc15.qb)=0 v(xload12.xc0.q)={vdd} v(xload12.xc0.qb)=0 v(xload12.xc15.q)={vdd} v(xload12.xc15.qb)=0 v(xload13.xc0.q)={vdd} v(xload13.xc0.qb)=0 v(xload13.xc15.q)={vdd} v(xload13.xc15.qb)=0 v(xload14.xc0.q)={vdd} v(xload14.xc0.qb)=0 v(xload14.xc15.q)={vdd} v(xload14.xc15.qb)=0 v(xload15.xc0.q)={vdd} v(xload15.xc0.qb)=0 v(xload15.xc15.q)={vdd} v(xload15.xc15.qb)=0

.save v(vssa) v(vdd) v(clk) v(q0) v(sae) v(xcol.bl) v(xcol.blb) v(xcol.xc15_q) v(xcol.xc15_qb) v(xcol.xc0_q) v(xcol.xc0_qb)
.control
* Hold the 20 ps step only from 1 ns before each measured read to 6 ns after it (past the 5 ns
* access limit), and let it grow to tstop/50 elsewhere. ngspice has no time-varying tmax, but it
* reads nostepsizelimit again at every resume, so each stop switches the limit.
* At the cold corners the first stop prints "Too many iterations without convergence". That
* message is left over from gmin stepping at the operating point, and the run goes on normally.
set nostepsizelimit
stop when time = 99n
stop when time = 106n
stop when time = 119n
stop when time = 126n
tran 20p 135n
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail

* access: CLK edge to Q, the read of 0 at 100 ns and of 1 at 120 ns
meas tran access_fall trig v(clk) val=half rise=1 td=99n targ v(q0) val=half fall=1 td=99n
meas tran access_rise trig v(clk) val=half rise=1 td=119n targ v(q0) val=half rise=1 td=119n
let access_time = 1e9 * ((access_fall gt access_rise) ? access_fall : access_rise)
print access_fall access_rise access_time

* bitline split when SAE rises, in each read
meas tran sae_read0 when v(sae)=half rise=1 td=99n
meas tran sae_read1 when v(sae)=half rise=1 td=119n
meas tran bl_read0 find v(xcol.bl) at=sae_read0
meas tran blb_read0 find v(xcol.blb) at=sae_read0
meas tran bl_read1 find v(xcol.bl) at=sae_read1
meas tran blb_read1 find v(xcol.blb) at=sae_read1
let split0 = blb_read0 - bl_read0
let split1 = bl_read1 - blb_read1
let bitline_split = 1000 * ((split0 lt split1) ? split0 : split1)
print split0 split1 bitline_split

* rise of the low storage node in each read
meas tran q0_before find v(xcol.xc0_q) at=99n
meas tran q0_peak max v(xcol.xc0_q) from=100n to=110n
meas tran qb15_before find v(xcol.xc15_qb) at=119n
meas tran qb15_peak max v(xcol.xc15_qb) from=120n to=130n
let rise0 = q0_peak - q0_before
let rise1 = qb15_peak - qb15_before
let node_rise = 1000 * ((rise0 gt rise1) ? rise0 : rise1)
print rise0 rise1 node_rise

* array ground under the read of a whole word
meas tran vssa_read0 max v(vssa) from=100n to=110n
meas tran vssa_read1 max v(vssa) from=120n to=130n
let vssa_rise = 1000 * ((vssa_read0 gt vssa_read1) ? vssa_read0 : vssa_read1)
print vssa_rise

* run time and size for the log
rusage time space
.endc

.end
