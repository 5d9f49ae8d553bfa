Input hold sweep
================

Every input of the io block changes a given time (the launch) after each CLK edge, in both
directions, over four edges. Written by ``make hold-sweep`` (``scripts/hold_sweep.py``), which
runs ``benches/io_hold.sp`` at each corner and launch. Errors count wrong captures out of 88.
The margin is the data's arrival at the master's pass gates less the master's closing, both
from the CLK edge at the pin. The drawn blocks are simulated from their extractions
(``benches/sweeps.toml``). Run 774eda8 (make hold-sweep, 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Corner
     - Launch (ns)
     - Errors
     - Master closes (ns)
     - Data arrives (ns)
     - Margin (ns)
     - CPU (s)
     - Note
   * - ss_cold
     - 0.3
     - 0
     - 0.423
     - 0.350
     - -0.073
     - 36
     - 
   * - ss_cold
     - 0.35
     - 0
     - 0.424
     - 0.399
     - -0.025
     - 47
     - the transient stopped at 80 ns (timestep too small), so its errors cover the edges before that
   * - ss_cold
     - 0.4
     - 0
     - 0.419
     - 0.448
     - 0.029
     - 44
     - 
   * - ss_cold
     - 0.45
     - 0
     - 0.419
     - 0.498
     - 0.079
     - 38
     - the transient stopped at 80 ns (timestep too small), so its errors cover the edges before that
   * - ss_cold
     - 0.5
     - 0
     - 0.419
     - 0.547
     - 0.128
     - 45
     - 
   * - ff_hot
     - 0.3
     - 0
     - 0.245
     - 0.318
     - 0.073
     - 39
     - 
   * - ff_hot
     - 0.35
     - 0
     - 0.245
     - 0.367
     - 0.122
     - 38
     - the transient stopped at 80 ns (timestep too small), so its errors cover the edges before that
   * - ff_hot
     - 0.4
     - 0
     - 0.245
     - 0.416
     - 0.170
     - 40
     - 
   * - ff_hot
     - 0.45
     - 0
     - 0.245
     - 0.466
     - 0.221
     - 35
     - the transient stopped at 80 ns (timestep too small), so its errors cover the edges before that
   * - ff_hot
     - 0.5
     - 0
     - 0.245
     - 0.516
     - 0.271
     - 55
     - 
