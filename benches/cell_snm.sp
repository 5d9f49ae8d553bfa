AGORAM bitcell read static noise margin

vsup vdd 0 {vdd}
vpd pd 0 0
vsleep sleep 0 0

* The wordline and the precharged bitlines sit on VDDP behind the macro's own headers, unloaded,
* which is the highest level the wordline holds during a read and so the worst for the margin.
xpower pd sleep slp vddp vssa vdd 0 agoram_power

xcell vddp vddp vddp vdd vssa 0 agoram_bitcell

* Each half of the butterfly is traced by forcing one storage node of the same instance, so both
* curves carry the same mismatch draw. The forcing resistor is switched between 1 mohm and open.
vforce force 0 0
rforce_q force xcell.q 1e-3
rforce_qb force xcell.qb 1e12

* In HSPICE mode (ngbehavior=hsa) ngspice solves every DC point from scratch, not from the point
* before. From that cold start the power block did not converge at -20 C at ff, sf and tt, and every
* point fell back to gmin stepping, at 7 s a sample against 0.5 s. The nodesets start the power block
* awake, as the sources hold it.
.nodeset v(vddp)={vdd} v(vssa)=0 v(slp)=0
.nodeset v(xpower.pdn)={vdd} v(xpower.pdg)=0 v(xpower.slpn)={vdd}

* Started from the nodesets, Newton stopped up to 0.9 mV short on VDDP at the default reltol of 1e-3.
* At 1e-5 the figures equal those reached through gmin stepping, for about a tenth more time.
.options reltol=1e-5

.control
save v(vdd) v(vddp) v(force) v(xcell.q) v(xcell.qb)
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
let wordline_mv = 1000 * v(vddp)
set top = $&top
echo "wordline_level = $&wordline_mv"
dc vforce 0 $top 5m
wrdata curve_q.data v(xcell.qb)
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce 0 $top 5m
wrdata curve_qb.data v(xcell.q)

* run time and size for the log
rusage time space
.endc

.end
