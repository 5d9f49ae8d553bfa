AGORAM sense amplifier input offset by bisection

vsup vdd 0 {vdd}
vperi vddp 0 {vdd}

* bitlines held near the precharge level through a source resistance
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src bl 5k
rblb blb_src blb 5k

* bitline load, estimate
cbl bl 0 35f
cblb blb 0 35f

* sense enable through a kit buffer
vsae_in sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
xsae_buf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

xsa bl blb sae dout vddp vdd 0 agoram_sense_amp

* output isolation gate, as a load
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

* The SR latch's held value loads the two latch nodes a little differently, so the offset is
* found twice, once from each held value, and the worse one is kept. The initial condition sets
* the held value at the start of every decision.
.param held=0
.ic v(dout)={held * vdd} v(xsa.dout_b)={(1 - held) * vdd}

* latch nodes that the search reads
vprobe_dout_b sa_dout_b xsa.dout_b 0
vprobe_out_bl sa_out_bl xsa.out_bl 0
vprobe_out_blb sa_out_blb xsa.out_blb 0

.include benches/sa_offset_search.inc

.end
