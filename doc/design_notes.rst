Design notes
============

Each entry is a failure met while bringing up the macro and drawing its blocks, with its cause and the fix.
The figures come from ``signoff sim signoff/agoram.toml read_access --corner tt`` unless another
run is named.

Bitline split of 1.7 V at sense enable
--------------------------------------

The first control block started SAE from the dummy wordline through four inverters, the
end-of-pulse gate, the done latch and a NAND3 with its driver, about nine stages. The bitline
falls at about 2 mV/ps at the typical corner, so SAE fired 0.6 ns after the wordline and the split
was 1.73 V. The wordline stayed up far longer than the read needed.

Fix: the far end of the dummy wordline drives SAE directly through one OAI gate
(``ck`` and not ``we`` and (``dwl`` or ``done``)) and the SAE driver, and the done latch now only
holds SAE until CLK falls. The four-inverter buffer on the dummy wordline stays, but only for the
write end delay.

Word 0 read with half the split of word 15
------------------------------------------

With SAE fired from the dummy wordline, word 0 read with a 348 mV split and word 15 with 703 mV.
The address flip-flops settle 0.37 ns after CLK, and the six-stage settling chain released the
wordline pulse only 0.06 ns later. The predecode of an inverted address bit (address inverter,
NAND2, inverter) then arrived after the pulse, so wordline 0 rose 0.1 ns after the dummy
wordline, which has no address to wait for.

Fix: a twelve-stage settling chain, so the pulse starts after the slowest predecode and the dummy
wordline never leads a real one. Both reads then split by the same amount.

SAE driver too weak for sixteen sense amplifiers
------------------------------------------------

The SAE driver (4/2 um) drove about 100 fF of tails, precharge gates and wire, and its slow edge
let the split grow to 870 mV. Fix: a 12/6 um driver from an OAI of twice the width, which gave
632 mV at the typical corner with the first sense amplifier. With the amplifier below and the
other columns' loads brought in line with it, the split is 502 mV.

Sense-amplifier offset sigma of 37.7 mV
---------------------------------------

The first amplifier (input pair 1.0/0.4, latch NMOS 0.84/0.15, tail 2.0/0.15) had an offset sigma
of 37.7 mV in 30 samples at the typical corner, against the 10 mV limit. Each device's share was
found by a small source in series with its gate, on a copy of ``sa_offset`` with mismatch off,
weighted by the kit's own mismatch formula. They summed to 35.8 mV. The kit raises the threshold
mismatch of short or narrow NMOS (2.6 times at 0.84/0.15, 1.6 times at 1.0/0.4), so the plain
3.4 mV um rule reads low. The wide tail drove the input pair so hard that it gave no gain, and the
latch NMOS mismatch reached the input almost one for one. The SR latch also loaded the two latch
nodes differently with the value it held, which moved the offset by about 37 mV either way.

Fix: a 0.42/0.15 tail, a 4.0/0.4 input pair, 4.0/0.15 latch NMOS, and each latch node on the
grounded NMOS of its NAND. The sigma is 5.39 mV at the typical corner. The amplifier is slower
(SAE to dout went from 98 ps to 388 ps at a 150 mV split), which moved access_time at the typical
corner from 1.22 ns to about 1.4 ns.

Offset bench samples in two groups
----------------------------------

The first ``sa_offset`` left the SR latch's held value to the operating point, so its samples fell
in two groups about 75 mV apart. Its bisection also reached only 100 mV either way and took any
final voltage as a decision. The bench now sets the held value before each decision, searches
200 mV either way, and prints an error and no figure when a decision does not settle on both
rails. It finds the offset from each held value and keeps the worse. Holding 1 moves the offset
by about -1.3 mV in each sample at the typical corner, and the sigma of the worse offset is
5.97 mV there and 5.22 mV at ss_cold.

A read SNM from a cut-short sweep
---------------------------------

``benches/snm.py`` printed a figure from a sweep that stopped short of the rail. It now checks
that both half-butterfly curves cover the same span from 0 to the supply, and fails otherwise.

A second wordline and write pulse after every write
---------------------------------------------------

The done latch was reset by the inverted clock as soon as CLK fell, while the delayed clock
``ckd`` was still high. After each write, ``doneb`` rose again and ``wlp``, ``wp`` and the selected
wordline pulsed a second time, full swing, for about 0.25 ns with precharge already on (seen on a
copy of ``read_access`` at the typical corner, 10.6 ns after the edge). Fix: the latch is reset
from the inverse of ``ckd``, so it cannot clear before the pulse gate has closed.

Isolation inverters drawing current while VDDP collapses
--------------------------------------------------------

The inverter at the input of each output isolation gate ran on VDD, with its input ``dout`` from
the VDDP domain. As VDDP fell, ``dout`` sat halfway and each inverter drew up to 12 uA from VDD.
Fix: the inverter runs on VDDP, and the NOR on VDD holds Q at 0 through SLEEP.

Writes that flipped nothing
---------------------------

Benches that started from the operating point left the cells balanced halfway or holding the value
about to be written, so a write that did not work could still read back. ``read_access`` now starts
each cell it writes opposite to the written value, and ``macro`` starts the whole array holding
the inverse pattern, so every write of the checkerboard must flip its cell.

A power-down that never powered down
------------------------------------

The first whole-macro run at the typical corner read all 512 bits and reported 0.016 uA of
power-down current, but VDDP was still at 1.71 V at the end of the dwell and VSSA at ground. The
co-simulated sequencer's PD and SLEEP read 0 until the RTL's first output event, and an output
inversion meant to start the macro asleep did not take effect, so PD never rose. The figures of
that run were discarded. The co-simulation block now holds PD and SLEEP high from the operating
point until the RTL's reset first raises SLEEP.

The macro bench then needed one more change. Its RST_N was low from time zero, which the RTL does
not see as an event, so the state stayed unknown, SLEEP never rose and PD and SLEEP were held high
through the whole active phase. RST_N now starts high and falls at 1 ns.

Column layout: DRC on the first full draw
-----------------------------------------

The first draw of the whole column matched in LVS but failed DRC (``signoff run
signoff/column.toml --only drc,lvs``) in five places. The wordline contact pads of two abutting
cells came 0.17 um apart (poly.2), so the wordline now sits 0.27 um from the cell edge. The N+ taps
of the precharge and the sense amplifier stopped 0.135 um inside the n-well edge at the column's
sides, where tap.10 asks 0.18 um. Magic counts the P+ substrate tap as P diffusion for licon.9, so
the SR latch's input contacts moved 0.045 um further from it. The tail's diffusion ended at its
contact's centre line plus 0.06 um instead of its edge, and a few li pads left notches under
0.17 um. Each is fixed in ``layout/agoram_column.py``.

A later trial with a wider bitcell (pull-down 1.0 um, three contacts) failed li.3 between the vssa
contact column and the q gate contact above it. The li overlap of that column now lies at its
sides. Three columns placed side by side (a DRC run on a trial copy) showed the wordline
contacts' npc 0.19 um apart across each boundary, against 0.27 um in npc.2, so that npc now runs
out to the column's side and merges with the next column's. Sizes from 0.84 to 1.5 um pull-downs, 0.42 to 0.75 um access devices and pull-up lengths
from 0.15 to 0.4 um, with standard and hvt pull-ups, then passed DRC and LVS.

Sense enable coupled into one half of the sense amplifier
---------------------------------------------------------

SAE first climbed the sense amplifier in one met2 jumper beside the bl lane. The extraction gave
SAE 0.73 fF to bl, 0.75 fF to out_bl and 0.59 fF to mid_bl, against 0.06, 0.03 and 0.02 fF on the
blb side, so each rising SAE kicked only one half of the latch. Fix: a second jumper in the mirror
lane, which needed the tail's vss tie moved from met1 into the top tap's li. The couplings are now
0.73 and 0.71 fF, 0.75 and 0.75 fF, and 0.61 and 0.51 fF.

The latch NMOS were drawn A A, B B B B, A A on three islands. Each A island has a mid_bl region at
both ends, so mid_bl carried 1.82 um2 of junction against 1.53 um2 on mid_blb, and its met1 lane
was longer by 0.47 fF. Fix: four islands (A A, B B, B B, A A) and both mid lanes run to the same
height, which leaves 4.23 and 4.12 fF of wire and equal junctions.

Control-line wire ten times the estimate
----------------------------------------

The top netlist and ``read_access`` carried 8 fF each on PRE_B, WP and SAE for all sixteen
columns. The extraction of one drawn column gives 1.0 fF on PRE_B, 1.0 fF on WP, 1.3 fF on each
wordline and 9.8 fF on SAE, most of it where SAE runs the height of the sense amplifier. Sixteen
columns therefore put about 157 fF of wire on SAE, so ``column_loads.inc`` now carries fifteen
columns' extracted wire and ``read_access`` drops the old estimates. At the typical corner the
access time went from 1.486 ns to 1.615 ns and the split from 592 mV to 714 mV.

Isolation gates setting the power-down current
----------------------------------------------

On the settled sleep levels at ff_hot (VDDP 0.19 V, VSSA 0.378 V) the sixteen output isolation
NORs drew about 0.49 uA from VDD, most of the macro's power-down current. SLEEP holds their series
PMOS off with the whole of VDD across the stack and Q clamped low, and 2 um of standard-threshold
PMOS leaks that much at the fast corner and 85 C. Fix: the PMOS on SLEEP is hvt. The ``io`` block
now draws 1.6 nA in ``sleep_leakage`` at ff_hot. The other PMOS of the stack stays standard
threshold, so Q rises as before: ``read_access`` at tt gives the same access_time (1.3736 ns,
set by the falling output) and a rising output 6.5 ps later (1.3373 ns against 1.3308 ns).

Power-down judged before the sleep levels had settled
-----------------------------------------------------

The macro bench took its power-down current and its retained pattern after 4.5 us of dwell, when
VSSA was still near ground and VDDP still charged at most corners. Left to their own leakage the
two nets take tens of microseconds at ff_hot and far longer cold. The bench now solves its
operating point asleep, with every input high and the array holding the pattern that it later
writes and reads back, which is the state of its dwell. VSSA and VDDP are sampled there, pulled
back to those levels through a bench conductance once the headers are off, and released before
the window.

VSSA then holds to within a few microvolts. VDDP did not at first: with 200 ns between the release
and the window it rose by 17 mV over the window at ff_hot, from 188 mV towards about 285 mV. The
periphery's nodes hold the state that the last cycles left them in, which leaks differently from
the state in the operating point, so VDDP's balance after a run differs from the solved one. With 3
us between the release and the window VDDP moved by 0.08 mV over the window (a run with two words
in place of sixteen, at ff_hot). The bench prints both the solved and the final VDDP.

Source bias cuts the array's leakage by 41% at ff_hot
-----------------------------------------------------

``sleep_leakage`` at ff_hot gives the array 18.7 nA on the settled VSSA and 31.5 nA with VSSA tied
to ground, a cut of 41%, far from the 90% we aimed at. The off pull-up sets it. A copy of the cell
with a meter in each drain (one DC run at ff_hot, bitlines at 0.19 V, not a committed bench) drew
69 pA on the bias, of which 57 pA went through the off pull-up. That device keeps VDD on its gate
and source whatever VSSA does, so the bias only lowers its drain voltage, and its current fell by
a fifth (72 pA with VSSA at ground). The off pull-down, which the bias does cut, went from 36 pA to
7 pA. A larger cut needs a pull-up that leaks less (hvt, or a longer channel), which is a change
to the cell and its write margin.

Sleep-state operating points that did not converge
--------------------------------------------------

The first ``sleep_leakage`` solved a plain operating point with nodesets on the storage nodes. At
ff_hot both gmin and source stepping failed. It now runs a short transient whose operating point
holds each cell's high node, as the wakeup bench does. In the hold bench a plain operating point
converged but left cells halfway, with VSSA at 0.705 V at tt against 0.318 V, and a DC sweep of one
cell in the same deck did not finish in four minutes. The hold bench therefore traces its
butterfly in a transient, on a cell that sits on copies of VSSA and the bitlines, and gives every
node of the array a nodeset near its sleep level, which cut the operating point from 20.6 s to
7.1 s at tt.

Hold margin bench too slow with mismatch, and too fast a ramp
--------------------------------------------------------------

The first hold bench forced one cell per run, so each of its 30 samples a corner solved the whole
array's sleep operating point again. With mismatch that operating point failed dynamic gmin
stepping and fell back to true gmin stepping, and a run took 88 to 192 s of analysis at ss_cold
(measured on the thirty-cell deck below, against 18 s at tt for one cell without mismatch). Thirty
samples at six corner settings would have cost several CPU hours. The bench now carries thirty cells under test in one deck, each its own mismatch
draw, and ``benches/snm.py --cells 30`` prints their mean minus three sigma. The row runs two
seeded decks a corner, the fewest that signoff takes for a mismatch row, and each deck must meet
the limit by itself. The power block and the array then have one mismatch draw a deck instead of
thirty, so the spread of VSSA from their own mismatch is sampled twice, not thirty times. Between
the two decks VSSA moved by 0.4 mV at fs_cold and 4.3 mV at fs, 85 C.

The 180 ns ramps were also too fast at ss_cold. The node left free rose to 1.633 V, 13 mV above
VDD, just before the cell flipped, and ``snm.py`` refused the curve because the sweep no longer
spanned its response. The ramps now take 540 ns, which moved the margin at tt from 635.3 mV to
625.3 mV.

Two ways to let the sleep levels settle in a transient failed. Starting from guessed levels
without an operating point kicked every node in the first step, above VDD, and flipped cells.
Starting powered and raising PD, with steps of up to 1 ms or 20 us over a 20 ms settling, was
cheap (about 40 s), but now and then a step landed on the metastable point of a cell (both nodes
near 1.1 V), which implicit integration with steps far longer than the cell's own time constant
then holds. An array that settles never passes that point, so these runs were wrong, and at
ss_cold and 85 C one of them lost 174 cells. The bench keeps the operating point that holds each
high node, and prints ``array_kept``, the cells still holding the pattern when the ramps start.
The settlings also showed that VDDP asleep has more than one level. At ss_cold one seed settled
at 0.485 V from the powered state, while the operating point of the same deck gives 0.774 V.

Write trip under its limit at fs and 85 C
-----------------------------------------

The first-cut cell (pull-down 0.84/0.15, access 0.42/0.15, pull-up 0.42/0.23) gave a write trip
of 296.6 mV, mean minus three sigma of 30 samples, at fs, 1.62 V and 85 C, against 300 mV. The
mean was fine. The sigma was 43 mV, because the kit's threshold mismatch grows steeply below
about 0.5 um of width. The bench also drove the wordline at VDD, while the macro's wordline only
reaches VDDP behind the headers.

Fix: every device is 1.5 times wider at the same length (pull-down 1.26/0.15, access 0.63/0.15,
pull-up 0.63/0.23), which keeps the cell ratio at 2 and the pull-up ratio at 1.53. ``cell_write``
now takes its wordline from VDDP behind the power block, held 31 mV under VDD as the macro's was
while a cell flipped, and ``cell_snm`` takes the unloaded VDDP. That was the first attempt, and
it was enough. With 30 samples the write trip is 386.6 mV at fs_cold and 85 C (mean 463.7 mV,
sigma 25.7 mV) and 399.8 mV at -20 C, and the lowest at the other corners is 452.3 mV (ss_cold,
85 C). The read SNM at sf_hot is 268.8 mV at 85 C and 290.5 mV at -20 C.

Footer current left out of read_access
--------------------------------------

``read_access`` carried the other fifteen columns as gate and wire loads, so only one cell's read
current went through the footer. In the whole macro a read puts sixteen cells' current through
it, and VSSA rose 58 mV at ff_hot. Each other column is now a cut-down column on the bench's two
words (a cell on each, the other access junctions merged, the extracted bitline wire, and its own
precharge, write driver and sense amplifier), with its own data in and data out. VSSA now rises
51.1 mV at tt and 77.2 mV at ff_hot during a read, and node_rise is 169.7 mV and 219.4 mV, against
147.4 mV and 187.3 mV in run 4f6935e. The split at the typical corner went from 714 mV (gate loads
and extracted wire) to 941 mV with the fifteen real sense amplifiers on SAE, and access_time from
1.615 ns to 1.644 ns. The cause of the larger split was not looked into.

Input flip-flop hold margin
---------------------------

The io clock inverters (3/1.5 for ckb, 4/2 for ck) drove about 37 um of flop gates a phase, and
the masters closed 0.316 ns after CLK at ss_cold. ``make hold-sweep`` then gave a margin of
0.206 ns with the inputs launched 0.5 ns after the edge, and 7 ps at 0.3 ns. No input was
captured wrong, but the margin left nothing for the hub's own skew. Fix: the stage is tapered
from the 4.5 um clkf driver to 6/3 and then 8/4. The masters close 0.255 ns after CLK at ss_cold
and 0.158 ns at ff_hot, and the margin at a 0.5 ns launch is 0.266 ns and 0.348 ns.
``doc/hold_sweep.rst`` has the sweep.

Whole-macro benches too slow for CI
-----------------------------------

At commit e3379fc the macro bench took 1669 CPU seconds at tt and 1805 at ss_cold, and the wakeup
bench 308 at tt and 518 at ss_cold. Five corners of both would have used most of CI's 150 CPU
minutes. ngspice's own counts (``rusage all``) on the tt run showed two causes, and neither was
the circuit.

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as a deck holds an XSPICE device,
and the bridges of the co-simulated sequencer are such devices. The log says so ("Reducing trtol
to 1 for xspice 'A' devices"). The tighter truncation test roughly doubled the time points of
every clock cycle and added many rejected steps. The decks now set ``xtrtol=7``, which is ngspice's
ordinary trtol. The 0.5 ns maximum step then held the 4.3 us dwell to at least 8,700 time points,
more than half of the run once trtol was restored, so the maximum step is now 20 ns. The dwell
then takes 267 points, and the clocked cycles, whose edges set their own steps, take about as many
as before. The earlier finding that a 20 ns step bought nothing was made with trtol at 1, which
kept the dwell's steps short anyway.

The operating point asleep never converges by plain Newton, and ngspice spent 100 iterations
finding that out before it started gmin stepping. The decks now skip that try
(``.options noopiter``).

Each change was measured on its own. Every run shared the machine with two to five other ngspice
runs, so CPU times of the same deck vary by about 10% (the operating point of one deck took 73 s
in one run and 116 s in another).

.. list-table:: Macro bench
   :header-rows: 1

   * - Deck
     - Corner
     - CPU s
     - Time points (rejected)
     - Newton iterations
   * - e3379fc
     - tt
     - 1669
     - 23,930 (4,803)
     - 99,495
   * - trtol 7
     - tt
     - 1027
     - 16,298 (1,158)
     - 59,513
   * - trtol 7, 20 ns step (2078eab)
     - tt
     - 649
     - 6,669 (1,170)
     - 39,080
   * - e66ea0a, without plain Newton
     - tt
     - 680
     -
     -
   * - e3379fc
     - ss_cold
     - 1805
     -
     -
   * - trtol 7, 20 ns step (2078eab)
     - ss_cold
     - 841
     - 6,553 (1,031)
     - 40,369
   * - e66ea0a, without plain Newton
     - ss_cold
     - 731
     -
     -

.. list-table:: Wakeup bench
   :header-rows: 1

   * - Deck
     - tt CPU s
     - ss_cold CPU s
   * - e3379fc
     - 308
     - 518
   * - trtol 7, 20 ns step (2078eab)
     - 223
     - 373
   * - e66ea0a, without plain Newton
     - 208
     - 390

The short macro bench went from 185 to 89 CPU seconds at tt with the first two changes (it has no
operating point). Every run, old and new, peaks at 2.66 GB.

The figures stay put. Against e3379fc, at tt the new decks give supply_current 178.01 uA against
176.25 (1.0% up), powerdown_current 3.290 nA against 3.327 nA (1.1% down), VSSA 304.89 mV against
304.86 mV and VDDP 566.79 mV against 566.55 mV. At ss_cold they give 156.88 uA against 156.86,
2.863 nA against 2.869 nA, and VSSA and VDDP within 0.4 mV. Both drifts stay under 0.2 mV, and
every run reads 512 bits with 256 retained. Skipping plain Newton left every figure at ss_cold
equal to the last digit printed. The wakeup bench gives 22.068 ns against 22.036 ns at tt and
23.109 ns against 22.904 ns at ss_cold (0.9% up), with 16 written bits in each run. The wake-up
time is taken at the first time point after the last wrong bit, so it moves with the time steps.

Some levers bought nothing and were left out. Nodesets from the sleep bench made the operating
point take 516 iterations against 436 at tt, still through gmin stepping. Gear integration took
7,626 iterations over the short bench against 5,754 with trap, and ``bypass=1`` took 5,569 in the
same CPU time. Source stepping, and gmin stepping in ten fixed steps, were slower at tt or failed
at ss_cold. The co-simulation itself costs little: the short bench with fixed sources in place of
the sequencer took 5,516 iterations against 5,754.

What is left is the clock cycles and the operating point. A cycle takes about 90 accepted points,
a third of them in the nanosecond after the clock edge and the input launch, at five to six Newton
iterations a point, whether or not the sequencer is co-simulated. An iteration of the operating
point costs about 14 times one of the transient (165 ms against 12 ms at tt), nearly all of it in
device loading, and we have not found out why. At ss_cold dynamic gmin stepping fails and ngspice
falls back to ordinary gmin stepping, so the operating point takes about 860 iterations there.

Memory did not change. The peak is reached while the netlist is expanded, before the analysis: a
run stopped after 1 ns peaks at the same 2.66 GB. The expanded deck has 560,830 lines, because each
kit transistor is a subcircuit with its own copy of its bin's model card. The co-simulation adds
about 80 MB.

Sleep-leakage runs that did not finish
--------------------------------------

``make sleep-leakage`` (run 188174f) gave the whole split at tt and sf_hot only. At ff_hot the
second transient, with VSSA tied to ground through a 1 mOhm bench resistor, stopped at 19 ps with
a time step too small. Tying it through 1 Ohm got that run to 87 ns of its 100 ns, and gear
integration did not help. At ss_cold and fs_cold the runs passed 30 minutes in true gmin stepping,
and at fs, 85 C the first transient stopped at its first time point on the control block's delay
chain. The biased figures at ss_cold and ff_hot come from the first transient, which finished.

The failures at fs, 85 C and ff_hot came from KLU. The operating point at fs, 85 C converged in
dynamic gmin stepping, with VDDP at 0.230 V and the control block's delay chain sitting near its
trip point (every stage between 0.222 V and 0.230 V). From that point KLU stopped the first time
point again, with or without ``itl4=100``, while ngspice's own sparse solver ran the same deck
through, with VSSA at 490.5 mV and all 256 cells kept. With the sparse solver the grounded
transient at ff_hot also finished, after dynamic gmin stepping alone (run 9194148). The bench now
uses the sparse solver and skips plain Newton (``noopiter``), as the macro and hold benches do,
and keeps nodesets only on the pins driven from the rails. The sparse solver is slower, and tt
now takes 387 s of analysis against 268 s.

We also tried the grounded comparison later in the same transient, with VSSA tied to ground
through 1 mS ramped in over 10 ns after the biased window, to avoid a second operating point.
VSSA reached 4 uV, but 50 ns later the array drew 1.71 nA at tt against 2.26 nA from the grounded
operating point, so the array had not settled and the cut came out negative. The comparison is
therefore back on its own operating point.

The operating point at fs_cold is still open. There dynamic and true gmin stepping both failed
with KLU, with and without the rail nodesets, and source stepping had not finished after a few
minutes when those runs were stopped. With the sparse solver the run at fs_cold was stopped in
true gmin stepping. At ss_cold the sparse solver needed true gmin stepping for both operating
points, and the run took 1078 s of analysis, but it finished with all 256 cells kept. Its biased
split (2.57 nA in all) is far below that of run 188174f (11.69 nA) at the same VSSA and VDDP, and
the cause was not looked into. The bench is a recorded run outside CI, and fs_cold stands in
``signoff/pending``.

VSSA settling run that lost every cell
--------------------------------------

The first ``vssa_settle`` runs, with the power block and the array starting awake and PD rising
once, took the transient's largest step as 2 to 5 us. At ff_hot VSSA settled at 355 mV after
about 115 us, then rose to 873 mV within one step at 270 us, with every cell at its metastable
point. At tt it went from 242 to 561 mV in one step at 1.70 ms, VDDP rose from 0.78 to 1.53 V
with the headers off, and half the cells flipped. Nothing in the circuit moves that fast in
retention, and the same deck with a 1 us step (and a 0.2 us step over the first 60 us) showed
none of it, so we take the jumps as the solver's. The bench now holds the step to 1 us. Run over
10 ms (run 8d29332), VSSA then settled at 306.7 mV at tt and 355.4 mV at ff_hot, within 2 mV of
the levels that the operating point asleep gives, with all 256 cells kept.

The first of those runs also started with VDDP 74 mV low, because gmin stepping left the sense
amplifiers' SR latches at half VDDP and they drew current through the headers. Each latch now
gets an initial state, as the cells do.

Cell-ratio fault passes read_snm
--------------------------------

The planted fault that draws the cell's pull-downs at the access width (cell ratio 1 in place of
2) was meant to fail read_snm. At sf_hot, the weakest corner for reads, the faulty cell still kept
123.0 mV of read SNM at 85 C (mean minus three sigma of 30 samples, mean 179.6 mV, sigma
18.9 mV), against the 50 mV limit, on a patched copy of commit 3768495. With the wordline at VDDP
and the long-channel pull-up, a cell ratio of 1 still leaves that much margin. No fix: the cell is not made
weaker so that the fault is caught, and the fault stays as a listed miss. It does move the model,
whose cell current at tt falls from 185.3 to 143.4 uA.

The same slip made in the layout script as well (its pull-down constant at 0.63 um) is caught by
another row. ``read_access`` at ff_hot on such a copy of commit a95a1aa gave a storage-node rise
of 343.4 mV against at most 300, with the access time at 1.282 ns.

Model split above the column's
------------------------------

The model's split at SAE, I_cell t / C_bit with t from the wordline's 50% point, is 34 to 48%
above the extracted column's. The cell current follows the wordline's 0.18 ns rise, so less charge
leaves the bitline than the model assumes. The access time is not affected, because it sums the
measured split time and not the split, and the sense delay changes little once the split is a few
hundred millivolts. The model's margin in sigmas is optimistic by the same ratio, and the model
document gives the column's margin next to it.

Cell benches spending their time in gmin stepping
-------------------------------------------------

In run b42c3bc ``cell_snm`` took 8.9 CPU minutes, 4.1 of them at ff_hot, and ``hold_margin`` took
15.7, with single runs anywhere from 16 s to 177 s. Nearly all of it went into gmin stepping.

signoff's start-up file sets ``ngbehavior=hsa``. In that mode ngspice solves every point of a DC
sweep as a fresh operating point from the junction guess, instead of starting from the point
before. At -20 C at ff, sf and tt, Newton from that guess did not converge in the power block, so
each of the 794 points of a read butterfly fell back to dynamic gmin stepping (7.2 s a sample at
ff_hot against 0.6 s at 85 C). Without the start-up file the same deck needed gmin stepping at 7
points. A larger ``itl1`` only made each failed try longer. Nodesets are applied at every point in
this mode, so ``cell_snm`` now gives the power block's nodes their awake levels, and no point needs
gmin stepping. Started that way, Newton stopped up to 0.9 mV short on VDDP at the default reltol,
so the deck also sets reltol to 1e-5. Every figure of the 300 runs (commit f17197c) is within
0.01 mV of run b42c3bc.

The hold bench's operating point asleep failed dynamic gmin stepping at tt, ss_cold, fs_cold and
in one of the two ff_hot decks. True gmin stepping then took 30 to 170 s, against about 7 s for
the whole transient, and ended on a false state: PD and SLEEP near half the rail behind their
buffers, VDDP at 1.4 to 1.6 V and the sense amplifiers' SR latches at half VDDP. The transient
pulled PD and SLEEP up at once, but VSSA and VDDP were still moving when the ramps began at 20 ns.
At tt VSSA was 333 mV there, against 305 mV in the macro bench. The latches now start low, as in
the VSSA settling bench, and dynamic gmin stepping alone reaches the operating point. VSSA at the
start of the ramps is then within 5 mV of the macro bench's sleep level at tt, ss_cold, ff_hot and
fs_cold. The hold margins of the affected decks moved, because they are now taken on settled levels
(run 57bf6c0 against run b42c3bc):

.. list-table::
   :header-rows: 1

   * - Deck
     - VSSA before (mV)
     - VSSA now (mV)
     - hold_snm before (mV)
     - hold_snm now (mV)
   * - tt, seed 1
     - 333.5
     - 308.5
     - 583.20
     - 590.74
   * - tt, seed 2
     - 333.6
     - 304.5
     - 583.78
     - 592.47
   * - ss_cold, seed 1
     - 314.2
     - 322.0
     - 521.02
     - 514.63
   * - ss_cold, seed 2
     - 314.5
     - 321.7
     - 519.67
     - 513.72
   * - fs_cold, seed 1
     - 315.0
     - 323.3
     - 499.14
     - 492.27
   * - fs_cold, seed 2
     - 314.6
     - 323.1
     - 500.54
     - 495.84
   * - ff_hot, seed 1
     - 355.6
     - 358.2
     - 610.74
     - 610.38

The decks at sf_hot, at fs and 85 C, and the second at ff_hot already converged and gave the same
margins to 0.01 mV. The row's lowest figure (386.46 mV at fs and 85 C) did not change.

Sequencer flow: PDN on a small core, and hold buffers on EN
-----------------------------------------------------------

The first flow run used a 30 x 30 um core and stopped in the PDN step (PDN-0185), which found the
core too narrow for the platform's pair of met5 straps at their 13.6 um offset. The core is now
50 x 50 um on a 60 um die.

With the default clock tree, CTS balanced the latch's ungated clock against the two gated
flip-flops by putting three delay buffers and a further branch of clkbuf_8 in front of the latch,
eleven clkbuf_8 in all. The late latch clock then set the hold check on EN, and the repair put two
dlygate4sd3_1 on EN, about 2.3 ns at the slow corner before EN reached PD or the state logic. With
``-no_insertion_delay``, clkbuf_2 and the hub's 0.5 ns launch as the minimum input delay, the tree
has six clkbuf_2 and two dummy loads, EN carries one delay gate, and the hold slack is 0.219 ns at
the fast corner (run 348b66e).

Gate-level sequencer at the operating point
-------------------------------------------

The co-simulated RTL needs RST_N to fall after time zero to see a reset event. The kit flip-flops
need the opposite: left to the operating point with RST_N high they can sit halfway, so the
gate-level benches hold RST_N low from time zero. Reset leaves the sequencer in CLAMP, where PD is
low, so the ``macro`` bench would have solved its operating point with the periphery powered and
sampled the wrong sleep levels. A hub-side OR (two kit or2_4 on the hub supply) holds PD and SLEEP
high until 1 ns after RST_N rises, as the co-simulation block holds them for the RTL.

Gate-level sequencer drawing 189 nA asleep at ss_cold
-----------------------------------------------------

The first gate-level ``macro`` run at ss_cold (on 00911cc) met every row, but its power-down current
was 0.192 uA against 0.0029 uA with the RTL, and 0.189 uA of it was the sequencer's. A deck with the
sequencer alone, one supply source a cell, put 37.7 nA in each of the five dlygate4sd3_1 hold
cells. In the kit's ss model their hvt PMOS of 0.42/0.5 um is off at 37.8 nA (-20 C, 1.62 V), 134 nA
at 25 C and 397 nA at 85 C. The same device reads below a femtoampere at tt, ff, sf and fs, and the
hvt PMOS of 0.82/0.5, 1.0/0.25, 0.82/0.18 and 0.87/0.59 um read below 1e-19 A at ss, so the fault
lies in that one size bin of the ss model. Of the kit's hd cells only dlygate4sd3_1 uses it.

Fix: the flow may not use dlygate4sd3_1, and hold repair now takes clkdlybuf4s50_1. The sequencer
alone, in OFF with CLK low and CE high, then leaks 0.40 nA at tt, 0.29 nA at ss_cold, 3.80 nA at
ff_hot, 1.02 nA at sf_hot and 0.32 nA at fs_cold (scratch runs on the netlist of run bac60c2).

A write lost to a numerical jump at tt
--------------------------------------

With the netlist of run bac60c2 the ``macro`` bench read 504 of 512 bits at tt, while ss_cold and
ff_hot read all 512. Word 10 read back its old even bits. A rerun that saved the a0 flip-flop of the
io block showed why: the hub's a0 rose 0.6 ns after the edge that wrote word 10, the input node rang
by about 0.1 V for a nanosecond under the trapezoidal rule, and in one 0.3 ns step at 242.85 ns the
closed master jumped from 1.80 V to 0.27 V with its pass gates off. The address became 11 halfway
through the write, so word 10 kept half its old data. Nothing in the circuit moved; the sequencer
netlist only changed the time steps that ngspice took, and the netlist of run 348b66e had passed.

Fix: the decks with the gate-level sequencer integrate with Gear's method, which keeps the master.
On the first 262 ns of the failing deck Gear took 224 s of analysis against 185 s with the
trapezoidal rule, and ``trtol=1`` also kept the master but took 297 s. The ``wakeup`` and
``reset_write`` decks still use the trapezoidal rule with ``xtrtol=7``, so the same kind of jump is
possible there.


Sleep figures below ngspice's gmin
----------------------------------

ngspice puts its gmin of 1e-12 S across every junction, which adds about 9 pA a cell at 1.8 V. A
cell at tt or cold leaks less than that, so the recorded sleep currents at tt and the cold corners
were mostly the simulator's floor, and the source bias's cut there (14.1% at tt) was the floor's
too. Fix: every deck that measures a leakage sets ``.options gmin=1e-15`` (``benchgen.low_gmin``):
``sleep_leakage``, the model's cell and power-block leakage deck, and the whole ``macro`` bench,
whose operating point and transient still converge at every corner with it.

That exposed a second floor in the ``macro`` bench. It presets VSSA and VDDP to their solved sleep
levels after the clock stops and measured 3 us after their release. With the real leakage, in
picoamperes at tt and cold, the nodes that the preset leaves alone take far longer than that to
settle, and their displacement current swamped the leakage: VDDP drifted 1.6, 2.8 and 1.5 mV over
the 1 us window at tt, sf_hot and fs_cold (against at most 1 mV in ``vddp_drift``), and the window's
current came out at -0.026 nA at tt and -1.32 nA at fs_cold (sign-off run of commit 3e1748e). With
30 us from the release to the window the drifts were 0.011 mV at tt and 0.007 mV at fs_cold, and
the currents 0.208 nA and 0.0074 nA, at 983 s and 1064 s of analysis against 1078 s and 1134 s
(scratch runs with the longer dwell on the layouts of that sign-off run). A quiet dwell costs little. At the cold
corners the window still reads tens of picoamperes low against the settled operating point of
``sleep_leakage``, whose figures the datasheet gives for the split by block.

The sleeping macro against the register file it replaces
--------------------------------------------------------

The ``macro`` bench holds two of the kit's sky130_fd_sc_hd__dfxtp_1 beside the macro, on a supply of
their own, one storing 0 and one storing 1, with their clock low after one pulse, and prints
``flop_file_current`` (128 times their sum, the 256 flops of today's register file) and
``flop_ratio`` (that over the macro's power-down current, sequencer included). In run 4e4954f the
register file would leak 2.22 nA at tt, 0.64 at ss_cold, 59.2 at ff_hot, 16.7 at sf_hot and 0.62 at
fs_cold, and the ratio was 10.9, 10.7, 3.8, 4.1 and 46.5. That is short of the 10 aimed at at the
hot corners, and the ratio stands in ``signoff/pending``. The cold ratios read high, because the
window reads tens of picoamperes low there. Each flop leaks 0.24 to 0.27 nA at ff, 1.98 V and 85 C
(a deck of the two flops alone gave 0.274 nA holding 0 and 0.237 nA holding 1), about half the 0.36
and 0.56 nA of the review. Where the difference comes from was not looked into.

At the hot corners the array is most of the macro's figure (10.7 of 12.2 nA at ff_hot in the
sleep-leakage run 46e924c), and its off pull-ups set that part. The hvt pull-ups below cut it by
more than half, which would still leave the ratio near 6.6 at ff_hot.

hvt pull-ups tried and not kept
-------------------------------

The cell's pull-ups were tried in pfet_01v8_hvt at the same 0.63/0.23 um, in the netlist and the
drawn column, as uncommitted changes to a work tree of commit bc0c601 (the margin runs) and of
commit 1a8d727 (the sleep runs), both two-line changes to ``cells/agoram_bitcell.sp`` and
``PULL_UP`` in ``layout/agoram_column.py``. The column stayed clean in DRC and LVS. Against the standard pull-ups:

.. list-table::
   :header-rows: 1

   * - Row
     - Standard (run 69834c5)
     - hvt (scratch runs)
   * - read_snm, worst
     - 268.8 mV (sf_hot, 85 C)
     - 268.3 mV (sf_hot, 85 C)
   * - write_trip, worst
     - 386.6 mV (fs_cold, 85 C)
     - 416.3 mV (fs_cold, 85 C)
   * - storage_node_rise, worst
     - 219.7 mV (ff_hot)
     - 225.2 mV (ff_hot)
   * - column_split, worst
     - 531.5 mV (fs_cold)
     - 531.7 mV (fs_cold)
   * - hold_margin
     - at least 386.5 mV
     - 469.7 to 614.8 mV at tt, ff_hot, sf_hot and fs_cold, and no figure at ss_cold
   * - sleep_leakage at ff_hot, gmin 1e-15
     - array 10.68 nA, 12.25 nA in all, cut 58.6% (review)
     - array 4.41 nA, 5.97 nA in all, cut 74.5%
   * - sleep_leakage at tt, gmin 1e-15
     - array 0.059 nA, 0.104 nA in all, cut 79.8% (review)
     - array 0.042 nA, 0.087 nA in all, cut 85.7%

At ss_cold both hold decks stopped in ``snm.py``'s span check: the weak hvt pull-up at -20 C let
the storage nodes overshoot the rails by 24 to 35 mV during the bench's forced sweep, so no
butterfly could be read. That row no longer holds, and the gain does not reach the aim either: with
the array's part of the ff_hot figure cut to 4.4 nA the ratio against the flops would be about 6.6,
and at ss_cold, where the array leaks almost nothing, it stays near 4. The cell keeps its standard
pull-ups. Making the hold bench read an hvt cell at ss_cold (a slower forced sweep) is left for a
later attempt.

Drawn sense amplifier's offset 1.5 times the schematic's
--------------------------------------------------------

``sa_offset_drawn`` runs the bisection of ``sa_offset`` (now shared through
``benches/sa_offset_search.inc``) on the extracted column, with its bitlines driven through 5 kohm
from the bench. Thirty samples gave a sigma of 9.45 mV at tt, 8.65 at ss_cold, 10.89 at ff_hot, 9.96
at sf_hot and 8.69 at fs_cold (scratch runs of commit ac3a243), against 5.97 mV at tt for the
schematic amplifier. The drawing splits each 4.0 um input and latch device into four 1 um fingers,
and the kit's mismatch for a 1 um wide device is larger than the area law gives, as it was for the
first amplifier's narrow devices. The sense margin still holds by far (the goal
``sense_margin_sigmas`` is above 60 with either sigma), but ``sa_offset_sigma``'s 10 mV is missed
at ff_hot by the drawn amplifier. The column configuration carries it as a stretch row at ff_hot,
and ``signoff/pending`` lists it. Fewer, wider fingers, or a schematic with the drawn fingers so
that ``sa_offset`` sees them, are the ways out.

VSSA drop along a column
------------------------

The capacitance-only extraction cannot see the drop along a supply lane, so it is worked by hand.
A read puts one cell's current into each column's VSSA lane at the cell's height, up to 233 uA at
ff_hot. The first drawn column's lane was one met2 strip of 0.26 um over the 68.4 um of the array,
33 ohm at 0.125 ohm a square, so word 0, the farthest from the footer at the top, raised its own
VSSA by 7.7 mV. The lane is now as wide as the bitline lanes allow with 0.34 um between them
(1.11 um), narrowed to 0.26 to 0.74 um where it passes the vdd and vss via pads. Integrating the
drawn width gives 7.9 ohm over the array and 7.8 ohm from word 0 to the top, so 1.8 mV at 233 uA.
The bitlines keep 0.34 um of met2 to it.

VDDP runs in the column periphery on one met2 strip of 0.26 um from the sense amplifier (y 3.6 um) to
the precharge (y 32.4 um), 13.9 ohm. Fed at either end, the far end's current (the precharge's
restore or the sense amplifier's latch, each at most about 0.2 mA a column for a few hundred
picoseconds) drops at most 2.8 mV. The drawn power block's own drop is about 3.5 mV from VDD to VDDP
and 3 to 4 mV from VSSA to VSS at a whole word's 3.7 mA, most of it in contacts and vias. The straps
between the power block and the columns belong to the top, which the whole macro's assembly draws;
the drop along them is to be added there.

Row decoder layout: DRC and LVS on the first draw
-------------------------------------------------

The dummy load's drawing returned its top in its own coordinates, so the dummy driver was drawn over
the a1 inverter and a1, wlp, sleep, dwl, vddp and vss came out as one net in LVS. It now returns the
strip's y. The two tap stages below the array put the N+ tap's implant of the PMOS column against
the P+ tap's implant of the NMOS column corner to corner (nsdm and psdm spacing), so the P+ implant
now starts 0.4 um inside the NMOS column. Gate contacts drawn sideways came 0.14 to 0.155 um from
the source li (li.3), and are now drawn long in y. Tap contacts placed by an even division fell off
the 5 nm grid and are rounded onto it.

Power block layout: DRC and the footer's drop
---------------------------------------------

The poly bridge to each buffer's input contact was lower than the contact pad, leaving a 5 nm notch
(poly.2), and is now as tall as the pad. The first wide met2 vss plate over the footer sat 0.27 um
from the pdn gate run where wide metal needs 0.28 (m2.3ab), so the footer's gate contact moved
down. via2s at the ends of the 0.3 um strips lacked 0.085 um of enclosure on two adjacent edges and
now start 0.2 um inside the strip ends. In the first cut the footer's vss current ran 4 to 5 um
along met1 rows, about 6 mV at a word's current, so the rows now rise into interleaved met2 and met3
strips.

io layout: DRC, and the clock wire
----------------------------------

Implant islands between the flop's diffusions were 0.38 um apart (nsdm.1, psdm.1), so one implant
box now runs down each column. mcons 0.34 um apart in the clock stage's source rows broke their
spacing and now sit on every other contact. The clock stage's first ck row fell 0.29 um from the
flops' ck line and is now drawn on the line. Bit 0's isolation PMOS sat 0.135 um inside its n-well
edge against a lower well on its left (diff/tap.8), so the well extends 0.2 um past each end of the
bits.

The extracted ck and ckb carry about 42 fF of wire each (four met1 lines along the 65 um strip),
close to the flops' own gate load, so the masters close 0.09 to 0.135 ns later than in the schematic
and the io's own hold margin at ss_cold falls from 0.355 to 0.247 ns (row ``io_hold_margin``, at
least 0.2 ns). One line a phase, or a stronger clock stage, would win it back.

Control block: a placer and router in the first cut, and its wire
-----------------------------------------------------------------

The first drawing of the control block read its devices from ``cells/agoram_control.sp``, placed
them from a table, and gave each net a met1 track by left-edge packing and a met2 vertical by a slot
picker. That is a small placer and router, which a leaf script must not be, and it was slow: every
gate's poly and drain strap crossed a 3 um channel of tracks, so each minimum net carried 1.2 to
1.5 fF of wire against about 2.7 fF of gates. At tt the extracted block took CLK to wlp in 0.955 ns
against 0.611 ns in the schematic, and its write pulse was 3.38 ns against 2.38 ns.

Fix: the block is drawn by hand in five rows mirrored in pairs, each gate on its own diffusion with
its stages joined in li across the gap between NMOS and PMOS, the long nets on met1 tracks in the
gaps and met2 between rows, each written down in the script. It is 12.45 x 30 um against
26.05 x 30.14 um. At tt CLK to wlp is 0.820 ns (a probe deck), sae_delay 0.230 ns against 0.215 ns,
and the write pulse 2.78 ns, still 16.7% over the schematic because each l=1 stage's output carries
about 1 fF of wire on 11 fF of gate. The rules met while drawing it: a 5 nm slot between an mcon pad
and a via pad on a thin track (m1.2, tracks now as tall as the mcon pad), the AOI 0.255 um from the
set inverter's diffusion (difftap.3), two AOI gate contacts 0.19 um apart diagonally (poly.2), a
width step in the doneb NOR's NMOS too close to its gates (poly.7, poly.4), met3 doglegs and via2s
too close, and in LVS the write-pulse NAND with wlp's NMOS by vss where the netlist has we's.

Access time after the periphery was drawn
-----------------------------------------

With every block simulated from its extraction, ``read_access`` gave 2.009 ns at tt and 3.122 ns
at ss_cold (run 4e4954f), against 1.64 and 2.53 ns with the schematic periphery (run 69834c5), and
3.361 ns at ss_cold with the control block's first cut (sign-off run of commit 3e1748e). The
specification's 5 ns still holds with room, but the architecture's 3.0 ns for the whole extracted
macro at ss_cold does not. The time goes into wire that the schematics did not carry: CLK to wlp in
the control block (0.820 ns against 0.611 ns at tt), the io flops' clock lines (their clock to Q
0.390 ns against 0.235 ns at tt in ``io_flop``), and the decoder's wordline and dummy wordline
(0.274 and 0.235 ns against 0.248 and 0.184 ns). Shortening the io's clock lines, the control's
twelve-stage settling chain now that its stages carry wire, and the decoder's dwl run are the first
places to look, together with the straps of the whole macro, whose extraction holds that budget.

Input hold margin halved by the drawn clock path
------------------------------------------------

With the control and io blocks drawn, the io masters close 0.419 ns after CLK at ss_cold and
0.245 ns at ff_hot, against 0.255 and 0.158 ns with the schematics, so an input launched 0.5 ns
after the edge keeps 0.128 and 0.271 ns of margin (``make hold-sweep``, run 774eda8) against
0.266 and 0.348 ns. The clkf stage in the control and the io's own ck and ckb lines (about 42 fF
each) carry the delay. Every launch from 0.3 to 0.5 ns still captured correctly, but the hub's
0.5 ns launch now has half its former room at ss_cold. Two of the ten runs (launch 0.35 and 0.45 ns)
stopped at 80 ns with a timestep too small, after the edges they had measured, and the table says
so. The same fixes as for the access time, a shorter clock path to the io, would give it back.

Poly contacts under psdm in every drawn block
---------------------------------------------

The kit's licon.9 asks a poly contact to stay 0.11 um clear of psdm. Neither the sign-off deck nor
Magic's rules runs it, and 154 poly contacts across the five blocks lay under psdm or closer: each
block drew its PMOS implant as a band over whole regions (the n-well, a row's gap, a tap row out to
the cells' NMOS), and gate contacts sat inside those bands. Each band now ends 0.125 um past the
PMOS diffusion or tap it dopes wherever a gate contact lies beyond it, in pieces where a contact
sits beside or between strips, and one contact inside a PMOS band has a hole cut round it. ``layout/kit_rules.py`` runs the rule on every block.
The column's, control's and io's extractions came out the same and the power block's moved by
under 0.01 fF. The column's top tap row had set its outline with psdm 0.56 um past its top, so the
row decoder, which takes its height from that outline, is now 0.56 um shorter, and its extraction
moved by at most 0.31 fF (vdd to vss).
