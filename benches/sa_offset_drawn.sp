AGORAM drawn sense amplifier input offset by bisection, in the extracted column

vsup vdd 0 {vdd}
vperi vddp 0 {vdd}

* bitlines held near the precharge level through a source resistance
* The extraction carries the bitlines' wire and the sixteen cells' junctions, so no load is added.
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src xcol.bl 5k
rblb blb_src xcol.blb 5k

* sense enable through a kit buffer
vsae_in sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
xsae_buf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* the column with its wordlines, write driver and data low, and its precharge off
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sae 0 dout vddp vdd 0 0 agoram_column

* output isolation gate, as a load
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

* held value of the SR latch, as in the schematic bench
.param held=0
.ic v(dout)={held * vdd} v(xcol.xsense_dout_b)={(1 - held) * vdd}

* latch nodes that the search reads
vprobe_dout_b sa_dout_b xcol.xsense_dout_b 0
vprobe_out_bl sa_out_bl xcol.xsense_out_bl 0
vprobe_out_blb sa_out_blb xcol.xsense_out_blb 0

.include benches/sa_offset_search.inc

.end
