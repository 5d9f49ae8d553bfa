AGORAM bitcell write trip point on the bitline

vsup vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vgnd vssa 0 0

xcell bl blb wl vdd vssa 0 agoram_bitcell

* start from q high, which sits on bl
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(vdd) v(bl) v(xcell.q) v(xcell.qb)
op
let top = v(vdd)
let half = top / 2
set top = $&top
set half = $&half
dc vbl $top 0 -1m
meas dc trip find v(bl) when v(xcell.q)=$half fall=1
let trip_mv = trip * 1000
echo "write_trip = $&trip_mv"
.endc

.end
