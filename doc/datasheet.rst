AGORAM datasheet
================

AGORAM is a 256-bit synchronous SRAM hard macro on SKY130, organised as 16 words of 16 bits, with
a retention mode for a sensor hub that sleeps between sample bursts. It reads in 2.53 ns at the
slowest corner and keeps its data through power-down on 3 to 19 nA. Every block is
hand-written SPICE on the kit's 1.8 V devices, and a small SystemVerilog sequencer orders
power-down and wake-up.

In retention the periphery supply (VDDP) is cut off by PMOS headers, every wordline is clamped to
ground by the always-on SLEEP signal, and the array holds its data on a raised array ground
(VSSA). VSSA is set by a diode-connected NMOS footer that carries the array's own leakage, so it
needs no bias circuit. Raising VSSA back-biases every cell NMOS and puts the access devices at a
negative gate-source voltage, while each cell keeps a full inverter pair between its nodes.

Every figure quoted here names the run that made it. Run 69834c5 is a CI run, made by ``.ci/run``
on a clean clone of that commit. A later CI run on commit b3296d0, after changes to documents,
scripts and the pending list that left every generated deck the same, gave every figure
unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - CLK
     - in
     - both
     - Rising-edge clock, 50 MHz in every bench. Held low while the macro is off.
   * - CE, WE
     - in
     - VDDP
     - Access and write enable, captured at the rising edge.
   * - A[3:0]
     - in
     - VDDP
     - Word address, captured at the rising edge.
   * - D[15:0]
     - in
     - VDDP
     - Write data, captured at the rising edge.
   * - Q[15:0]
     - out
     - VDD
     - Read data, held until the next read, and 0 while SLEEP is high.
   * - EN
     - in
     - VDD
     - 1 keeps the macro awake. Must be launched by a flip-flop on CLK.
   * - RST_N
     - in
     - VDD
     - Asynchronous reset of the sequencer, into the state CLAMP.
   * - READY
     - out
     - VDD
     - High in the state ON.
   * - VDD, VSS
     - supply
     -
     - 1.62 to 1.98 V, -20 to 85 C.

The transistor macro ``agoram`` has the pins CLK, CE, WE, A, D, Q, PD, SLEEP, VDD and VSS. The
sequencer ``agoram_sequencer`` sits between it and the hub: it takes CLK, RST_N, EN and the hub's
CE, and drives PD, SLEEP, READY and the macro's CE. An input may stay high while the macro is off,
because every input meets an inverter before any pass gate.

Read and write
--------------

The input flip-flops capture A, D, CE and WE at the rising edge of CLK. A read precharges the
bitlines, raises one wordline once the address has settled, and fires the sense amplifiers from
the far end of a dummy wordline. Sense enable also ends the wordline pulse, and an SR latch holds
the result on Q until the next read. A write pulls one bitline of each column low during a
self-timed wordline pulse that ends long before CLK falls. When CLK falls, sense enable drops and
precharge restores the bitlines.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
     - Run
   * - Clock period
     - 20 ns (50 MHz) in every bench
     -
   * - Input launch after the rising edge
     - 0.5 ns in every bench. The input flip-flops keep 0.266 ns of hold margin at ss_cold and
       0.348 ns at ff_hot there (Input hold sweep, ``make hold-sweep``).
     - 48c2076
   * - Input setup before the rising edge
     - Not characterised. The benches launch every input 0.5 ns after the previous edge, which
       leaves 19.5 ns.
     -
   * - Read access, CLK to Q with 10 fF
     - 2.53 ns at ss_cold, 1.64 ns at tt
     - 69834c5
   * - Supply current at 50 MHz, alternating read and write, tt
     - 182 uA
     - 69834c5

Sleep and wake
--------------

The sequencer has four states. PD is the only output that EN reaches without a clock edge, so the
headers start to power the periphery as soon as the hub raises EN.

.. list-table::
   :header-rows: 1

   * - State
     - SLEEP
     - PD
     - READY
     - Next when EN is high
     - Next when EN is low
   * - OFF
     - 1
     - not EN
     - 0
     - ON
     - OFF
   * - ON
     - 0
     - 0
     - 1
     - ON
     - DRAIN
   * - DRAIN
     - 0
     - 0
     - 0
     - ON
     - CLAMP
   * - CLAMP
     - 1
     - 0
     - 0
     - ON
     - OFF

A wake starts when the hub launches EN just after an edge E0. PD falls at once, the headers power
the periphery and the footer pulls VSSA to ground during the rest of that cycle. At E1 the state
becomes ON, SLEEP falls, and the first access is taken at that same edge. A power-down takes three
edges from the one where EN is first seen low: the access taken there ends in DRAIN, CLAMP raises
SLEEP, and OFF raises PD a full cycle later. The figure below is drawn from the state table by
``scripts/timing_diagram.py`` (``make plots``). The hub wakes the macro, writes x into word 3 as
the first access at E1, reads it back at E2, and reads word 5 (y, kept through the sleep) at E3
while EN is already low. Delays are drawn larger than they are, and the grey spans are don't-care.

.. image:: plots/timing.png

The hub must keep these rules:

- EN is launched by a flip-flop on CLK, so it never changes near an edge.
- CLK is held low while the sequencer is in OFF. The sequencer gates its own clock, but each kit
  flip-flop left toggling would add about 1.2 uA at ff_hot, which is far more than the whole sleep
  current.
- After every reset, including the first one at power-on, the hub gives at least one CLK edge with
  RST_N high and EN low before it holds CLK low. Reset puts the sequencer in CLAMP, where PD is
  still 0, and only an edge takes it on to OFF. Without that edge the periphery stays powered and
  the array never gets its source bias.
- RST_N is held low across at least one CLK edge, as the hub's own flip-flops would hold it. PD
  then rises a full cycle or more after SLEEP. A shorter pulse between two edges still leaves PD
  low until the next edge, but that edge can come less than a cycle after SLEEP rose.
- EN rises at least 3.5 ns before the edge that takes the first access. Launched just after E0, as
  above, it leads E1 by 19.5 ns.

The 3.5 ns lead is the late wake of the wakeup bench, which starts from the collapsed sleep levels
and read its word correctly at all five corners in run 69834c5. At tt a read was still right with
1.75 ns of lead and wrong at 1.5 ns. The wake-up time, from EN to the first correct read, was at
most 23.11 ns (ss_cold) against 50 ns, and a write taken as the first access after a wake was read
back intact at every corner.

Figures
-------

The table below holds every row of the sign-off configurations, corner by corner, with the worst
figure and its margin to the specification's limit. The mismatch rows give mean minus three sigma
of 30 fixed-seed samples, or the sigma for the offset, and a row with two seeded decks gives the
worse one. Source says what was simulated:

- extracted column: the drawn column from its extraction, driven by the schematic decoder and
  control (``read_access`` and the column's own ``column_read``).
- schematic, extracted column: the whole macro with the extracted column in every one of its
  sixteen places and the other blocks as schematics (``wakeup``, with the sequencer's RTL in
  co-simulation). In ``macro`` and ``macro_short`` the sequencer is the flow's routed netlist on
  the kit's cell SPICE (gate-level sequencer). The hold bench is of this kind too, because its
  thirty schematic cells sit on the sleep levels of the power block and the extracted array.
- schematic: a block bench on schematic cells (``cell_snm``, ``cell_write``, ``sa_offset``).
- model, against the extracted column: the Python model fitted at the corner from block runs,
  with the extracted column simulated in the same bench.
- RTL or routed netlist: the sequencer's Icarus benches and its OpenROAD flow.

The table is written by ``scripts/datasheet_table.py`` from a sign-off run's
``spec/values.csv`` files, and is refreshed after a CI run with
``make datasheet RUN=<commit> SIGNOFF_DIR=<the run's build/signoff>``.

.. begin figures table
.. generated by scripts/datasheet_table.py from run 69834c5 (do not edit by hand)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Worst (corner)
     - Margin
     - Status
     - Source
     - Run
   * - function_tt
     - at least 512
     - 512
     -
     -
     -
     -
     - 512 (tt)
     - 0 bits
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - function
     - at least 512
     - 512
     - 512
     - 512
     - 512
     - 512
     - 512 (tt)
     - 0 bits
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - supply_current
     - at most 400
     - 182.2
     -
     -
     -
     -
     - 182.2 (tt)
     - 217.8 uA
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - access_time
     - at most 5
     - 1.64
     - 2.53
     - 1.28
     - 1.94
     - 2.10
     - 2.53 (ss_cold)
     - 2.47 ns
     - met
     - extracted column
     - 69834c5
   * - access_time_stretch
     - at most 3.5
     - 1.64
     -
     -
     -
     -
     - 1.64 (tt)
     - 1.86 ns
     - stretch, met
     - extracted column
     - 69834c5
   * - storage_node_rise
     - at most 300
     - 169.7
     - 128.0
     - 219.7
     - 166.6
     - 124.5
     - 219.7 (ff_hot)
     - 80.31 mV
     - met
     - extracted column
     - 69834c5
   * - bitline_split
     - at least 150
     - 946.1
     - 881.7
     - 1068.3
     - 973.3
     - 733.3
     - 733.3 (fs_cold)
     - 583.3 mV
     - stretch, met
     - extracted column
     - 69834c5
   * - sa_offset_sigma
     - at most 10
     - 5.97
     - 5.22
     - 7.34
     - 6.64
     - 5.09
     - 7.34 (ff_hot)
     - 2.66 mV
     - stretch, met
     - schematic
     - 69834c5
   * - read_snm, -20 C
     - at least 50
     - 372.6
     - 347.6
     - 373.8
     - 290.5
     - 371.4
     - 290.5 (sf_hot, -20 C)
     - 240.5 mV
     - met
     - schematic
     - 69834c5
   * - read_snm, 85 C
     - at least 50
     - 338.9
     - 331.9
     - 332.8
     - 268.8
     - 355.7
     - 268.8 (sf_hot, 85 C)
     - 218.8 mV
     - met
     - schematic
     - 69834c5
   * - write_trip, -20 C
     - at least 300
     - 610.0
     - 460.6
     - 708.6
     - 586.7
     - 399.8
     - 399.8 (fs_cold, -20 C)
     - 99.79 mV
     - met
     - schematic
     - 69834c5
   * - write_trip, 85 C
     - at least 300
     - 592.9
     - 452.3
     - 700.1
     - 580.0
     - 386.6
     - 386.6 (fs_cold, 85 C)
     - 86.62 mV
     - met
     - schematic
     - 69834c5
   * - powerdown_current
     - at most 2
     - 0.00361
     - 0.0031
     - 0.0191
     - 0.00714
     - 0.00308
     - 0.0191 (ff_hot)
     - 1.98 uA
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - powerdown_current_stretch
     - at most 0.5
     - 0.00361
     - 0.0031
     - 0.0191
     - 0.00714
     - 0.00308
     - 0.0191 (ff_hot)
     - 0.481 uA
     - stretch, met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - retained_bits
     - at least 256
     - 256
     - 256
     - 256
     - 256
     - 256
     - 256 (tt)
     - 0 bits
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - wakeup_time
     - at most 50
     - 22.07
     - 23.11
     - 21.73
     - 22.42
     - 22.47
     - 23.11 (ss_cold)
     - 26.89 ns
     - met
     - schematic, extracted column
     - 69834c5
   * - model_access_agreement
     - at most 15
     - 6.64
     - 4.17
     - 7.62
     - 5.24
     - 7.30
     - 7.62 (ff_hot)
     - 7.38 %
     - met
     - model, against the extracted column
     - 69834c5
   * - sequencer_bench
     - at most 0
     - 0
     -
     -
     -
     -
     - 0 (tt)
     - 0 failures
     - met
     - RTL
     - 69834c5
   * - sequencer_reset
     - at most 0
     - 0
     -
     -
     -
     -
     - 0 (tt)
     - 0 outputs
     - met
     - RTL
     - 69834c5
   * - sequencer_setup_slack
     - at least 0
     - 4.36
     -
     -
     -
     -
     - 4.36 (tt)
     - 4.36 ns
     - met
     - routed netlist
     - 69834c5
   * - sequencer_hold_slack
     - at least 0
     - 0.217
     -
     -
     -
     -
     - 0.217 (tt)
     - 0.217 ns
     - met
     - routed netlist
     - 69834c5
   * - sequencer_route_violations
     - at most 0
     - 0
     -
     -
     -
     -
     - 0 (tt)
     - 0 violations
     - met
     - routed netlist
     - 69834c5
   * - wake_write_bits
     - at least 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16 (tt)
     - 0 bits
     - met
     - schematic, extracted column
     - 69834c5
   * - function_short
     - at least 64
     - 64
     -
     -
     -
     -
     - 64 (tt)
     - 0 bits
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - vssa_drift
     - at most 1
     - 0.0132
     - 0.0009
     - 0.175
     - 0.0677
     - 0.0035
     - 0.175 (ff_hot)
     - 0.825 mV
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - vddp_drift
     - at most 1
     - 0.16
     - 0.0435
     - 0.138
     - 0.0784
     - 0.0648
     - 0.16 (tt)
     - 0.84 mV
     - met
     - schematic, extracted column, gate-level sequencer
     - 69834c5
   * - hold_margin
     - at least 100
     - 590.7
     - 513.7
     - 610.4
     - 488.7
     - 492.3
     - 488.7 (sf_hot)
     - 388.7 mV
     - met
     - schematic, extracted column
     - 69834c5
   * - hold_margin_fs_hot, 85 C
     - at least 100
     -
     -
     -
     -
     - 386.5
     - 386.5 (fs_cold, 85 C)
     - 286.5 mV
     - met
     - schematic, extracted column
     - 69834c5
   * - sense_margin_sigmas (goal)
     - at least 6
     - 158.4
     - 168.8
     - 145.5
     - 146.6
     - 144.0
     - 99.85 (worst over worst)
     - 93.85
     - met
     - extracted column and schematic
     - 69834c5
   * - column_split
     - at least 150
     - 775.0
     - 557.0
     - 1043.6
     - 664.4
     - 531.5
     - 531.5 (fs_cold)
     - 381.5 mV
     - met
     - extracted column
     - 69834c5

.. end figures table

Sense margin
------------

A read is safe when the bitline split at sense enable is many times the sense amplifier's offset
sigma. We state the margin as the split at sense enable (``bitline_split``, extracted column) over the amplifier's
offset sigma (``sa_offset_sigma``, 30 samples of the schematic amplifier). Corner by corner it is
144 to 169 sigma, and the worst split over the worst sigma, which is how the sign-off goal
``sense_margin_sigmas`` takes it, is 733.3 mV over 7.34 mV, or 99.8 sigma, against at least 6.

The split is far above the 150 mV that the plan aimed at, because sense enable is fired from the
far end of the dummy wordline through two gates and no delay chain is sized to the split. That
costs access time and bitline energy, not margin. The offset comes from the schematic amplifier,
so the drawn amplifier's wire imbalance (4.23 fF against 4.12 fF on its two inputs) is not in the
sigma yet.

Power-down current
------------------

The power-down current is taken by the macro bench with PD and SLEEP high, CLK low and every
other input high. The bench solves its operating point asleep, with each cell's high node held,
presets VSSA and VDDP to those levels after the clock stops, and releases them 3 us before a 1 us
window, over which it takes the current and the drift of both levels (project rows
``vssa_drift`` and ``vddp_drift``, at most 1 mV). It was 3.61 nA at tt and 19.1 nA at
ff_hot (1.98 V, 85 C) in run 69834c5, against the 2 uA limit and the 0.5 uA stretch row, and all
256 bits read back intact afterwards at every corner. The gate-level sequencer's own share, which
the bench meters apart, was 0.32 nA at tt and 4.0 nA at ff_hot.

The array sets the rest of the figure. The sleep-leakage bench meters each block's supply on the settled
levels (Sleep-state leakage, ``make sleep-leakage``, run 9194148), and the table below is taken
from it:

.. list-table::
   :header-rows: 1

   * - Block (nA)
     - tt
     - ff_hot
   * - array
     - 1.94
     - 12.51
   * - io (flip-flops and output isolation)
     - 0.79
     - 1.62
   * - decoder
     - 0.26
     - 0.46
   * - control
     - 0.14
     - 0.26
   * - power (headers, footer, buffers)
     - 0.03
     - 0.66
   * - total
     - 3.17
     - 15.51

The output isolation gates no longer dominate, because their SLEEP PMOS is hvt. The source bias
cuts the array's leakage by 14.1% at tt, 8.2% at ss_cold, 54.6% at ff_hot, 63.0% at sf_hot and
23.8% at fs and 85 C, against the same array with VSSA tied to ground. That is far below the 90%
aimed at. The off pull-up of each cell keeps VDD on its gate and source whatever VSSA does, and it
sets a floor that the bias cannot touch. Only a pull-up that leaks less (hvt, or a longer channel)
would cut more, and that changes the cell and its write margin. The split at fs_cold did not
finish, and both shortfalls stand in ``signoff/pending``.

Sleep levels and the footer's start-up
--------------------------------------

There is no feedback amplifier and no bias generator in AGORAM. The one self-biased node is VSSA.
Once PD rises and the footer switch lets go, the array's leakage charges VSSA from ground until
the diode-connected footer carries exactly that leakage. The ``vssa_settle`` bench shows this
start-up on the power block and the whole array, with SLEEP high from the start and PD rising
10 ns in. It runs for 10 ms, because VSSA moves on nanoamperes into the capacitance of the array
ground and of every cell's low node.

``make vssa-settling`` runs it at tt, ff_hot and ss_cold, two at a time, then at fs and 85 C, where
VSSA settles highest, and draws the plot below. The first three are run 8d29332, which took
12.6 CPU minutes (8 minutes of wall time), and fs at 85 C is run 6be7be6 on the same deck, which
took 3.7 CPU minutes. Each run held 1.83 GB. VSSA came to within 2 mV of the level at which the
macro bench's operating point puts it asleep (the sleep-leakage bench's at fs and 85 C), and every
cell kept its bit:

.. list-table::
   :header-rows: 1

   * - Corner
     - VSSA at 10 ms (mV)
     - 90% of it reached at
     - VSSA drift over the last 1 ms (mV)
     - VDDP at 10 ms (mV)
     - Cells kept
     - Analysis time (s)
   * - tt
     - 306.7
     - 2.23 ms
     - 0.007
     - 506.6
     - 256
     - 263
   * - ff_hot
     - 355.4
     - 56 us
     - 0.000
     - 234.7
     - 256
     - 250
   * - ss_cold
     - 320.9
     - 4.30 ms
     - 0.87
     - 483.6
     - 256
     - 225
   * - fs, 85 C
     - 490.5
     - 50 us
     - 0.000
     - 297.5
     - 256
     - 216

At ff_hot and at fs and 85 C VSSA is at its sleep level 0.1 ms after PD rises, while at tt and
ss_cold it takes a few milliseconds. The footer always starts from the same state, because the footer switch holds VSSA
at ground while PD is low, and from there VSSA rose smoothly to a single level at each corner.
Until VSSA has risen the array leaks as it would with VSSA at ground, which costs current, not
data.

.. image:: plots/vssa_settling.png

The bench has only the column periphery on VDDP, so its VDDP settles differently from the whole
macro's. Asleep, VDDP is held only by leakage and can settle at more than one level. The
sleep-leakage bench's VSSA agrees with the macro bench's within 4 mV, but its VDDP is 32 to
189 mV lower, and which state each bench reaches was not looked into. The levels that the macro
bench solves asleep, and on which it takes the power-down current, were (run 69834c5):

.. list-table::
   :header-rows: 1

   * - Level (mV)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - VSSA asleep
     - 304.9
     - 320.0
     - 353.5
     - 263.2
     - 323.1
   * - VDDP asleep
     - 565.2
     - 725.4
     - 273.2
     - 429.6
     - 644.6

Retention margin
----------------

The hold bench places thirty schematic cells with their own mismatch draws beside the power block
and the whole extracted array, on the sleep levels that the deck solves, with the wordline
clamped. VSSA settles highest at fs and 85 C (493 mV), and the hold margin is lowest there,
386.5 mV against at least 100 mV. The butterflies below are drawn by ``make plots`` from the hold
bench's traces in run 69834c5.

.. image:: plots/hold_butterfly.png

Read stability
--------------

The read butterflies have the wordline and both bitlines at the VDDP that the macro's own headers
give. Read SNM is weakest at sf and 85 C (fast NMOS, slow PMOS, 1.62 V), 268.8 mV against at least
50 mV, in run 69834c5. The plot is drawn by ``make plots`` from that run's curves.

.. image:: plots/read_butterfly.png

Wake-up waveforms
-----------------

``make wakeup-trace`` runs the wakeup bench at tt with its first wake written out and draws the
plot below. In run 8d29332 it took 2.6 CPU minutes and held 2.66 GB, and the wake-up time came
out at 22.07 ns, as in run 69834c5. The edge E0 is at 20 ns and E1 at 40 ns.

.. list-table::
   :header-rows: 1

   * - Event (tt)
     - Time (ns)
   * - EN rises, launched after E0
     - 20.61
   * - PD falls (sequencer output delay and buffer)
     - 21.64
   * - VSSA back under 30 mV
     - 22.10
   * - VDDP at 90% of VDD
     - 22.77
   * - SLEEP falls after E1
     - 41.11
   * - WL5 rises
     - 41.71
   * - SAE rises
     - 41.93
   * - WL5 falls, ended by SAE
     - 42.53
   * - Q correct (every bit within 10% of its rail)
     - 42.68

Note that Q is not valid when SLEEP falls. The isolation gates let go of Q at once, and the sense
latches show whatever state they powered up in (1 on both bits plotted here) until the first read
resolves about 1.2 ns later. The hub must take Q only after the access time.

.. image:: plots/wakeup.png

Drawn column
------------

The critical column is drawn by ``layout/agoram_column.py`` under the kit's ordinary logic rules.
It is 2.61 um wide, the pitch at which sixteen columns sit side by side, and 102.34 um tall, with
the sense amplifier, write driver and precharge at the bottom and the sixteen cells above. It is
clean in DRC and LVS, and every bench that reads or holds data simulates its extraction. The
picture (``make picture``) is cut into four pieces, from the bottom left to the top right.

.. image:: agoram_column.png

Model
-----

The Python model (``model/agoram_model.py``, described in ``doc/model.rst``) treats a read as a
chain of delays and the bitline as C_bit discharged by I_cell. The command bench ``model`` fits it
at each corner from block runs of its own and simulates the extracted column in the same command,
and the row ``model_access_agreement`` in the table above holds the two access times within 15%.
The model's split at SAE is 34 to 48% above the column's, because the cell current follows the
wordline's rise, so its margin in sigmas is optimistic by that ratio. The column's own split is
the one that the Sense margin section quotes.

The records too long for CI are model sweeps (``make model-sweeps``, commit 3768495). The
probability of a failed read stays below the model's 1e-12 floor over the whole supply and
temperature range, with the margin set by the cell current's spread. The array and the power
block draw 2.3 nA at tt up to 25 C and 13.7 nA at ff with 1.98 V and 85 C, against 15.8 nA for the
whole macro in the macro bench at ff_hot. The model leaves the io, decoder and control blocks out.

.. image:: model_bitline.png

.. image:: model_read_fail.png

.. image:: model_powerdown.png

Not covered yet
---------------

- The drawn sense amplifier's offset, and the leakage split at fs_cold.
- A column multiplexer and replica-bitline sense timing, which follow later.
