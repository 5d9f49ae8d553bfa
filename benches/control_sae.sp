AGORAM control block alone: a read then a write, with the dummy wordline returned through a stand-in

vmacro vdd 0 {vdd}
vhub vhub 0 {vdd}

* hub clock, and ceq and weq launched 0.4 ns after each edge as the io flops would
* edges at 20 ns (read) and 40 ns (write)
vclk_src clk_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
xclk_buf clk_src 0 0 vhub vhub clk sky130_fd_sc_hd__buf_4
vce_src ce_src 0 pwl(0 0 20.4n 0 20.5n {vdd})
xce_buf ce_src 0 0 vhub vhub ce sky130_fd_sc_hd__buf_2
vwe_src we_src 0 pwl(0 0 40.4n 0 40.5n {vdd} 60.4n {vdd} 60.5n 0)
xwe_buf we_src 0 0 vhub vhub we sky130_fd_sc_hd__buf_2
vsleep_src sleep_src 0 0
xsleep_buf sleep_src 0 0 vhub vhub sleep sky130_fd_sc_hd__buf_2

* vddp straight from the supply, the headers being on
xcontrol clk ce we sleep dwl clkf pre_b wlp wp sae vdd vdd 0 agoram_control

* decoder's dummy wordline: a kit driver into the 32 access gates of the dummy row
xdummy_buf wlp 0 0 vdd vdd dwl sky130_fd_sc_hd__buf_4
xdwl_load 0 dwl 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9

* wlp also drives the sixteen wordline NAND3 (1 um PMOS and 1.5 um NMOS each)
xwlp_loadp vdd wlp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwlp_loadn 0 wlp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* clkf drives the io's clock inverter
xclkf_loadp vdd clkf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclkf_loadn 0 clkf 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sixteen columns: 48 precharge PMOS on pre_b, 32 write-leg NMOS on wp, and on sae 16 tails and
* 64 latch precharge PMOS
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 ad=11.69 as=11.69 pd=81.22 ps=81.22
xwp_load 0 wp 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsae_loadn 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xsae_loadp vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34

* wire, sixteen times the drawn column's extracted total on each line
cwire_pre_b pre_b 0 15.5f
cwire_wp wp 0 16.5f
cwire_sae sae 0 157f

.save v(vdd) v(clk) v(dwl) v(sae) v(wp) v(pre_b)
.control
tran 10p 60n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail

* read: SAE after the dummy wordline
meas tran sense_time trig v(dwl) val=half rise=1 td=15n targ v(sae) val=half rise=1 td=15n
let sae_delay = 1e9 * sense_time
print sae_delay

* write: pulse width on wp
meas tran write_width trig v(wp) val=half rise=1 td=35n targ v(wp) val=half fall=1 td=35n
let wp_width = 1e9 * write_width
print wp_width

* precharge release after the clock, in the write cycle where ceq is already high
meas tran release_time trig v(clk) val=half rise=1 td=35n targ v(pre_b) val=half rise=1 td=35n
let pre_b_release = 1e9 * release_time
print pre_b_release

rusage time space
.endc
