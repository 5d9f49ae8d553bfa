AGORAM bitcell write trip point on the bitline

vsup vdd 0 {vdd}
vpd pd 0 0
vsleep sleep 0 0

* The wordline and the unselected bitline sit on VDDP behind the macro's own headers. The sink
* holds the wordline below the lowest level that the macro's wordline held while a cell flipped
* during a write (1.589 V at fs and 85 C, 31 mV under VDD), so the trip is not taken at a wordline
* the macro never gives.
xpower pd sleep slp vddp vssa vdd 0 agoram_power
iperiphery vddp 0 0.75m

xcell bl vddp vddp vdd vssa 0 agoram_bitcell

* The bitline falls at 1 mV/ns, slow enough to be a DC sweep. A DC sweep from the same start
* found its first point on the cell's metastable state at ff and -20 C, and reported a trip
* near the top of the sweep, so the held value is set by an initial condition instead.
vbl bl 0 pwl(0 {vdd} 10n {vdd} {10n + vdd * 1u} 0)
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(vdd) v(vddp) v(bl) v(xcell.q) v(xcell.qb)
tran 1n 2.1u 0 1n
meas tran rail find v(vdd) at=5n
let half = rail / 2
meas tran start_q find v(xcell.q) at=10n
meas tran trip_time when v(xcell.q)=half fall=1
meas tran trip find v(bl) at=trip_time
meas tran wordline find v(vddp) at=trip_time
let trip_mv = trip * 1000
let wordline_mv = wordline * 1000
let start_mv = start_q * 1000
echo "held_level = $&start_mv"
echo "wordline_level = $&wordline_mv"
echo "write_trip = $&trip_mv"

* run time and size for the log
rusage time space
.endc

.end
