Read-path and leakage model
===========================

The model describes a read as a chain of delays and the bitline as a capacitor discharged by one
cell. It lives in ``model/agoram_model.py`` (numpy and scipy), one function a relation, and the
command bench ``model`` fits it at each corner from block runs that it makes itself, then
simulates the extracted column in the same command and compares the two access times. The locked
row ``model_access_agreement`` holds that difference to 15%.

Relations
---------

The bitline falls from the precharge level at a constant rate once the wordline rises, following
the textbook relation I_cell = C_bit dV/dt ("Read operation of the 6T SRAM cell", Ex. 8.2)::

   V(t) = V_pre - I_cell t / C_bit

We take t from the wordline's 50% crossing. SAE fires from the dummy wordline, so the interval
from the wordline to SAE (the split time) is set by the control block, and the split at SAE is
I_cell t_split / C_bit, at most V_pre. The access time is the sum of five delays::

   t_access = t_clk-wl + t_split + t_sense + t_latch + t_out

Here t_clk-wl runs from CLK to the wordline (clock buffer, input flip-flops, decoder and wordline
driver), t_sense from SAE to the first latch node of the amplifier, t_latch from there to the SR
latch output (dout), and t_out from dout through the isolation gate to Q with its 10 fF. Both read
values are timed, and the slower one is the model's access time.

The sense margin is the split over the amplifier's offset sigma. For the read-failure probability
we also let the cell current vary, since a weak cell gives a smaller split. A cell whose current
is off by a fraction x gives a split of split (1 + x), and the read fails when the offset exceeds
it. Both are taken as normal, so a read fails with probability::

   P = Q((split - |mean offset|) / sqrt(sigma_offset^2 + (split sigma_I / I_cell)^2))

where Q is the upper tail of the standard normal. This is a normal tail, and far out it says more
about the shape we assumed than about real cells. The model therefore prints 1e-12 for anything
below that, and gives the number of sigmas (``read_fail_sigmas``) as well.

Asleep, the array's leakage into VSSA flows out through the diode footer. The model sweeps both
against VSSA and solves for the level where they are equal (scipy's ``brentq``). The power-down
current is then 256 cells' supply leakage at that level plus the power block's own leakage.

Block runs
----------

The bench writes its decks into the run folder, each including the corner's header and netlist,
and runs ngspice on one thread. Every deck is the nominal section of the kit, except the two
mismatch decks, which set ``MC_MM_SWITCH=1`` after the header. Each instance then draws its own
mismatch from the header's fixed seed, so thirty instances in one deck give thirty samples.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - timing
     - decoder, control, io and power (schematic), all sixteen columns as the read loads of
       ``benches/column_loads.inc``, clock and inputs through kit buffers, a read of word 0
     - t_clk-wl, t_split, the precharge level (VDDP at the wordline's rise), the wordline's level
       and VSSA when SAE fires
   * - cell_dc
     - one bitcell holding 0, at the timing deck's wordline, precharge and VSSA levels, then one
       bitcell asleep (wordline low, bitlines at VDD) and the power block asleep (VDDP held at
       ground) with VSSA swept from 0 to 0.8 V
     - I_cell, and the sleep table
   * - cell_mismatch
     - thirty bitcells with mismatch, biased as in cell_dc
     - sigma_I / I_cell
   * - bitline_cap
     - the extracted column, wordlines low, precharge off, 100 uA drawn from each bitline
     - C_bit, from the time the bitline takes to fall from 95% to 50% of VDD
   * - sense
     - two amplifiers with the model's split on 5 kOhm and C_bit, SAE from a kit buffer
       (sky130_fd_sc_hd__buf_12) into fourteen more amplifiers and 148 fF of wire, each dout
       through the isolation gate to 10 fF
     - t_sense, t_latch, t_out for both read values
   * - offset
     - thirty amplifiers with mismatch, each with its own kit buffer on SAE and the sa_offset
       bench's bitline load, bisection on each amplifier's own split, ten decisions from 64 mV,
       from both held values
     - the offset of each amplifier (the worse held value), their mean and sigma
   * - column
     - the extracted column with the other fifteen columns' read loads, the timing deck's
       periphery, a read of 0 from word 0 and a read of 1 from word 15, set by .ic
     - the column's own access time and split

C_bit is measured with a known current into the extracted bitline, so it holds the extracted wire,
the junctions of sixteen access devices, the precharge, write driver and amplifier inputs. The
bench also prints the extracted wire alone (``bitline_wire_ff``, the sum of the capacitors on bl
in the column's netlist). The buffer on SAE in the sense deck was chosen because its edge into
that load (0.25 ns from 10% to 90% at tt) matches the control block's SAE edge in the column.

A failed simulation, a failed measure, a missing figure or an amplifier that does not settle
before the bisection step falls under 0.2 mV makes the bench exit with an error, and the row then
fails.

Figures at the corners
----------------------

The bench runs once at each corner in CI. These are the figures of ``signoff sim
signoff/agoram.toml model --corner NAME`` at commit 3768495, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Unit
   * - access_error_pct (limit 15)
     - 6.64
     - 4.17
     - 7.62
     - 5.24
     - 7.30
     - %
   * - model_access_ns
     - 1.566
     - 2.444
     - 1.212
     - 1.858
     - 1.984
     - ns
   * - column_access_ns (extracted)
     - 1.677
     - 2.550
     - 1.311
     - 1.960
     - 2.140
     - ns
   * - clock_to_wordline_ns
     - 0.798
     - 1.212
     - 0.632
     - 0.958
     - 0.957
     - ns
   * - wordline_to_sae_ns
     - 0.213
     - 0.312
     - 0.177
     - 0.268
     - 0.252
     - ns
   * - sense_ns, latch_ns, output_ns
     - 0.270, 0.154, 0.132
     - 0.446, 0.273, 0.201
     - 0.191, 0.108, 0.103
     - 0.291, 0.185, 0.156
     - 0.400, 0.209, 0.165
     - ns
   * - cell_current_ua
     - 185.3
     - 128.1
     - 233.0
     - 148.0
     - 132.8
     - uA
   * - cell_current_sigma_pct
     - 5.71
     - 7.45
     - 4.78
     - 6.13
     - 7.75
     - %
   * - bitline_cap_ff (wire alone 16.8)
     - 29.2
     - 30.1
     - 28.4
     - 28.3
     - 30.5
     - fF
   * - split_mv (model)
     - 1347
     - 1329
     - 1453
     - 1402
     - 1099
     - mV
   * - column_split_mv (extracted)
     - 971
     - 902
     - 1083
     - 1002
     - 742
     - mV
   * - sa_offset_sigma_mv
     - 8.45
     - 7.75
     - 9.76
     - 9.32
     - 7.40
     - mV
   * - model_sense_sigmas
     - 159
     - 171
     - 149
     - 150
     - 149
     -
   * - read_fail_sigmas
     - 17.4
     - 13.4
     - 20.7
     - 16.2
     - 12.8
     -
   * - read_fail_per_read
     - 1e-12
     - 1e-12
     - 1e-12
     - 1e-12
     - 1e-12
     - floor
   * - vssa_sleep_mv
     - 306.6
     - 321.9
     - 354.0
     - 261.0
     - 323.2
     - mV
   * - powerdown_na (array and power block)
     - 2.33
     - 2.03
     - 13.70
     - 4.98
     - 2.03
     - nA
   * - CPU (user and system of signoff sim)
     - 86
     - 101
     - 101
     - 98
     - 87
     - s
   * - ngspice analysis, all decks
     - 51.3
     - 63.1
     - 63.6
     - 60.0
     - 52.2
     - s
   * - largest ngspice run
     - 1384
     - 1385
     - 1384
     - 1384
     - 1385
     - MB

The model is faster than the column at every corner, by 4 to 8%. The difference is in the sense
and latch stages, about 0.04 ns each at tt (from the waveforms of a copy of ``read_access`` at
commit a51eaee with more nodes saved), because the sense deck uses the schematic amplifier while
the column's amplifier carries its extracted wire.

The model's split is 34 to 48% above the column's. The wordline takes about 0.18 ns to rise at
tt and the cell current follows it, so less charge leaves the bitline than I_cell t_split, which
assumes the full current from the wordline's 50% point on. The model's sense margin in sigmas is
optimistic by the same ratio. With the column's own split the margin is still 115 offset sigmas
at tt and 100 at fs_cold, far above the six asked for, because SAE fires about 0.25 ns after the
wordline and the bitline has by then fallen by half the supply.

The offset sigma from the thirty amplifiers of one deck is 7.4 to 9.8 mV, against 5.97 mV from the
thirty seeded runs of ``sa_offset`` at tt (run b42c3bc), with the same amplifier, SAE buffer and
bitline load. The same deck run by hand at tt with the header's seed set to 2 and to 3 (deck of
commit a186324) gave 8.66 and 7.76 mV, so the difference does not look like the spread of a
thirty-sample sigma alone. Its cause was not found. The model uses its own, larger figure.

The model's power-down current leaves out the io, decoder and control blocks, which drew about
1.2 nA of the 3.17 nA of the whole macro asleep at tt in the sleep-leakage split (run 9194148).
Its settled VSSA agrees with the macro bench's to within 2.1 mV at every corner (304.9 mV at tt
and 353.5 mV at ff_hot in run b42c3bc).

The table above was made at ngspice's default gmin, whose 1e-12 S across every junction is more
than a cell leaks at tt or cold. Since commit 4953404 the leakage deck runs at gmin 1e-15. In run
4e4954f the model's power-down current (array and power block) was then 0.076 nA at tt, 0.0084 nA
at ss_cold, 11.2 nA at ff_hot, 2.93 nA at sf_hot and 0.010 nA at fs_cold, with VSSA settling at
279.2, 323.3, 353.8, 259.6 and 338.3 mV. The array's share at ff_hot, 10.46 nA, is within 3% of
the 10.71 nA that the sleep-leakage bench metered (run 46e924c).

Sweeps
------

``make model-sweeps`` runs the bench without the column (bench ``model_sweep``) over supply and
temperature at tt, and over temperature at tt and ff_hot for the power-down current, then the
full bench once at tt for the bitline plot. ``model/sweeps.py`` writes the figures of every run
into ``doc/model_sweeps.csv`` and draws the plots below.

The runs below are from ``make model-sweeps`` at commit e73a87a, with the column and the
periphery drawn and the leakage deck at gmin 1e-15.

At tt the read margin grows with the supply, from about 14.7 sigmas at 1.62 V to about 20.6 at
1.98 V, and hardly depends on temperature. The spread of the cell current (5 to 8%) sets it, since
the split is more than a hundred offset sigmas, so the margin is close to the inverse of that
spread. The probability of a failed read is below the 1e-12 floor at every point.

Asleep, the model's VSSA settles between 275 and 355 mV. The array and the power block draw
0.03 nA at tt and -20 C, 0.08 nA at 25 C, 0.35 nA at 50 C and 4.1 nA at 85 C, and 11.2 nA at ff
with 1.98 V and 85 C, which is the specification's condition for the 2 uA limit. At commit 3768495,
with ngspice's default gmin, the same sweep gave 2.3 nA at tt from -20 to 25 C, which was the
simulator's floor, and 13.7 nA at ff_hot.

.. image:: model_read_fail.png

.. image:: model_powerdown.png

.. image:: model_bitline.png

Planted cell fault
------------------

``tests/faults/cell_pulldown.patch`` puts the bitcell's pull-downs at the access width
(0.63/0.15) in its netlist, so the cell ratio falls from 2 to 1. It stands in
``signoff/agoram.toml`` as a fault on ``read_snm``. ``tests/faults/cell_pulldown_drawn.patch``
makes the same slip in the layout script too, so the extracted column carries it, and stands as a
fault on ``storage_node_rise``.

On a patched copy of commit 3768495, ``signoff sim signoff/agoram.toml cell_snm --corner
sf_hot`` (the weakest corner for reads, 30 samples at each temperature end) gave read_snm of
141.1 mV at -20 C and 123.0 mV at 85 C (mean minus three sigma), against at least 50 mV. The
faulty cell still has a mean read margin of 179.6 mV at 85 C, so the row does not catch the fault,
and it stands in ``signoff/pending`` as a listed miss. The design notes say more. The drawn
slip is caught: ``read_access`` at ff_hot on such a copy of commit a95a1aa gave a storage-node
rise of 343.4 mV against at most 300.

The model bench on a patched copy of commit 3768495 at tt shows the cell current moving. The
extracted column is drawn by the layout script, which the patch does not touch. Only the fifteen
schematic read loads beside it change, and its access time moves by 1 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - commit 3768495
     - patched copy
     - Unit
   * - cell_current_ua
     - 185.3
     - 143.4
     - uA
   * - split_mv
     - 1347
     - 1043
     - mV
   * - model_sense_sigmas
     - 159
     - 123
     -
   * - model_access_ns
     - 1.566
     - 1.566
     - ns
   * - column_access_ns
     - 1.677
     - 1.676
     - ns
   * - access_error_pct
     - 6.64
     - 6.52
     - %
