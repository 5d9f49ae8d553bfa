AGORAM datasheet
================

AGORAM is a 256-bit synchronous SRAM hard macro on SKY130, organised as 16 words of 16 bits, with
a retention mode for a sensor hub that sleeps between sample bursts. It reads in 3.12 ns at the
slowest corner and keeps its data through power-down on 0.2 nA at the typical corner and 16 nA at
the fast and hot one, sequencer included. Every block is
hand-written SPICE on the kit's 1.8 V devices, and a small SystemVerilog sequencer orders
power-down and wake-up.

In retention the periphery supply (VDDP) is cut off by PMOS headers, every wordline is clamped to
ground by the always-on SLEEP signal, and the array holds its data on a raised array ground
(VSSA). VSSA is set by a diode-connected NMOS footer that carries the array's own leakage, so it
needs no bias circuit. Raising VSSA back-biases every cell NMOS and puts the access devices at a
negative gate-source voltage, while each cell keeps a full inverter pair between its nodes.

Every figure quoted here names the run that made it. Run 4e4954f is a CI run, made by ``.ci/run``
on a clean clone of that commit, with the column and the four periphery blocks simulated from
their drawn layouts' extractions. Run 18baab8 is the same kind of run on the drawings as they are
now (see Drawn blocks), and the table of rows is written from it. Runs 69834c5 and b3296d0 are the
earlier CI runs, with the periphery as schematics.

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
     - 0.5 ns in every bench. The input flip-flops keep 0.128 ns of hold margin at ss_cold and
       0.271 ns at ff_hot there (Input hold sweep, ``make hold-sweep``, drawn blocks extracted).
     - 774eda8
   * - Input setup before the rising edge
     - Not characterised. The benches launch every input 0.5 ns after the previous edge, which
       leaves 19.5 ns.
     -
   * - Read access, CLK to Q with 10 fF
     - 3.12 ns at ss_cold, 2.01 ns at tt
     - 4e4954f
   * - Supply current at 50 MHz, alternating read and write, tt
     - 215 uA
     - 4e4954f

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
and read its word correctly at all five corners in run 4e4954f. At tt a read was still right with
1.75 ns of lead and wrong at 1.5 ns (with the schematic periphery). The wake-up time, from EN to
the first correct read, was at most 23.65 ns (ss_cold) against 50 ns, and a write taken as the first access after a wake was read
back intact at every corner.

Figures
-------

The table below holds every row of the sign-off configurations, corner by corner, with the worst
figure and its margin to the specification's limit. The mismatch rows give mean minus three sigma
of 30 fixed-seed samples, or the sigma for the offset, and a row with two seeded decks gives the
worse one. Source says what was simulated:

- extracted column and periphery: the drawn column and the drawn row decoder, control, io and
  power blocks, each from its extraction (``read_access``, and the whole macro in ``macro``,
  ``macro_short`` and ``wakeup``). In ``wakeup`` the sequencer is its RTL in co-simulation, and in
  ``macro`` and ``macro_short`` the flow's routed netlist on the kit's cell SPICE (gate-level
  sequencer). Only the top's own wiring is an estimate, the sleep line's 10 fF.
- extracted column, or an extracted leaf: one drawn block alone in its own configuration, driven
  through kit buffers (``column_read``, ``sa_offset_drawn``, ``decoder_wordline``,
  ``control_sae``, ``io_flop``, ``power_up``).
- extracted column and power block: the hold bench's thirty schematic cells on the sleep levels
  of the extracted power block and array.
- schematic: a block bench on schematic cells (``cell_snm``, ``cell_write``, ``sa_offset``).
- model, against the extracted column and periphery: the Python model fitted at the corner from
  block runs, with the extracted column and periphery simulated in the same bench.
- RTL or routed netlist: the sequencer's Icarus benches and its OpenROAD flow.

The table is written by ``scripts/datasheet_table.py`` from a sign-off run's
``spec/values.csv`` files, and is refreshed after a CI run with
``make datasheet RUN=<commit> SIGNOFF_DIR=<the run's build/signoff>``.

.. begin figures table
.. generated by scripts/datasheet_table.py from run 18baab8 (do not edit by hand)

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
     - extracted column and periphery, gate-level sequencer
     - 18baab8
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
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - supply_current
     - at most 400
     - 215.0
     -
     -
     -
     -
     - 215.0 (tt)
     - 185.0 uA
     - met
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - access_time
     - at most 5
     - 2.01
     - 3.12
     - 1.56
     - 2.38
     - 2.56
     - 3.12 (ss_cold)
     - 1.88 ns
     - met
     - extracted column and periphery
     - 18baab8
   * - access_time_stretch
     - at most 3.5
     - 2.01
     -
     -
     -
     -
     - 2.01 (tt)
     - 1.49 ns
     - stretch, met
     - extracted column and periphery
     - 18baab8
   * - storage_node_rise
     - at most 300
     - 173.6
     - 131.7
     - 224.7
     - 170.8
     - 128.0
     - 224.7 (ff_hot)
     - 75.32 mV
     - met
     - extracted column and periphery
     - 18baab8
   * - bitline_split
     - at least 150
     - 1082.4
     - 1039.5
     - 1189.7
     - 1088.6
     - 853.8
     - 853.8 (fs_cold)
     - 703.8 mV
     - stretch, met
     - extracted column and periphery
     - 18baab8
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
     - 18baab8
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
     - 18baab8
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
     - 18baab8
   * - write_trip, -20 C
     - at least 300
     - 610.0
     - 460.5
     - 708.8
     - 587.0
     - 399.7
     - 399.7 (fs_cold, -20 C)
     - 99.73 mV
     - met
     - schematic
     - 18baab8
   * - write_trip, 85 C
     - at least 300
     - 593.3
     - 452.4
     - 700.0
     - 579.9
     - 386.7
     - 386.7 (fs_cold, 85 C)
     - 86.73 mV
     - met
     - schematic
     - 18baab8
   * - powerdown_current
     - at most 2
     - 0.000199
     - 5.52e-05
     - 0.0156
     - 0.00402
     - 1.01e-05
     - 0.0156 (ff_hot)
     - 1.98 uA
     - met
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - powerdown_current_stretch
     - at most 0.5
     - 0.000199
     - 5.52e-05
     - 0.0156
     - 0.00402
     - 1.01e-05
     - 0.0156 (ff_hot)
     - 0.484 uA
     - stretch, met
     - extracted column and periphery, gate-level sequencer
     - 18baab8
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
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - wakeup_time
     - at most 50
     - 22.54
     - 23.65
     - 22.02
     - 22.98
     - 23.02
     - 23.65 (ss_cold)
     - 26.35 ns
     - met
     - extracted column and periphery, sequencer RTL
     - 18baab8
   * - model_access_agreement
     - at most 15
     - 8.41
     - 7.39
     - 6.21
     - 7.33
     - 9.56
     - 9.56 (fs_cold)
     - 5.44 %
     - met
     - model, against the extracted column and periphery
     - 18baab8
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
     - 18baab8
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
     - 18baab8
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
     - 18baab8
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
     - 18baab8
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
     - 18baab8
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
     - extracted column and periphery, sequencer RTL
     - 18baab8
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
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - vssa_drift
     - at most 1
     - 0.0039
     - 0.0
     - 0.0267
     - 0.0834
     - 0.0015
     - 0.0834 (sf_hot)
     - 0.917 mV
     - met
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - vddp_drift
     - at most 1
     - 0.0077
     - 0.0038
     - 0.512
     - 0.382
     - 0.0115
     - 0.512 (ff_hot)
     - 0.488 mV
     - met
     - extracted column and periphery, gate-level sequencer
     - 18baab8
   * - hold_margin
     - at least 100
     - 587.7
     - 514.2
     - 609.1
     - 487.3
     - 491.9
     - 487.3 (sf_hot)
     - 387.3 mV
     - met
     - extracted column and power block
     - 18baab8
   * - hold_margin_fs_hot, 85 C
     - at least 100
     -
     -
     -
     -
     - 377.5
     - 377.5 (fs_cold, 85 C)
     - 277.5 mV
     - met
     - extracted column and power block
     - 18baab8
   * - sense_margin_sigmas (goal)
     - at least 6
     - 181.2
     - 199.0
     - 162.0
     - 163.9
     - 167.6
     - 116.3 (worst over worst)
     - 110.3
     - met
     - extracted column and periphery and schematic
     - 18baab8
   * - column_split
     - at least 150
     - 744.6
     - 534.4
     - 1003.6
     - 637.2
     - 510.9
     - 510.9 (fs_cold)
     - 360.9 mV
     - met
     - extracted column
     - 18baab8
   * - drawn_sa_offset_sigma
     - at most 10
     -
     -
     - 10.88
     -
     -
     - 10.88 (ff_hot)
     - -0.878 mV
     - stretch, not met
     - extracted column
     - 18baab8
   * - wordline_rise
     - at most 0.5
     - 0.274
     - 0.4
     - 0.219
     -
     -
     - 0.4 (ss_cold)
     - 0.1 ns
     - met
     - extracted row decoder
     - 18baab8
   * - sae_delay
     - at most 0.45
     - 0.23
     - 0.345
     - 0.184
     -
     -
     - 0.345 (ss_cold)
     - 0.105 ns
     - met
     - extracted control
     - 18baab8
   * - io_hold_margin
     - at least 0.2
     - 0.315
     - 0.247
     - 0.344
     -
     -
     - 0.247 (ss_cold)
     - 0.0465 ns
     - met
     - extracted io
     - 18baab8
   * - vddp_rise
     - at most 2.5
     - 1.20
     - 1.87
     - 1.33
     -
     -
     - 1.87 (ss_cold)
     - 0.634 ns
     - met
     - extracted power block
     - 18baab8

.. end figures table

Sense margin
------------

A read is safe when the bitline split at sense enable is many times the sense amplifier's offset
sigma. We state the margin as the split at sense enable (``bitline_split``, extracted column) over the amplifier's
offset sigma (``sa_offset_sigma``, 30 samples of the schematic amplifier). Corner by corner it is
162 to 199 sigma in run 4e4954f, and the worst split over the worst sigma, which is how the
sign-off goal ``sense_margin_sigmas`` takes it, is 853.8 mV over 7.34 mV, or 116.3 sigma, against
at least 6.

The split is far above the 150 mV that the plan aimed at, because sense enable is fired from the
far end of the dummy wordline through two gates and no delay chain is sized to the split. That
costs access time and bitline energy, not margin. The drawn amplifier, run with the same
bisection on the extracted column (``sa_offset_drawn``), has a larger sigma: 9.45 mV at tt, 8.65
at ss_cold, 10.89 at ff_hot, 9.96 at sf_hot and 8.69 at fs_cold (``make drawn-sa-offset``, commit
ac3a243), because its devices are drawn as 1 um fingers, whose kit mismatch is larger. It misses
the 10 mV of ``sa_offset_sigma`` at ff_hot (10.88 mV in run 4e4954f, a stretch row of the
column's configuration), and the margin with it is still 853.8 mV over 10.89 mV, or 78 sigma.

Power-down current
------------------

The power-down current is taken by the macro bench with PD and SLEEP high, CLK low and every
other input high, with gmin at 1e-15 S, because ngspice's default of 1e-12 S across every junction
adds about 9 pA a cell, more than a cell leaks at tt or cold. The bench solves its operating point
asleep, with each cell's high node held, presets VSSA and VDDP to those levels after the clock
stops, and releases them 30 us before a 1 us window, over which it takes the current and the drift
of both levels (project rows ``vssa_drift`` and ``vddp_drift``, at most 1 mV). In run 18baab8 it
was 0.199 nA at tt, 0.055 at ss_cold, 15.6 at ff_hot (1.98 V, 85 C), 4.02 at sf_hot and 0.010 at
fs_cold, against the 2 uA limit and the 0.5 uA stretch row, and all 256 bits read back intact
afterwards at every corner. The gate-level sequencer's own share was 0.088 nA at tt and 3.74 nA at
ff_hot. At the cold corners the window still reads tens of picoamperes low, because some nodes of
the sleeping periphery take far longer than 30 us to settle at these currents (at fs_cold the
figure is under the sequencer's own share).

The settled split by block comes from the operating point of the sleep-leakage bench, which meters
each block's supply (Sleep-state leakage, ``make sleep-leakage``, run 18baab8, with every block
extracted and the sequencer left out):

.. list-table::
   :header-rows: 1

   * - Block (nA)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - array
     - 0.059
     - 0.006
     - 10.723
     - 2.856
     - 0.010
   * - io (flip-flops and output isolation)
     - 0.037
     - 0.007
     - 0.666
     - 0.189
     - 0.009
   * - decoder
     - 0.000
     - 0.000
     - 0.081
     - 0.081
     - 0.000
   * - control
     - 0.002
     - 0.000
     - 0.048
     - 0.040
     - 0.001
   * - power (headers, footer, buffers)
     - 0.006
     - 0.001
     - 0.681
     - 0.080
     - 0.001
   * - total
     - 0.105
     - 0.015
     - 12.199
     - 3.247
     - 0.020

The array sets the figure at the hot corners. The source bias cuts its leakage by 79.7% at tt,
91.0% at ss_cold, 58.5% at ff_hot, 72.6% at sf_hot, 81.0% at fs_cold and 25.0% at fs and 85 C,
against the same array with VSSA tied to ground. At the hot corners the off pull-up of each cell,
with VDD on its gate and source whatever VSSA does, sets a floor that the bias cannot touch. hvt
pull-ups cut the array's share at ff_hot from 10.7 to 4.4 nA, but at ss_cold the hold bench no
longer gave a figure with them, so the cell keeps its standard pull-ups (design notes).

What a hub gains is best seen against the register file that AGORAM replaces. The macro bench holds
two of the kit's sky130_fd_sc_hd__dfxtp_1, one storing 0 and one 1 with their clock low, and scales
them to 256 flops:

.. list-table::
   :header-rows: 1

   * - Corner
     - AGORAM asleep (nA)
     - 256 dfxtp_1 (nA)
     - Ratio
   * - tt
     - 0.199
     - 2.22
     - 11.1
   * - ss_cold
     - 0.055
     - 0.64
     - 11.6
   * - ff_hot
     - 15.6
     - 59.2
     - 3.8
   * - sf_hot
     - 4.02
     - 16.7
     - 4.1
   * - fs_cold
     - 0.010
     - 0.62
     - 61.7

The figures are from run 18baab8. The register file also needs its read multiplexer, which is
left out. The ratio is short of the 10 aimed at at the hot corners, and the cold ratios read high
with the window's low reading. The cut and the ratio stand in ``signoff/pending``.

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
clamped. VSSA settles highest at fs and 85 C (491 mV in the sleep-leakage run 46e924c), and the
hold margin is lowest there,
377.5 mV against at least 100 mV. The butterflies below are drawn by ``make plots`` from the hold
bench's traces in run 4e4954f.

.. image:: plots/hold_butterfly.png

Read stability
--------------

The read butterflies have the wordline and both bitlines at the VDDP that the macro's own headers
give. Read SNM is weakest at sf and 85 C (fast NMOS, slow PMOS, 1.62 V), 268.8 mV against at least
50 mV, in run 4e4954f. The plot is drawn by ``make plots`` from that run's curves.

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

Drawn blocks
------------

Every block of the macro is drawn by its own klayout.db script under the kit's ordinary logic
rules, clean in DRC (the kit's KLayout deck and Magic's full rules) and LVS, and every bench of the
macro simulates its extraction. Of the kit rules that neither of those runs, the project's own check
(``layout/kit_rules.py``) finds licon.15, licon.9 (a poly contact 0.11 um clear of psdm) and the
implant enclosures nsd.5a/5b and psd.5a/5b met in every block. The control block's npc and the io
strip's tap ends were redrawn for those rules after run 4e4954f, and every block's psdm for licon.9
after run d8c6d55. Of the extractions, only capacitances moved: four of the io's by at most 1.6 aF,
the row decoder's (now 0.56 um shorter, with the column's outline) by at most 0.31 fF and the power
block's by under 0.01 fF. The table of rows above is written from run 18baab8, which simulates
these drawings; against run 4e4954f it moved only powerdown_current at tt, ss_cold and fs_cold
(0.199, 0.0552 and 0.0101 nA against 0.203, 0.0602 and 0.0134), the drifts at the cold corners by
at most 0.0001 mV, write_trip by 0.1 to 0.3 mV (its bench runs the cell on the extracted power
block) and bitline_split at sf_hot by 0.1 mV. Each leaf is drawn in the column's y coordinates for
the architecture's floorplan, so that the whole macro can be assembled beside the sixteen columns.

.. list-table::
   :header-rows: 1

   * - Block
     - Outline (um)
     - Its own row on the extraction (run 18baab8)
   * - column (``layout/agoram_column.py``)
     - 2.61 x 101.78, sixteen side by side
     - bitline split at least 150 mV: 510.9 mV at fs_cold
   * - row decoder (``layout/agoram_row_decoder.py``)
     - 11.26 x 101.78
     - wlp to the selected wordline at 90%, at most 0.5 ns: 0.400 ns at ss_cold
   * - control (``layout/agoram_control.py``)
     - 12.45 x 30.00
     - dummy wordline to SAE, at most 0.45 ns: 0.345 ns at ss_cold
   * - io (``layout/agoram_io.py``)
     - 65.25 x 17.53
     - hold margin at a 0.5 ns launch, at least 0.2 ns: 0.247 ns at ss_cold
   * - power (``layout/agoram_power.py``)
     - 10.70 x 102.34
     - PD falling to VDDP at 90%, at most 2.5 ns: 1.866 ns at ss_cold

The column and the four leaves take 8,041 um2 before the top's straps. The whole macro, assembled
with its LEF and its own extraction, is not built yet. The column's picture (``make picture``) is
cut into four pieces, from the bottom left to the top right, and the leaves stand beside it, left
to right: power, row decoder, the column, control and io.

.. image:: agoram_column.png

.. image:: agoram_leaves.png

Model
-----

The Python model (``model/agoram_model.py``, described in ``doc/model.rst``) treats a read as a
chain of delays and the bitline as C_bit discharged by I_cell. The command bench ``model`` fits it
at each corner from block runs of its own and simulates the extracted column in the same command,
and the row ``model_access_agreement`` in the table above holds the two access times within 15%.
The model's split at SAE is 34 to 48% above the column's, because the cell current follows the
wordline's rise, so its margin in sigmas is optimistic by that ratio. The column's own split is
the one that the Sense margin section quotes.

The records too long for CI are model sweeps (``make model-sweeps``, commit e73a87a, gmin at
1e-15). The probability of a failed read stays below the model's 1e-12 floor over the whole supply
and temperature range, with the margin set by the cell current's spread. The array and the power
block draw 0.08 nA at tt and 25 C, 4.1 nA at tt and 85 C and 11.2 nA at ff with 1.98 V and 85 C,
against 15.6 nA for the whole macro in the macro bench at ff_hot (run 4e4954f). The model leaves
the io, decoder and control blocks and the sequencer out.

.. image:: model_bitline.png

.. image:: model_read_fail.png

.. image:: model_powerdown.png

Not covered yet
---------------

- The whole macro assembled from the drawn blocks, its LEF and its own extraction. Until then the
  access and sleep figures come from the blocks' own extractions joined by the top netlist, with
  the sleep line's wire estimated.
- A column multiplexer and replica-bitline sense timing, which follow later.
