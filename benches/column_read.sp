AGORAM column alone: two writes, then reads of 1, 0 and 1 with sense enable at a fixed delay

* supplies; the array ground is tied to ground here, where the macro has its footer
vmacro vdd 0 {vdd}
vhub vhub 0 {vdd}

* control through kit buffers
* Sense enable is launched 0.1 ns after the wordline, through the same buffer size, so the split
* measures the cell current into the drawn bitlines and not the control chain.
vpre_src pre_src 0 pwl(0 0 5n 0 5.1n {vdd} 8.5n {vdd} 8.6n 0 15n 0 15.1n {vdd} 18.5n {vdd} 18.6n 0
+ 25n 0 25.1n {vdd} 28.5n {vdd} 28.6n 0 35n 0 35.1n {vdd} 38.5n {vdd} 38.6n 0 45n 0 45.1n {vdd} 48.5n {vdd} 48.6n 0)
xpre_buf pre_src 0 0 vhub vhub pre_b sky130_fd_sc_hd__buf_4
vwl15_src wl15_src 0 pwl(0 0 5.2n 0 5.3n {vdd} 7.2n {vdd} 7.3n 0 25.2n 0 25.3n {vdd} 25.8n {vdd} 25.9n 0
+ 45.2n 0 45.3n {vdd} 45.8n {vdd} 45.9n 0)
xwl15_buf wl15_src 0 0 vhub vhub wl15 sky130_fd_sc_hd__buf_4
vwl0_src wl0_src 0 pwl(0 0 15.2n 0 15.3n {vdd} 17.2n {vdd} 17.3n 0 35.2n 0 35.3n {vdd} 35.8n {vdd} 35.9n 0)
xwl0_buf wl0_src 0 0 vhub vhub wl0 sky130_fd_sc_hd__buf_4
vwp_src wp_src 0 pwl(0 0 5.2n 0 5.3n {vdd} 7n {vdd} 7.1n 0 15.2n 0 15.3n {vdd} 17n {vdd} 17.1n 0)
xwp_buf wp_src 0 0 vhub vhub wp sky130_fd_sc_hd__buf_2
vd_src d_src 0 pwl(0 0 4n 0 4.1n {vdd} 14n {vdd} 14.1n 0)
xd_buf d_src 0 0 vhub vhub d sky130_fd_sc_hd__buf_2
vsae_src sae_src 0 pwl(0 0 25.3n 0 25.4n {vdd} 28n {vdd} 28.1n 0 35.3n 0 35.4n {vdd} 38n {vdd} 38.1n 0
+ 45.3n 0 45.4n {vdd} 48n {vdd} 48.1n 0)
xsae_buf sae_src 0 0 vhub vhub sae sky130_fd_sc_hd__buf_4

* the column, its unused wordlines held low
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b wp sae d dout vdd vdd 0 0 agoram_column

* dout drives the output isolation gate in the macro
xdout_load dout 0 0 0 vdd vdd q sky130_fd_sc_hd__nor2_1

* Each cell starts opposite to the value written into it, so both writes must flip a cell.
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd} v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0

.save v(vdd) v(wl15) v(wl0) v(sae) v(dout) v(xcol.bl) v(xcol.blb)
.control
tran 10p 50n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail

* bitline split when SAE rises, in the reads of 0 and 1
meas tran sae_read1 when v(sae)=half rise=1 td=25n
meas tran sae_read0 when v(sae)=half rise=1 td=35n
meas tran sae_read1b when v(sae)=half rise=1 td=45n
meas tran wl_read0 when v(wl0)=half rise=1 td=35n
meas tran bl_read0 find v(xcol.bl) at=sae_read0
meas tran blb_read0 find v(xcol.blb) at=sae_read0
meas tran bl_read1 find v(xcol.bl) at=sae_read1b
meas tran blb_read1 find v(xcol.blb) at=sae_read1b
let split0 = blb_read0 - bl_read0
let split1 = bl_read1 - blb_read1
let column_split = 1000 * ((split0 lt split1) ? split0 : split1)
print split0 split1 column_split

* sense delay, SAE to dout, falling in the read of 0 and rising in the last read of 1
meas tran sense_fall trig v(sae) val=half rise=1 td=35n targ v(dout) val=half fall=1 td=35n
meas tran sense_rise trig v(sae) val=half rise=1 td=45n targ v(dout) val=half rise=1 td=45n
let sense_delay = 1e9 * ((sense_fall gt sense_rise) ? sense_fall : sense_rise)
print sense_fall sense_rise sense_delay

* run time and memory for the log
rusage time space
.endc
