* AGORAM input flip-flops and output isolation
.subckt agoram_io clkf a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ce we aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 ceq weq sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddp vdd vss

* local clock for the 22 flops, each phase about 37 um of flop gates
* The stage is tapered from the 4.5 um clkf driver (9 um, then 12 um) so that the masters close
* sooner after CLK. With 3/1.5 and 4/2 here they closed 0.316 ns after CLK at ss_cold, leaving
* 0.206 ns of hold margin against an input launched 0.5 ns after the edge.
xmckbp ckb clkf vddp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmckbn ckb clkf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmckp ck ckb vddp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input flops
xff_a0 a0 ck ckb aq0 vddp vdd vss agoram_io_flop
xff_a1 a1 ck ckb aq1 vddp vdd vss agoram_io_flop
xff_a2 a2 ck ckb aq2 vddp vdd vss agoram_io_flop
xff_a3 a3 ck ckb aq3 vddp vdd vss agoram_io_flop
xff_d0 d0 ck ckb dq0 vddp vdd vss agoram_io_flop
xff_d1 d1 ck ckb dq1 vddp vdd vss agoram_io_flop
xff_d2 d2 ck ckb dq2 vddp vdd vss agoram_io_flop
xff_d3 d3 ck ckb dq3 vddp vdd vss agoram_io_flop
xff_d4 d4 ck ckb dq4 vddp vdd vss agoram_io_flop
xff_d5 d5 ck ckb dq5 vddp vdd vss agoram_io_flop
xff_d6 d6 ck ckb dq6 vddp vdd vss agoram_io_flop
xff_d7 d7 ck ckb dq7 vddp vdd vss agoram_io_flop
xff_d8 d8 ck ckb dq8 vddp vdd vss agoram_io_flop
xff_d9 d9 ck ckb dq9 vddp vdd vss agoram_io_flop
xff_d10 d10 ck ckb dq10 vddp vdd vss agoram_io_flop
xff_d11 d11 ck ckb dq11 vddp vdd vss agoram_io_flop
xff_d12 d12 ck ckb dq12 vddp vdd vss agoram_io_flop
xff_d13 d13 ck ckb dq13 vddp vdd vss agoram_io_flop
xff_d14 d14 ck ckb dq14 vddp vdd vss agoram_io_flop
xff_d15 d15 ck ckb dq15 vddp vdd vss agoram_io_flop
xff_ce ce ck ckb ceq vddp vdd vss agoram_io_flop
xff_we we ck ckb weq vddp vdd vss agoram_io_flop

* output isolation
xiso0 dout0 sleep q0 vddp vdd vss agoram_io_isolation
xiso1 dout1 sleep q1 vddp vdd vss agoram_io_isolation
xiso2 dout2 sleep q2 vddp vdd vss agoram_io_isolation
xiso3 dout3 sleep q3 vddp vdd vss agoram_io_isolation
xiso4 dout4 sleep q4 vddp vdd vss agoram_io_isolation
xiso5 dout5 sleep q5 vddp vdd vss agoram_io_isolation
xiso6 dout6 sleep q6 vddp vdd vss agoram_io_isolation
xiso7 dout7 sleep q7 vddp vdd vss agoram_io_isolation
xiso8 dout8 sleep q8 vddp vdd vss agoram_io_isolation
xiso9 dout9 sleep q9 vddp vdd vss agoram_io_isolation
xiso10 dout10 sleep q10 vddp vdd vss agoram_io_isolation
xiso11 dout11 sleep q11 vddp vdd vss agoram_io_isolation
xiso12 dout12 sleep q12 vddp vdd vss agoram_io_isolation
xiso13 dout13 sleep q13 vddp vdd vss agoram_io_isolation
xiso14 dout14 sleep q14 vddp vdd vss agoram_io_isolation
xiso15 dout15 sleep q15 vddp vdd vss agoram_io_isolation

.ends agoram_io

* rising-edge master-slave flop, transparent master while ck is low
.subckt agoram_io_flop d ck ckb q vddp vdd vss

* input inverter ahead of any pass gate, so a high input cannot feed vddp while it is off
* minimum size, one gate load at the pin
xminp dn d vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminn dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, minimum pass gates and clocked feedback
xmmtn dn ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmtp dn ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmip mb m vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmfp mf mb vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmfn mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmkn mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmkp mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, minimum
xmstn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsip sb s vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsin sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsfp sf sb vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsfn sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmskn sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmskp sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, for up to 5.5 um of decoder or control gates and the wire
xmqp q sb vddp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmqn q sb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.ends agoram_io_flop

* q = dout and not sleep, the NOR on vdd holds the pin at 0 in sleep
.subckt agoram_io_isolation dout sleep q vddp vdd vss

* dout inverter on vddp, minimum
* The inverter runs on vddp because dout falls with vddp at power-down. On vdd it drew up to
* 12 uA per bit from vdd while dout passed mid-rail. The NOR below has its stack cut by sleep,
* so a floating doutb draws nothing.
xminp doutb dout vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminn doutb dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR, series PMOS at 2 um for the 10 fF pin load
* The PMOS on sleep is hvt because sleep holds it off with the whole of vdd across the stack and Q
* clamped low. In standard threshold the sixteen gates drew 0.5 uA at ff_hot, most of the
* power-down current, and in hvt they draw about 0.2 nA (DC at the settled sleep levels).
xmnp1 qx sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp2 q doutb qx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnn1 q sleep vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnn2 q doutb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends agoram_io_isolation
