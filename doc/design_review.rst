Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the plan. Each finding below
was shown by a concrete case. The plan was fixed before design work started, and the table keeps the case, its severity,
the fix and what covers it now. A second reading of the plan and the specification (nothing simulated) added the last two
cases.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A write held until CLK fell overlapped transparent-low input latches, so word 0 could take the next word's data.
     - serious
     - Rising-edge flip-flops on A, D, CE and WE, and self-timed wordline and write pulses that end long before CLK falls.
     - ``macro`` bench at every corner (rows ``function_tt`` and ``function``): inputs change 0.5 ns after the edge,
       adjacent words get opposite data, and every write is followed by a read of the next word.
   * - The sequencer was clocked through power-down, and each kit flip-flop draws about 1.2 uA at 50 MHz and ff_hot.
     - serious
     - CLK is held low while the macro is off, and the sequencer gates its own clock.
     - ``macro`` bench, row ``powerdown_current``, with CLK held low and the routed sequencer as kit cells on VDD
       (19.1 nA at ff_hot, 4.0 nA of it in the sequencer, run fcc0916).
   * - The skew corners were read the wrong way round (sf is fast NMOS with slow PMOS in this kit).
     - serious
     - Reads are judged at sf_hot and writes at fs_cold, and read SNM sets the cell's sizes.
     - ``cell_snm`` and ``cell_write``, 30 mismatch samples at all five corners (rows ``read_snm`` and ``write_trip``).
   * - A 100 mV split over a 15 mV offset sigma left no room for a 13% error on a 30-sample sigma.
     - serious
     - Sense-amp input pair of 1.6 um2 a device (the kit's size factor makes the plain mismatch rule read low), a chain started from the far end of a dummy wordline, and a 150 mV split.
     - ``read_access`` at all corners (row ``bitline_split``), ``sa_offset`` with 30 samples (row ``sa_offset_sigma``)
       and the goal ``sense_margin_sigmas``.
   * - Wake-up from DRAIN or CLAMP went through OFF, and from OFF took two cycles, about 43 ns.
     - serious
     - EN reaches PD directly, every state goes to ON at the next edge when EN is high, and the first access is taken there.
     - ``wakeup`` bench (row ``wakeup_time``), and the ``sequencer`` bench, which pulses EN high and low for one cycle
       in every state (row ``sequencer_bench``).
   * - Reset raised PD and SLEEP together, so the footer opened under a wordline still high.
     - serious
     - Reset forces CLAMP, so SLEEP rises at once and PD only at the next edge.
     - The ``sequencer`` bench, which resets in every state and checks that PD rises at least a cycle after SLEEP
       (row ``sequencer_bench``), and ``make reset-write``, a recorded macro run with RST_N falling during a write at
       ff_hot and all 16 words read back, in the README.
   * - The planted write-driver fault (a minimum-width driver) could not fail any row.
     - serious
     - The faults are the write driver's legs swapped, a cell with the pull-down at the access width, a missing contact in
       the column script and the sequencer releasing SLEEP before PD.
     - The missing contact is planted by ``signoff/column.toml`` and caught by LVS. In ``signoff/agoram.toml`` SLEEP
       released before PD is caught by ``sequencer_bench``, the cell's pull-downs at the access width in its netlist and
       drawing by ``storage_node_rise`` (the netlist alone is a listed miss at ``read_snm``), and a write pulse left on
       during reads by ``function_short``. The write driver's legs swapped was not built; the write-pulse slip took
       its place as the second circuit fault.
   * - VSSA needs 2 to 4 us to reach its sleep level at ff_hot, far longer than the first power-down window.
     - serious
     - The ``macro`` bench holds CLK low for 4.5 us and takes the current over the last 1 us.
     - ``macro`` bench, which prints ``vssa_sleep`` and ``vssa_drift`` over that microsecond. The dwell alone did not
       reach the bias, so the bench now presets VSSA and VDDP to their solved sleep levels (see Review of the first whole macro).
   * - The CPU budget left out the faults and the drawn column's own configuration.
     - minor
     - The budget is about 170 CPU minutes.
     - The CPU time and peak memory of each bench are recorded beside the results in the README (see Review of the first whole macro).
   * - An input held high could feed VDDP through a pass gate while VDDP is off.
     - minor
     - Every input meets an inverter before any pass gate.
     - ``macro`` bench, which holds every input high through power-down and prints ``vddp_sleep``.
   * - A write taken as the first access after wake-up could be cut short, because SLEEP falls after the edge that starts
       the pulse.
     - serious
     - The end of the wordline and write pulses is timed from the dummy wordline, so a late start still gives a full pulse.
     - ``wakeup`` bench, a wake whose first access is a write of one word, read back at the next edge (project row
       ``wake_write_bits``).
   * - A reset during sleep with CLK held low leaves the sequencer in CLAMP with PD low, so the periphery stays on and the
       array loses its source bias.
     - serious
     - After every reset the hub must give at least one CLK edge with RST_N high and EN low before it holds CLK low. The
       rule is stated under Ports in the README.
     - The benches keep the rule, and the ``sequencer`` bench checks that PD is 1 after a reset and one edge with EN low,
       in every state.

Review of the first whole macro
-------------------------------

The first whole macro (run 4f6935e) was read and partly rerun by reviewers with the same brief.
Their findings 11 to 20 are below, with the fix made here and what now covers each. The figures
that these benches give are in the README under Results, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Retention was judged after a 4.5 us dwell, with VSSA still near ground (-12.7 mV at tt, 79 mV at ff_hot) against
       settled levels of 318 and 378 mV.
     - serious
     - The macro bench solves its operating point asleep, presets VSSA and VDDP to those levels after the clock stops,
       releases them 3 us before a 1 us window, and reads all 16 words back after the wake. The pattern read back is
       the inverse that the same run wrote.
     - ``macro`` at every corner: ``powerdown_current`` and ``retained_bits`` on the settled bias, and the project rows
       ``vssa_drift`` and ``vddp_drift`` (at most 1 mV over the window).
   * - No retention margin with mismatch, and no bench at fs and 85 C, where VSSA settles highest.
     - serious
     - ``hold_margin``: thirty cells under test beside the power block and the whole array in one deck, on the sleep
       levels that the deck solves, wordlines clamped. Each deck gives the mean minus three sigma of its thirty cells.
     - Project rows ``hold_margin`` (every corner) and ``hold_margin_fs_hot`` (fs_cold at 85 C), two seeded decks a
       corner. The bench also prints ``array_kept``, the array's cells that still hold the pattern.
   * - write_trip was 296.6 mV at fs, 1.62 V, 85 C, and the cell benches drove the wordline at VDD.
     - serious
     - Every cell device 1.5 times wider at the same length (cell ratio 2, pull-up ratio 1.53). ``cell_write`` takes its
       wordline from VDDP behind the power block and ``cell_snm`` from the unloaded VDDP.
     - Locked rows ``write_trip`` and ``read_snm`` at five corners and both ends of the temperature range.
   * - read_access put one cell's read current through the footer, where the macro puts sixteen.
     - serious
     - The fifteen other columns are cut-down columns on the bench's two words, each with a cell on both wordlines, the
       merged junctions of the other access devices, the extracted bitline wire, and its own precharge, write driver
       and sense amplifier. The bench prints ``vssa_rise``.
     - ``read_access`` at every corner (rows ``storage_node_rise``, ``access_time``, ``bitline_split``).
   * - The late wake and the first-write wake followed short dwells with VDDP still high.
     - serious
     - Both dwells now preset VSSA and VDDP to their solved sleep levels before the clock restarts, so both wakes start
       from the collapsed periphery.
     - ``wakeup`` at every corner (rows ``wakeup_time`` and ``wake_write_bits``). The late wake's 3.5 ns EN lead is
       stated as the hub's minimum in the datasheet's Sleep and wake section.
   * - CI took 42 minutes against 30, and each whole-macro run held about 2.45 GB.
     - serious
     - The KLU solver, the hold bench's thirty cells a deck in place of thirty decks, and the cheaper macro bench set
       out in the design notes. Every generated deck prints its CPU time and peak size, and
       ``scripts/bench_costs.py`` sums them from a run.
     - The recorded CI run in the README, with each bench's CPU time and peak memory: run b42c3bc took 19 min 19 s on
       8 cores and 136.8 CPU minutes.
   * - sa_offset started every decision holding 0.
     - minor
     - Each sample finds its offset from both held values of the SR latch and keeps the worse.
     - ``sa_offset`` (row ``sa_offset_sigma``).
   * - The input flip-flops' hold margin was not measured.
     - minor
     - The io clock stage is tapered from the clkf driver to 6/3 and then 8/4 um.
     - ``make hold-sweep``, recorded in ``doc/hold_sweep.rst``: 0.266 ns of margin at ss_cold and 0.348 ns at ff_hot
       with the inputs launched 0.5 ns after the edge.
   * - SAE fires from the dummy wordline through two gates, so no chain is sized to the split.
     - minor
     - Not a failure of any row. The model is to show the split from the cell current, the bitline capacitance and the
       SAE delay, and the datasheet to state the sense margin in sigmas.
     - The ``model`` bench prints the split from I_cell, C_bit and the split time, and the margin in offset sigmas, at
       every corner (``doc/model.rst``, commit 3768495): 1099 to 1453 mV and 149 to 171 sigmas, against 742 to 1083 mV
       split by the extracted column. The datasheet's Sense margin section gives the column's split over the offset
       sigma at each corner (144 to 169 sigma in run b42c3bc).
   * - The sixteen output isolation NORs' standard-threshold PMOS set the power-down current (0.49 of 0.61 uA at
       ff_hot).
     - serious
     - The NOR's PMOS on SLEEP is hvt, with the reason beside it. ``sleep_leakage`` meters each block's supply on the
       settled levels and runs the array again with VSSA at ground for the source bias's cut.
     - ``macro`` row ``powerdown_current`` and its stretch row on the settled bias, and ``make sleep-leakage``,
       recorded in ``doc/sleep_leakage.rst``. The datasheet's Power-down current section says what sets the figure.
       The cut is far below the 90% aimed at, and stands in ``signoff/pending``.

Review of the built specification
---------------------------------

With every row met and the column drawn, the built design and the plan's stages 4 to 6 were read
again by a reviewer, and ``.ci/run`` and a few sleep decks were rerun. Findings 23, 24, 26, 28 and
29 are fixed or measured in the stage that draws the periphery. Findings 21, 22, 25 and 27 belong to
later stages and are listed with the stage that takes them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - 21. A Liberty view of the macro cannot be checked within CI: about 150 whole-macro transients a
       corner, and the asleep leakage cannot meet the arcs check's factor from a short run.
     - serious
     - The model writes the Liberty from block benches that CI already runs, the integration run reads it, and
       signoff's arcs check on the macro's extraction is a recorded make target.
     - Stage 5 (views and integration). Not built yet.
   * - 22. CI goes over its CPU budget as blocks are drawn.
     - serious
     - Each new configuration and bench gets a line in the README's cost table, and the whole stays near
       150 CPU minutes.
     - Stage 4 for the leaves drawn so far: the README's cost table has the four leaf configurations and the
       drawn amplifier's offset row. The whole macro's configuration is the next step of stage 4.
   * - 23. Eight whole-macro runs at once hold 22 of 24 GB, and a periphery drawn in many fingers pushes a run
       toward 3 GB.
     - serious
     - ``make test`` gives ``signoff run -j`` the count of 3 GB runs that the machine's memory holds, at most one
       a core. The leaves fold a device only where the layout needs it.
     - ``make test`` (7 runs at once on this machine's 23 GB). The macro with every leaf drawn has 3,169 kit
       devices against 3,126 with the schematic periphery (1.4% more).
   * - 24. A capacitance-only extraction cannot see the drop along the drawn VSSA lane, about 7.5 mV on a read of
       the far word at ff_hot.
     - minor
     - The column's VSSA lane widens to 1.11 um between the via pads (7.9 ohm over the array), and each lane's drop
       is worked by hand from the drawn widths.
     - The design notes, section VSSA drop along a column: 1.8 mV on VSSA and at most 2.8 mV on VDDP in a column.
       The straps of the top are added with the whole macro's assembly.
   * - 25. A replica bitline cannot time a 150 mV split on a 16-cell bitline (18 to 35 ps).
     - serious
     - Replica timing moves to the 64-row organisation, where the bitline is about four times slower.
     - Stage 6 (modes and the taller organisation). Not built yet.
   * - 26. The top's LVS fails on its own schematic: ``cwire_slp`` in the top and ``cwire`` in each wordline driver
       are ideal capacitors.
     - minor
     - Cells hold devices only. The wire estimates moved into ``benches/wire_estimates.inc``, which the decks
       include. The wordline estimates left it when the decoder was drawn, and it now holds only the sleep line.
     - ``tests/test_generated.py`` (no ideal element in ``cells/``, and every macro deck puts the sleep wire on the
       macro), and LVS of each drawn leaf.
   * - 27. Q is not known after a wake until the first read, because the SR latch sits on VDDP.
     - minor
     - The Verilog model and the datasheet give Q as unknown from a wake until the first read.
     - Stage 5 (the Verilog model). Not built yet.
   * - 28. Sleep leakage at tt and the cold corners is ngspice's gmin (about 9 pA a cell), not the devices.
     - serious
     - ``.options gmin=1e-15`` in ``sleep_leakage``, the model's leakage deck and the ``macro`` bench.
     - ``macro`` row ``powerdown_current`` at every corner, ``make sleep-leakage`` (``doc/sleep_leakage.rst``) and
       the model's power-down in ``make model-sweeps``.
   * - 29. The sleeping macro beats the flop register file it replaces by only 5 to 7 times at ff_hot.
     - serious
     - The ``macro`` bench holds two kit flops through the power-down window and prints ``flop_file_current`` and
       ``flop_ratio``. hvt pull-ups were tried and not kept (design notes).
     - ``macro`` at every corner. The ratio is about 4, against the 10 aimed at, and stands in
       ``signoff/pending`` with its figures.
   * - 30. The sign-off DRC skips licon.9, and 154 poly contacts lay under or near psdm.
     - serious
     - psdm stops 0.11 um short of every poly contact in all five blocks.
     - ``tests/test_kit_rules.py``: licon.9 at zero on each block.
