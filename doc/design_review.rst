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
     - ``macro`` bench, row ``powerdown_current``, with CLK held low. The gate-level sequencer in that power-down is not
       built yet and stands in ``signoff/pending``.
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
     - ``wakeup`` bench (row ``wakeup_time``). The sequencer's own bench with EN pulsed in every state is not built yet.
   * - Reset raised PD and SLEEP together, so the footer opened under a wordline still high.
     - serious
     - Reset forces CLAMP, so SLEEP rises at once and PD only at the next edge.
     - The sequencer RTL. The sequencer bench and the recorded macro run with RST_N falling during a write at ff_hot are not
       built yet.
   * - The planted write-driver fault (a minimum-width driver) could not fail any row.
     - serious
     - The faults are the write driver's legs swapped, a cell with the pull-down at the access width, a missing contact in
       the column script and the sequencer releasing SLEEP before PD.
     - The missing contact is planted by ``signoff/column.toml`` and caught by LVS. The others are not built yet and
       stand in ``signoff/pending`` until the part each tests lands.
   * - VSSA needs 2 to 4 us to reach its sleep level at ff_hot, far longer than the first power-down window.
     - serious
     - The ``macro`` bench holds CLK low for 4.5 us and takes the current over the last 1 us.
     - ``macro`` bench, which prints ``vssa_sleep`` and ``vssa_drift`` over that microsecond. Still open: at ff_hot VSSA
       reached only 79 mV and moved 19.8 mV in the last microsecond, so the case is listed in ``signoff/pending``.
   * - The CPU budget left out the faults and the drawn column's own configuration.
     - minor
     - The budget is about 170 CPU minutes.
     - The CPU time of each bench is recorded beside the results in the README. The first full run took about 230 CPU
       minutes, most of it in the macro bench, and the overrun is listed in ``signoff/pending``.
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
     - The benches keep the rule. The sequencer bench that checks PD after such an edge is not built yet.
