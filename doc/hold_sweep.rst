Input hold sweep
================

Every input of the io block changes a given time (the launch) after each CLK edge, in both
directions, over four edges. Written by ``make hold-sweep`` (``scripts/hold_sweep.py``), which
runs ``benches/io_hold.sp`` at each corner and launch. Errors count wrong captures out of 88.
The margin is the data's arrival at the master's pass gates less the master's closing, both
from the CLK edge at the pin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Launch (ns)
     - Errors
     - Master closes (ns)
     - Data arrives (ns)
     - Margin (ns)
     - CPU (s)
   * - ss_cold
     - 0.3
     - 0
     - 0.255
     - 0.322
     - 0.067
     - 29
   * - ss_cold
     - 0.35
     - 0
     - 0.255
     - 0.372
     - 0.117
     - 28
   * - ss_cold
     - 0.4
     - 0
     - 0.255
     - 0.422
     - 0.167
     - 32
   * - ss_cold
     - 0.45
     - 0
     - 0.255
     - 0.472
     - 0.216
     - 27
   * - ss_cold
     - 0.5
     - 0
     - 0.255
     - 0.521
     - 0.266
     - 28
   * - ff_hot
     - 0.3
     - 0
     - 0.158
     - 0.305
     - 0.147
     - 30
   * - ff_hot
     - 0.35
     - 0
     - 0.158
     - 0.355
     - 0.198
     - 33
   * - ff_hot
     - 0.4
     - 0
     - 0.158
     - 0.405
     - 0.248
     - 31
   * - ff_hot
     - 0.45
     - 0
     - 0.158
     - 0.456
     - 0.298
     - 31
   * - ff_hot
     - 0.5
     - 0
     - 0.158
     - 0.506
     - 0.348
     - 31
