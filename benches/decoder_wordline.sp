AGORAM row decoder alone: wordline rise from wlp for words 10 and 5, with the array's load on every wordline

* supplies
vmacro vdd 0 {vdd}
vperiphery vddp 0 {vdd}

* inputs through kit buffers; the address settles 2 ns before each wlp edge and turns over every bit
* between the two reads (word 10, then word 5)
va0_src a0_src 0 pwl(0 0 7n 0 7.1n {vdd})
xa0_buf a0_src 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
va1_src a1_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 7n {vdd} 7.1n 0)
xa1_buf a1_src 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
va2_src a2_src 0 pwl(0 0 7n 0 7.1n {vdd})
xa2_buf a2_src 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
va3_src a3_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 7n {vdd} 7.1n 0)
xa3_buf a3_src 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
vsleep_src sleep_src 0 0
xsleep_buf sleep_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2
vwlp_src wlp_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0 9.5n 0 9.6n {vdd} 11.5n {vdd} 11.6n 0)
xwlp_buf wlp_src 0 0 vdd vdd wlp sky130_fd_sc_hd__buf_8

xdecoder a0 a1 a2 a3 wlp sleep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vddp vdd 0 agoram_row_decoder

* each wordline: the 32 access gates of sixteen columns on one kit device, and sixteen times the
* drawn column's extracted wordline wire (1.37 fF, the largest of its wordlines)
.subckt wordline_load wl vss
xgates vss wl vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.846 as=5.846 pd=40.9 ps=40.9
cwire wl vss 21.9f
.ends wordline_load
xload0 wl0 0 wordline_load
xload1 wl1 0 wordline_load
xload2 wl2 0 wordline_load
xload3 wl3 0 wordline_load
xload4 wl4 0 wordline_load
xload5 wl5 0 wordline_load
xload6 wl6 0 wordline_load
xload7 wl7 0 wordline_load
xload8 wl8 0 wordline_load
xload9 wl9 0 wordline_load
xload10 wl10 0 wordline_load
xload11 wl11 0 wordline_load
xload12 wl12 0 wordline_load
xload13 wl13 0 wordline_load
xload14 wl14 0 wordline_load
xload15 wl15 0 wordline_load

* dwl drives the control's dummy wordline buffer
xdwl_load dwl 0 0 vdd vdd dwl_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(wlp) v(dwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.control
tran 5p 14n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail
let high = 0.9 * rail

* wlp at 50% to the selected wordline at 90%
meas tran rise_word10 trig v(wlp) val=half rise=1 targ v(wl10) val=high rise=1
meas tran rise_word5 trig v(wlp) val=half rise=2 targ v(wl5) val=high rise=1
let wordline_rise = 1e9 * ((rise_word10 gt rise_word5) ? rise_word10 : rise_word5)
print wordline_rise

* dummy wordline, first read
meas tran dwl_delay trig v(wlp) val=half rise=1 targ v(dwl) val=high rise=1
let dwl_rise = 1e9 * dwl_delay
print dwl_rise

* largest excursion of a wordline that is not selected
let peak_unselected = 0
foreach word 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  meas tran peak max v(wl$word)
  let peak_unselected = (peak gt peak_unselected) ? peak : peak_unselected
end
meas tran peak max v(wl5) to=6.5n
let peak_unselected = (peak gt peak_unselected) ? peak : peak_unselected
meas tran peak max v(wl10) from=7n
let peak_unselected = (peak gt peak_unselected) ? peak : peak_unselected
let unselected_excursion = 1000 * peak_unselected
print unselected_excursion

* run time and memory for the log
rusage time space
.endc
