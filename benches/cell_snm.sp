AGORAM bitcell read static noise margin

vsup vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vgnd vssa 0 0

xcell bl blb wl vdd vssa 0 agoram_bitcell

* Each half of the butterfly is traced by forcing one storage node of the same instance, so both
* curves carry the same mismatch draw. The forcing resistor is switched between 1 mohm and open.
vforce force 0 0
rforce_q force xcell.q 1e-3
rforce_qb force xcell.qb 1e12

.control
save v(vdd) v(force) v(xcell.q) v(xcell.qb)
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = $&top
dc vforce 0 $top 5m
wrdata curve_q.data v(xcell.qb)
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce 0 $top 5m
wrdata curve_qb.data v(xcell.q)
.endc

.end
