# AGORAM

AGORAM is a 256-bit synchronous SRAM hard macro on SKY130, 16 words of 16 bits, built for the
sample buffer of a wearable sensor hub that sleeps between bursts. Between bursts the periphery is
cut off by PMOS headers, the wordlines are clamped to ground by the always-on SLEEP signal, and the
array keeps its data on a raised array ground (VSSA) set by an NMOS source-bias footer. Raising
VSSA back-biases every cell NMOS and turns the access devices further off, so the array leaks far
less while each cell still holds a full inverter pair. A small SystemVerilog sequencer orders
power-down and wake-up, and the first access is taken at the first clock edge after EN rises.

Every block is hand-written SPICE on the kit's 1.8 V devices, one block a file under `cells/`.

## Block diagram

```
                    VDD (always on)
                     |
 EN, RST_N, CE ---> sequencer (RTL) --PD, SLEEP--> power: hvt headers VDD -> VDDP
 READY <-----------  clock-gated                          footer switch and diode VSSA -> VSS
                     | CE (gated)                          SLEEP buffer -> clamps, isolation
                     v
 A[3:0], D[15:0] -> input flip-flops -> row decoder -> WL[15:0] -> 16 columns -> SR latch
 CE, WE             (rising edge)       + clamps                  (16 cells,    -> isolation NOR
 CLK -------------> control: PRE_B, wordline and write pulses,     precharge,    -> Q[15:0]
                    dummy wordline -> SAE                          write driver,
                                                                   sense amp)
```

| Net | Kind | Carries |
|---|---|---|
| VDD | always on, 1.62 to 1.98 V | cell pull-ups, every n-well, SLEEP and PD buffers, wordline clamps, output isolation, sequencer |
| VDDP | switched by the headers | decoder, wordline drivers, control, precharge, write drivers, sense amplifiers, input flip-flops |
| VSSA | array ground, through the footer | the pull-down sources of all 256 cells |
| VSS | ground | everything else and the substrate |

## Results

The datasheet (`doc/datasheet.rst`) holds every row corner by corner, with its limit, margin,
source and run, together with the ports, the sleep and wake sequence, the sense margin, what sets
the power-down current, and the plots. Each of its figures names its run: its table of rows comes
from run 18baab8 (below), and most of the rest from one run of `.ci/run` on a clean clone of
commit 4e4954f, with an empty HOME, on 2026-12-26 (called run 4e4954f here). In that run the
column and the four periphery leaves (row decoder, control, io, power) are simulated from their
extractions in `read_access`, `macro`, `macro_short`, `wakeup` and `model`, and in `macro` and
`macro_short` the sequencer is its routed netlist on the kit's cell SPICE. Every row and goal
passed, every drawn configuration ended in SIGNOFF PASS, and `signoff/agoram.toml` failed only on
planted faults: the three that no bench catches, and `write_pulse_on_reads`, a slip in the control
block's netlist alone, which no longer reaches the benches now that the control is simulated from
its drawing. Its drawn twin `write_pulse_on_reads_drawn` was caught. With all four misses listed in
`signoff/pending`, `.ci/run` on a clean clone of commit c72c7cc gave every figure of run 4e4954f
again, ended in SIGNOFF OPEN for `signoff/agoram.toml` and SIGNOFF PASS for the five drawn
configurations, and exited 0 in 30 min 29 s and 175.6 CPU minutes.

Two later CI runs, each `.ci/run` on a clean clone with an empty HOME, exited 0 with the same
verdicts. Run d8c6d55 followed the redrawn npc of the control block and tap ends of the io strip,
which moved four capacitances of the io's extraction by at most 1.6 aF. Run 18baab8 followed the
redrawn psdm of all five drawn blocks (see "Kit rules outside the sign-off deck"), which left the
column's, the control's and the io's extractions as they were and moved capacitances alone in the
row decoder's (by at most 0.31 fF, vdd to vss) and the power block's (under 0.01 fF). The
datasheet's table is written from run 18baab8. Against run 4e4954f only these figures moved, with
flop_ratio, which the macro bench prints, beside them:

| Figure | Run 4e4954f | Run d8c6d55 | Run 18baab8 |
|---|---|---|---|
| powerdown_current at tt, ss_cold, fs_cold (nA) | 0.203, 0.0602, 0.0134 | 0.196, 0.0614, 0.0156 | 0.199, 0.0552, 0.0101 |
| flop_ratio at tt, ss_cold, fs_cold (printed only) | 10.9, 10.7, 46.5 | 11.3, 10.5, 39.9 | 11.1, 11.6, 61.7 |
| vddp_drift at tt, ss_cold, fs_cold (mV) | 0.0077, 0.0039, 0.0116 | 0.0078, 0.0039, 0.0116 | 0.0077, 0.0038, 0.0115 |
| vssa_drift at fs_cold (mV) | 0.0014 | 0.0014 | 0.0015 |
| model_access_agreement at fs_cold (%) | 9.56 | 8.97 | 9.56 |
| write_trip at -20 C, tt, ss_cold, ff_hot, sf_hot, fs_cold (mV) | 609.8, 460.7, 708.7, 587.1, 399.9 | as run 4e4954f | 610.0, 460.5, 708.8, 587.0, 399.7 |
| write_trip at 85 C, same order (mV) | 593.1, 452.3, 700.1, 579.8, 386.4 | as run 4e4954f | 593.3, 452.4, 700.0, 579.9, 386.7 |
| bitline_split at sf_hot (mV) | 1088.5 | 1088.5 | 1088.6 |

The sleep figures that moved are the three smallest, under 0.21 nA; those of the hot corners did
not move. `cell_write` runs its cell on the extracted power block, whose few capacitances moved by
under 0.01 fF in run 18baab8, and its figures moved by 0.1 to 0.3 mV. The model's figure at
fs_cold moves with its extracted-column deck's first read there (2.596 ns after the clock in run
4e4954f, 2.579 ns in run d8c6d55), which moves with incidental changes: the deck's second read
moved by 0.07 ps, and a copy of the deck with 36 more measures, run by ngspice directly, read the
first word in 2.564 ns at both commits 5ed528c and d8c6d55 (through `signoff sim`, the two commits
gave 9.556% and 8.966%). Run d8c6d55 took 1 h 38 min and 458.0 CPU minutes, on a machine that ran
the whole-macro decks 2.3 to 6 times slower than before; run 18baab8 took 45 min 43 s and 237.3
CPU minutes (CPU time and memory). `.ci/run` on a clean clone of commit 545bb3e, which changes only
documents, a comment and the time-out of a bench that CI does not run, gave every figure of run
18baab8 again (each configuration's `values.csv` the same) and exited 0 in 51 min 31 s and 227.9
CPU minutes, with five simulations at once (`JOBS=5`) beside a sleep-leakage run.

In run 18baab8 the rows at their worst corner were:

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| access_time | at most 5 ns (stretch 3.5 at tt) | 3.122 ns (2.009 at tt) | ss_cold | extracted column and periphery |
| storage_node_rise | at most 300 mV | 224.7 mV | ff_hot | extracted column and periphery |
| read_snm | at least 50 mV | 268.8 mV | sf_hot, 85 C | schematic |
| write_trip | at least 300 mV | 386.7 mV | fs_cold, 85 C | schematic |
| powerdown_current | at most 2 uA (stretch 0.5) | 0.0156 uA | ff_hot | extracted column and periphery, gate-level sequencer |
| wakeup_time | at most 50 ns | 23.65 ns | ss_cold | extracted column and periphery, sequencer RTL |
| supply_current, 50 MHz | at most 400 uA at tt | 215.0 uA | tt | extracted column and periphery, gate-level sequencer |
| model_access_agreement | at most 15% | 9.56% | fs_cold | model, against the extracted column and periphery |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | | RTL in Icarus |
| sequencer setup and hold slack | at least 0 ns | 4.358 and 0.217 ns | slow and fast Liberty | routed netlist |
| sequencer_route_violations | 0 | 0 | | routed netlist |
| sense_margin_sigmas (goal) | at least 6 | 116.3 | worst split over worst sigma | extracted column and schematic |

Every function row read all its bits (512 at every corner, 256 retained after power-down, 64 in
`macro_short`, 16 in the first write after a wake), the drifts of VSSA and VDDP over the
power-down window were at most 0.51 mV, and the hold margin was at least 377.5 mV (fs, 85 C).
Drawing the periphery cost access time: 3.122 ns at ss_cold against 2.53 ns with the schematic
periphery (run 69834c5), inside the specification's 5 ns but above the 3.0 ns that the
architecture budgets for the whole extracted macro. The design notes say where the time went.

The planted faults caught are a write pulse left on during reads, in the netlist and the drawn
control block (`function_short`), the cell's pull-downs at the access width in its netlist and
drawing (`storage_node_rise`), the sequencer releasing SLEEP before PD (`sequencer_bench`), and a
missing contact in the column (LVS in `signoff/column.toml`). The listed misses are the cell-ratio
slip in the netlist alone (123 mV of read SNM is left), an early wordline and a short write pulse
(each still wrote and read correctly at tt, ss_cold and fs_cold while the control was a
schematic), and the write pulse on reads in the control's netlist alone. The last three patch the
control block's netlist only, so they no longer reach the benches at all.

### Sleep current

Every deck that measures a leakage runs with gmin at 1e-15 S, because ngspice's default of
1e-12 S adds about 9 pA a cell, more than a cell leaks at tt or cold. The `macro` bench measures
the power-down current over a 1 us window that starts 30 us after VSSA and VDDP are released from
their solved levels. The bench also holds two of the kit's dfxtp_1 flip-flops on a supply of their
own, one storing 0 and one 1 with their clock low, and prints the current of the register file of
256 such flops that AGORAM replaces, and its ratio to the sleeping macro's current. In run
18baab8:

| Corner | powerdown_current (nA) | of which the sequencer (nA) | Register file of 256 flops (nA) | flop_ratio | VSSA, VDDP (mV) | Drifts (mV) |
|---|---|---|---|---|---|---|
| tt | 0.199 | 0.088 | 2.22 | 11.1 | 272.9, 474.5 | 0.004, 0.008 |
| ss_cold | 0.055 | 0.021 | 0.64 | 11.6 | 318.0, 670.1 | 0.000, 0.004 |
| ff_hot | 15.6 | 3.74 | 59.2 | 3.8 | 354.6, 218.9 | 0.027, 0.512 |
| sf_hot | 4.02 | 0.80 | 16.7 | 4.1 | 260.7, 381.0 | 0.083, 0.382 |
| fs_cold | 0.010 | 0.025 | 0.62 | 61.7 | 334.3, 476.3 | 0.002, 0.011 |

At the cold corners the window still reads tens of picoamperes low (at fs_cold it is under the
sequencer's own share), so those ratios read high. The settled split by block comes from the
operating point of `make sleep-leakage` (`doc/sleep_leakage.rst`, run 18baab8, every block
extracted): 0.105 nA at tt, 0.015 at ss_cold, 12.2 at ff_hot, 3.25 at sf_hot and 0.020 at fs_cold,
the array 10.7 nA of the ff_hot figure. The source bias cuts the array's leakage by 79.7% at tt,
91.0% at ss_cold, 58.5% at ff_hot, 72.6% at sf_hot, 81.0% at fs_cold and 25.0% at fs and 85 C.
At the hot corners the off pull-ups set the floor, and the flop ratio stays near 4 against the 10 aimed at. hvt
pull-ups cut the array's share at ff_hot by more than half, but at ss_cold the hold bench no longer
gave a figure with them, so the cell keeps its standard pull-ups (design notes). The ratio, the
cut and the drawn amplifier's offset are listed in `signoff/pending`.

### Model

The model (`model/agoram_model.py`, numpy and scipy) sums the read path's delays and treats the
bitline as C_bit discharged by I_cell. The command bench `model` fits it at each corner from block
runs of its own, simulates the extracted column in the same command, and prints
`access_error_pct`. `doc/model.rst` explains the relations, the decks, the sweeps of
`make model-sweeps` and what is still off (its split is 34 to 48% above the column's, and its
offset sigma above the `sa_offset` bench's). In run 4e4954f, with the periphery extracted:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit |
|---|---|---|---|---|---|---|
| access_error_pct (at most 15) | 8.41 | 7.39 | 6.21 | 7.33 | 9.56 | % |
| model access time | 1.871 | 2.946 | 1.462 | 2.248 | 2.348 | ns |
| extracted column access time | 2.043 | 3.181 | 1.559 | 2.426 | 2.596 | ns |
| cell read current | 188.5 | 130.6 | 235.1 | 150.6 | 135.3 | uA |
| read margin (split and cell spread over offset) | 17.7 | 13.6 | 20.9 | 16.4 | 13.1 | sigmas |

### Corners and recorded runs

- `make crossings` ran each block's shortest bench at ss with 1.98 V and -20 C, ff with 1.62 V and
  85 C, sf and fs at both supplies and both temperature ends, and the column at fast transistors
  with high R and C and slow with low (run bfe3026). All 103 figures met their rows, and
  `doc/crossings.rst` lists them. The lowest were read_snm 268.8 mV (sf, 1.62 V, 85 C) and
  write_trip 386.6 mV (fs, 1.62 V, 85 C).
- `make reset-write` (run 188174f, ff_hot): RST_N fell 0.3 ns after the edge of a write. The
  wordline rose 0.736 ns after that edge, SLEEP 1.389 ns, and the wordline fell at 1.980 ns. The
  write still completed (16 of 16 bits of the new data in the struck word), and the other fifteen
  words read back intact (240 of 240 bits). It took 11.6 CPU minutes and 2.66 GB.
- `make hold-sweep` (run 774eda8, drawn blocks extracted): the input flip-flops keep 0.128 ns of
  hold margin at ss_cold and 0.271 ns at ff_hot with the inputs launched 0.5 ns after the edge,
  against 0.266 and 0.348 ns with the schematic io and control (`doc/hold_sweep.rst`). Run again
  at commit 18baab8, it gave the same table but for the CPU seconds, the same two runs stopping at
  80 ns, and make's exit status 1 for them.
- `make sleep-leakage` (run 18baab8, gmin 1e-15, every block extracted): the settled split by block
  at every corner, fs_cold included, and the source bias's cut (`doc/sleep_leakage.rst`). Its
  ss_cold run took 77 CPU minutes, most of them in gmin stepping on the grounded array, and ran
  with the bench's time-out raised to 150 minutes, as `signoff/agoram.toml` now has it.
- `make drawn-sa-offset` (commit ac3a243): the drawn sense amplifier's offset sigma in the extracted
  column, 30 samples a corner, was 9.45 mV at tt, 8.65 at ss_cold, 10.89 at ff_hot, 9.96 at sf_hot
  and 8.69 at fs_cold, against 5.1 to 7.3 mV for the schematic amplifier and the 10 mV of
  `sa_offset_sigma`. CI runs it at ff_hot as a stretch row of `signoff/column.toml`.
- `make vssa-settling`, `make wakeup-trace` and `make model-sweeps` make the datasheet's settling,
  wake-up and model plots (runs 8d29332 and 6be7be6, and commit e73a87a for the model, at gmin 1e-15
  with the drawn blocks).

### CPU time and memory

Run 4e4954f took 31 min 23 s of wall time on 8 cores and 178.8 CPU minutes in all (user and system
time of `.ci/run`, apt and pip included), and the run of commit c72c7cc 30 min 29 s and 175.6 CPU
minutes, against about 30 minutes and 150 CPU minutes aimed at, so the cost stands in
`signoff/pending`. On 2 cores it would take about 95 minutes. The run of commit d8c6d55 took 1 h 38
min 9 s and 458.0 CPU minutes on a machine that ran the whole-macro decks slower: macro took 258.3
CPU minutes over its five corners and wakeup 102.4, while cell_snm and sa_offset took as long as in
the table. Commits 5ed528c and d8c6d55, run side by side through `signoff sim`, took 313 and 309 s
of analysis for `macro_short` at tt (123 to 136 s before) and 873 and 839 s for `wakeup` at tt, so
the slowdown came with the machine. At that speed 2 cores would take about 230 minutes, beyond CI's
120. Run 18baab8 took 45 min 43 s and 237.3 CPU minutes: macro 23.1, 28.7, 21.3, 21.3 and 36.2 CPU
minutes at tt, ss_cold, ff_hot, sf_hot and fs_cold (130.6 in all), wakeup 28.8 and `macro_short` 144
s of analysis at tt, so on 2 cores it would take at least 119 minutes, at CI's limit. The table
below is from run 4e4954f. `make test` runs signoff with as many simulations at once as the
machine's memory holds at 3 GB each (7 on this machine's 23 GB, never more than the cores), and each
whole-macro run peaked at 2.81 GB. The table gives ngspice's own analysis time in CPU minutes,
summed over a bench's runs at each corner (`scripts/bench_costs.py build/signoff/<configuration>`),
and the largest program size of one run. The model bench is summed over its eight decks. Netlist
expansion adds about 7 s a run to the big decks, and the planted faults rerun their rows on top of
this (five `macro_short` runs at tt, one `read_access` and one `cell_snm` at every corner, and `make
layout` for the three drawn faults).

| Bench | Configuration | Runs a corner | tt | ss_cold | ff_hot | sf_hot | fs_cold | Peak MB |
|---|---|---|---|---|---|---|---|---|
| macro | agoram | 1 | 17.8 | 22.9 | 16.7 | 16.7 | 22.5 | 2813 |
| wakeup | agoram | 1 | 2.8 | 5.1 | 2.1 | 2.2 | 4.6 | 2700 |
| hold_margin | agoram | 2 (4 at fs_cold) | 0.6 | 1.8 | 0.5 | 0.5 | 1.0 | 1937 |
| read_access | agoram | 1 | 0.7 | 0.7 | 0.7 | 0.7 | 0.8 | 1423 |
| cell_snm | agoram | 60 | 0.6 | 0.5 | 0.6 | 0.5 | 0.5 | 54 |
| sa_offset | agoram | 30 | 0.5 | 0.4 | 0.4 | 0.5 | 0.5 | 50 |
| cell_write | agoram | 60 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 54 |
| macro_short | agoram | 1 | 2.1 | | | | | 2780 |
| sa_offset_drawn | column | 30 | | | 2.3 | | | 141 |
| column_read | column | 1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 171 |
| io_flop | io | 1 | 0.4 | 0.5 | 0.5 | | | 507 |
| decoder_wordline | row_decoder | 1 | 0.1 | 0.1 | 0.1 | | | 263 |
| control_sae | control | 1 | 0.1 | 0.1 | 0.1 | | | 152 |
| power_up | power | 1 | 0.0 | 0.0 | 0.0 | | | 64 |

The macro bench cost 96.6 CPU minutes over its five corners, against 73.8 with the schematic
periphery in run 69834c5. About 11% of that comes from the extracted periphery (`macro_short` at
tt took 136 s against 123 s on the same machine), and gmin at 1e-15 adds about a tenth more at the
cold corners. The 30 us settling dwell before the power-down window costs little, because nothing
holds the step small there. Each leaf configuration's DRC, LVS and extraction took seconds, and
the four took about 3 CPU minutes with their benches. The sequencer's flow took 53 CPU seconds and
576 MB, and runs twice (in `make build` and as the bench). A whole-macro ngspice run holds about
2.8 GB, almost all of it reached while the netlist is expanded, because each kit transistor brings
its own copy of its model card. The macro with every leaf drawn has 3,169 kit devices against 3,126
with the schematic periphery. The design notes say what each earlier change to the benches bought.

## Drawn column

The critical column (`cells/agoram_column.sp`) is drawn by `layout/agoram_column.py`, a klayout.db
script, under the kit's ordinary logic rules. It is 2.61 um wide, the pitch at which sixteen columns
sit side by side, and 101.78 um tall. From the bottom it holds the sense amplifier, the write driver,
the precharge and the sixteen cells, which are 2.61 by 4.065 um each and mirrored in pairs around a
shared N+ tap. A P+ substrate tap row follows every four cells. bl and blb run in met2 over the
outer contacts, vssa (in the array, 1.11 um wide between the via pads) and vddp (in the periphery)
in met2 down the middle, and vdd and vss in met3. The wordlines, pre_b, wp and sae cross the column
in met1, so neighbouring columns join them by abutment. The d line crosses it in met1 too, which
the top must cut between columns (see `signoff/pending`). The six bitcell sizes are constants at
the top of the script, and the rule distances and drawing helpers that the leaves share are in
`layout/drawing.py`.

The sense amplifier's input pair and latch NMOS are split into 1 um fingers in common-centroid
order (A A B B B B A A, with a dummy gate at each end of the input strip), and sae climbs the
amplifier in two mirrored lanes, so that both halves see the same wire and junction. The
extraction gives 16.8 fF of wire on bl and 16.2 fF on blb.

![The drawn column, cut into four pieces, bottom left to top right](doc/agoram_column.png)

`signoff/column.toml` signs the column off alone. It asks for zero DRC errors (the kit's KLayout
deck and Magic's full rules; four kit rules that neither runs are checked apart, see "Kit rules
outside the sign-off deck" below), an LVS match against the column and its four subcells, and one row on
the extracted netlist from `benches/column_read.sp`. That bench drives the column through kit
buffers, writes word 15 and word 0, reads them back with sense enable launched 0.1 ns after the
wordline, and takes the worse bitline split. The configuration also plants a missing contact
(`tests/faults/column_missing_contact.patch`), which LVS must catch, and prints the drawn sense
amplifier's offset at ff_hot as a stretch row. In run 4e4954f the configuration ended in SIGNOFF
PASS, with the fault caught:

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit |
|---|---|---|---|---|---|---|---|
| column_split (extracted) | at least 150 | 744.6 | 534.4 | 1003.6 | 637.2 | 510.9 | mV |
| sense delay, sae to dout (printed only) | | 0.436 | 0.699 | 0.320 | 0.483 | 0.610 | ns |
| drawn_sa_offset_sigma (stretch) | at most 10 | | | 10.88 | | | mV |

The split fell by 4 to 6% from run 69834c5, when the VSSA lane was widened beside the bitlines.
DRC took 3 s, LVS 1 s and extraction 1 s.

The macro configuration gives the column its layout, so `read_access`, `macro` and `wakeup`
simulate its extraction, and `benches/column_loads.inc` carries fifteen times one column's
extracted wire on each control line and wordline. In `read_access` each of the fifteen other
columns is a cut-down column on the bench's two words with its own precharge, write driver and
sense amplifier, so a read puts a whole word's current through the footer. Its figures are in the
table under Results.

The macro and wakeup benches set each cell's starting value through the extraction's flat node
names (for example `v(xm.xcol0.xc0_q)`), because signoff maps a schematic probe name into an
extracted cell only where that cell is placed at the deck's top level. These two benches therefore
no longer run with `signoff sim --schematic`, where those nodes do not exist.

## Drawn periphery

The four periphery blocks are drawn too, one klayout.db script a leaf, under the same rules as the
column and with the column's rule distances and drawing helpers (`layout/drawing.py`). Each leaf is
drawn for the floorplan of the architecture, in the column's own y coordinates, so that the top can
place it beside the columns. Each script places its own devices and wires at written coordinates.

| Leaf | Script | Outline (um) | Area (um2) | Kit devices, extracted (schematic) | Where it sits |
|---|---|---|---|---|---|
| `agoram_row_decoder` | `layout/agoram_row_decoder.py` | 11.26 x 101.78 | 1145.5 | 241 (241) | a strip left of the array: the sixteen wordline drivers and clamps at the cells' 4.065 um pitch, mirrored in pairs with the array's tap rows, each `wl` leaving in met1 at its wordline's height; predecoders, address inverters, the dummy driver and its 32-gate load below the array |
| `agoram_control` | `layout/agoram_control.py` | 12.45 x 30.00 | 373.5 | 118 (104) | beside the column periphery, with `pre_b`, `wp` and `sae` leaving its right edge in met1 at the column's heights |
| `agoram_io` | `layout/agoram_io.py` | 65.25 x 17.53 | 1147.3 | 569 (540) | a strip under the columns: each bit's D flop and isolation gate folded into the 2.61 um pitch, the A, CE and WE flops and the clock stage at its left end |
| `agoram_power` | `layout/agoram_power.py` | 10.70 x 102.34 | 1095.0 | 33 (33) | a strip at the left edge: footer switches and diode at the top, where VSSA leaves on a met3 plate, headers at the bottom by the periphery, the PD and SLEEP buffers between |

The extra devices are fingers of wide drivers (the SAE, pre_b, wlp, wp and clkf drivers, the io
clock stage and each flop's output PMOS), drawn only where the rows needed them. The whole macro
then has 3,169 kit devices against 3,126 with the schematic periphery, 1.4% more. Sixteen columns
and the four leaves draw 8,041 um2 before the top's straps, against the architecture's 9,000. The
dummy
wordline's load stays in the decoder strip. Moving it into the columns as a seventeenth row
changes the column's ports and every bench, so it is left for the top, which also has to resolve
where the leaves meet (see `signoff/pending`).

![The drawn leaves, left to right: power, row decoder, the column for scale, control, io](doc/agoram_leaves.png)

Each leaf has its own configuration of kind analog (`signoff/row_decoder.toml`,
`signoff/control.toml`, `signoff/io.toml`, `signoff/power.toml`) at tt, ss_cold and ff_hot, with zero
DRC errors in the kit's KLayout deck and Magic's full rules (the kit rules that neither runs are
below), an LVS match, and one row on its
extraction from a short bench that drives it through kit buffers and loads it with its next stage.
In run 4e4954f each ended in SIGNOFF PASS (the schematic column is from scratch runs made while
drawing):

| Row | Bench | Limit | tt | ss_cold | ff_hot | Schematic at ss_cold |
|---|---|---|---|---|---|---|
| `wordline_rise`: wlp at 50% to the selected wordline at 90%, every wordline loaded by 16 columns | `decoder_wordline` | at most 0.5 ns | 0.274 | 0.400 | 0.219 | 0.354 |
| `sae_delay`: the dummy wordline at 50% to SAE at 50% on a read | `control_sae` | at most 0.45 ns | 0.230 | 0.346 | 0.184 | 0.321 |
| `io_hold_margin`: input launched 0.5 ns after the clock, arrival at the master less its closing | `io_flop` | at least 0.2 ns | 0.315 | 0.247 | 0.344 | 0.355 |
| `vddp_rise`: PD at 50% falling to VDDP at 90% of VDD, on the periphery's load | `power_up` | at most 2.5 ns | 1.205 | 1.866 | 1.335 | 1.692 |

`signoff/agoram.toml` gives every leaf its layout, so `read_access`, `macro`, `macro_short`,
`wakeup`, `hold_margin` and the model simulate the column, decoder, control, io and power blocks
from their extractions. The cells hold devices only. The wire estimates that no drawn block
carries yet live in `benches/wire_estimates.inc`, which now holds only the sleep line across the
top (10 fF), and the top netlist `cells/agoram.sp` is still included by the decks, never listed.

### Kit rules outside the sign-off deck

The sign-off command's DRC runs the kit's `sky130A_mr.drc` and Magic's full rules. The deck has no
check for four of the kit's periphery rules, and Magic's rules passed leaves that broke them:
licon.15 (npc 0.1 um around a poly contact), licon.9 (a poly contact 0.11 um clear of psdm and never
under it), and nsd.5a/5b and psd.5a/5b (an implant 0.125 um around the diffusion or tap that it
dopes, butting edges aside). `layout/kit_rules.py` runs these four on a GDS (`make kit-rules` on all
five blocks). `tests/test_kit_rules.py` draws the five blocks afresh, runs it, and fails on any
licon.9 break, on any other break that has no row in `layout/known_issues` and on a row under which
nothing breaks, and its small layouts show each rule flagging the case it is for and passing the
legal one beside it. `make test` prints that list after `signoff/pending`. Only these four rules are
run; this is not an audit of all that the deck leaves out.

All four rules hold on all five blocks, and `layout/known_issues` holds no row. In the control block
the npc band of each row's gap runs 0.1 um past the gate contacts on its outer levels and stays
0.135 um from the PMOS gates. In the io strip each tap that ends a run (both ends of the flop row's
two taps, both ends of the isolation row's tap) stops 0.125 um inside its implant, which reaches the
edge. For licon.9 each psdm ends 0.125 um past the PMOS diffusion or P+ tap that it dopes wherever a
gate contact lies beyond it, so every gate contact stays in nsdm or in no implant, at least 0.11 um
from psdm: the column's substrate tap rows keep their psdm to the tap, off the wordline contacts of
the cells on either side; the row decoder's psdm covers the band of its 1 um PMOS strips, with its
own piece over each wider strip; each control row's psdm starts 0.125 um below its PMOS, and the one
gate contact inside a PMOS band (the set gate's wend input) has a hole 0.11 um round it.

These drawings are those of run 18baab8, in which `signoff/column.toml` and the four leaves'
configurations ended in SIGNOFF PASS with the figures of the tables above (sae_delay at ss_cold
0.3455 ns): the column's, control's and io's extractions are unchanged, `wordline_rise` came out the
same and `vddp_rise` within 0.01 ps. The column's top tap row no longer puts psdm 0.56 um past the
column's top, so the column's outline is 101.78 um tall, and the row decoder, which takes its height
from it, is 0.56 um shorter than before; the power strip stays 102.34 um tall. The kit's full
KLayout deck (`sky130A.lydrc`), run from a copy with its front-end rules switched on, reports
nothing on any of the five blocks; CI does not run it.

### Supply lanes

The extraction is capacitance only, so each supply lane's drop is worked by hand from the drawn
widths (met2 at 0.125 ohm a square). The column's VSSA lane is 1.11 um of met2 between the via pads
and 7.9 ohm over the array, so a read of word 0, the farthest from the footer, raises its cell's
VSSA by 1.8 mV at ff_hot (233 uA). VDDP runs 28.9 um of 0.26 um met2 in the column periphery,
13.9 ohm, at most 2.8 mV at the 0.2 mA peak of a precharge restore. The power block's own drop is
about 3.5 mV from VDD to VDDP and 3 to 4 mV from VSSA to VSS at a whole word's 3.7 mA. The straps
between the power strip and the columns are drawn with the top, and their drop adds there. The
design notes give the working.

## Commands

| Command | What it does | Cost |
|---|---|---|
| `make` | installs the Python packages of `requirements.txt`, builds the co-simulation object, the gate-level sequencer (through the OpenROAD flow, about 1 CPU minute), the generated netlists and the GDS of the column and the four leaves, then runs the short macro bench (`benches/macro_short.sp`, four words written and read back) at tt through `signoff sim` and prints its figures and time | about 3.5 CPU minutes with the flow, 2.8 GB |
| `make macro` | the whole macro bench at tt: the checkerboard and its inverse, power-down on the settled bias, wake and read-back | about 18 CPU minutes, 2.8 GB |
| `make sequencer` | the sequencer's Icarus bench and reset test through `signoff sim` (`make sequencer-tb` runs them directly) | 1 s |
| `make sequencer-flow` | the sequencer through the stock OpenROAD flow, with its slack and route violations, through `signoff sim` | about 1 CPU minute, 0.6 GB |
| `make layout` | draws the column and the four leaves into `build/layout/` with the EDA Python (`$PYTHON_EXE`), which has klayout.db | seconds |
| `make kit-rules` | runs `layout/kit_rules.py` (licon.15, licon.9, nsd.5a and psd.5a, which the sign-off deck does not run) on those five GDS and prints each rule's breaks | seconds |
| `make picture` | renders `doc/agoram_column.png` and the sheet of leaves `doc/agoram_leaves.png` from those GDS | seconds |
| `make test` | builds, runs the pytest cases (the kit rules on every drawn block among them), then `signoff run` whole on each configuration in `signoff/` (`agoram.toml`, `column.toml` and the four leaves'), with as many runs at once as the memory holds at 3 GB each, and prints `signoff/pending` and `layout/known_issues` | about 180 CPU minutes (CPU time and memory above) |
| `make reset-write` | recorded run: RST_N falls during a write at ff_hot, then all 16 words are read back | about 12 CPU minutes, 2.7 GB |
| `make hold-sweep` | recorded run: the input-hold sweep of the io flip-flops, drawn blocks extracted, written to `doc/hold_sweep.rst` | about 7 CPU minutes, 3 runs at once |
| `make drawn-sa-offset` | recorded run: the drawn sense amplifier's offset, 30 samples on the extracted column at each of the five corners | about 13 CPU minutes, 2 runs at once |
| `make sleep-leakage` | recorded run: the sleep-state current split by block and the source bias's cut, written to `doc/sleep_leakage.rst` | 1 to 29 CPU minutes a corner (8 at tt, 29 at ss_cold), 2.5 GB a run, 2 at once |
| `make crossings` | recorded run: each block's shortest bench at the corner crossings, written to `doc/crossings.rst` | about 3 hours of CPU, 6 runs at once |
| `make vssa-settling` | recorded run: VSSA from ground to its sleep level after PD rises, power block and array, 10 ms at tt, ff_hot, ss_cold and fs at 85 C, drawn into `doc/plots/vssa_settling.png` | about 17 CPU minutes, 1.9 GB a run, 2 at once |
| `make wakeup-trace` | recorded run: the wakeup bench at tt with its first wake written out, drawn into `doc/plots/wakeup.png` | about 3 CPU minutes, 2.7 GB |
| `make plots` | the timing diagram, and the read and hold butterflies from the sign-off run in `SIGNOFF_DIR` | seconds |
| `make datasheet` | the datasheet's table of figures from the sign-off run in `SIGNOFF_DIR`, named `RUN` | seconds |
| `make model-sweeps` | recorded run: the model over supply and temperature, written to `doc/model_sweeps.csv` with the plots of `doc/model.rst` | about 30 CPU minutes, 2 runs at once |

The project needs the sign-off command `signoff`, which is installed on the build machine. It runs
the benches at every corner, with the fixed-seed mismatch samples, and holds each figure to its
limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. ngspice 45, Icarus Verilog 13, Magic, KLayout and
the OpenROAD flow are also needed, as the build machine has them. On a fresh machine, run
`apt-get install make patch rsync time` first; `make` and `make test` then install the Python
packages themselves, as `.ci/run` does.

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| CLK | in | both | rising-edge clock, 50 MHz in every bench, held low while the macro is off |
| CE, WE | in | VDDP | access and write enable, captured at the rising edge |
| A[3:0] | in | VDDP | word address, captured at the rising edge |
| D[15:0] | in | VDDP | write data, captured at the rising edge |
| Q[15:0] | out | VDD | read data, held until the next read, 0 while SLEEP is high |
| EN | in | VDD | 1 keeps the macro awake, launched by a flip-flop on CLK |
| RST_N | in | VDD | asynchronous reset of the sequencer, into CLAMP |
| READY | out | VDD | high in the state ON |
| VDD, VSS | supply | | |

Inputs may change right after their hold time, because the input flip-flops capture them at the
rising edge. An input may stay high while the macro is off, since every input meets an inverter
before any pass gate.

After every reset, including the first one at power-on, the hub must give at least one CLK edge
with RST_N high and EN low before it holds CLK low. Reset puts the sequencer in CLAMP, where PD is
still 0, and only a clock edge takes it on to OFF. Without that edge the periphery stays powered
and the array loses its source bias for the whole sleep.

The hub should hold RST_N low across at least one CLK edge, as its flip-flops would. PD then rises
at least a full cycle after SLEEP. A shorter pulse between two edges still leaves PD low until the
next edge, but that edge can come less than a cycle after SLEEP rose.

The transistor macro `agoram` (`cells/agoram.sp`) has the pins CLK, CE, WE, A, D, Q, PD, SLEEP,
VDD and VSS. The sequencer `agoram_sequencer` (`rtl/agoram_sequencer.sv`) takes CLK, RST_N, EN and
the hub's CE, and drives PD, SLEEP, READY and the macro's CE.

## Sequencer

| State | SLEEP | PD | READY | Next when EN is high | Next when EN is low |
|---|---|---|---|---|---|
| OFF | 1 | not EN | 0 | ON | OFF |
| ON | 0 | 0 | 1 | ON | DRAIN |
| DRAIN | 0 | 0 | 0 | ON | CLAMP |
| CLAMP | 1 | 0 | 0 | ON | OFF |

EN reaches PD without a clock edge, so the headers start to power the periphery as soon as the hub
raises EN. Power-down takes three edges from the one where EN is first seen low. The sequencer
gates its own clock, so no flip-flop toggles in OFF.

### Benches and flow

The logic has two command benches in `signoff/agoram.toml`, run once with no corners. Their
figures below come from run 69834c5.

| Bench | Runs | Figures | CPU |
|---|---|---|---|
| `sequencer` | `make -s sequencer-tb`: the self-checking bench and the reset test in Icarus | failures 0 in 2184 checks, reset_unknowns 0 | 1 s |
| `sequencer_flow` | `scripts/sequencer_flow.py`: the stock OpenROAD flow (ORFS, sky130hd) to a routed block, then OpenSTA on its extracted wires | setup slack 4.358 ns (slow), hold slack 0.217 ns (fast), 0 route violations | 53 s, 576 MB |

The self-checking bench (`tb/agoram_sequencer_tb.sv`) runs the RTL beside a model of the state
table above. The hub's EN, CE and RST_N change 0.5 ns after a CLK edge, and all four outputs are
compared with the model while CLK is high and while it is low, with CE at both levels. We take
every state through a one-cycle EN pulse of each polarity and a reset (with CLK high and with CLK
low), then 1,000 cycles of seeded random EN, CE and resets. Two monitors run all the time: PD may
rise only while SLEEP is high and at least one cycle (20 ns) after SLEEP rose, and SLEEP may fall
only while PD is low. After each reset and one edge with EN low, PD must be 1. A state that missed
a pulse or a reset counts as a failure, and so does a run with too few checks.

The reset test (`tb/agoram_sequencer_reset_tb.sv`) starts four copies of the sequencer with their
state unknown, with CLK held low, held high or running, and EN low or high. It samples every
output each nanosecond for 40 ns of reset and 40 ns after it, and counts the outputs ever seen as
x or z. A compile error or a bench that hangs makes `make` fail, so no figure is printed.

The flow script routes the RTL on a 60 x 60 um die at 50 MHz (`flow/config.mk`,
`flow/agoram_sequencer.sdc`). Timing uses the kit's ss -40 C 1.60 V and ff -40 C 1.95 V
libraries (ORFS `CORNERS = slow fast`), a 5% derate on every delay (`set_timing_derate`), 0.1 ns
of clock uncertainty and `HOLD_SLACK_MARGIN` of 0.1 ns. The clock gate is the RTL's own latch and
gate, mapped to `dlrtn_1` and `nor2b_1`, and OpenSTA times it with a clock gating check. CTS uses
`clkbuf_2` with no insertion delay. The clock is stopped in power-down, where the tree only leaks,
and the delay that CTS first put on the latch's clock made the flow add hold buffers on EN, which
slow the wake-up. The flow may not use `dlygate4sd3_1`, whose hvt PMOS leaks 38 nA in the kit's
ss model (see the design notes), so hold repair takes `clkdlybuf4s50_1`. The flow's results stay
under `build/`. CI runs the flow twice, once in
`make build` for the gate-level netlist below and once as the bench, about 2 CPU minutes in all.

### Gate-level sequencer in the macro benches

`make build` runs the same flow and turns its routed netlist (`6_final.v`) into
`build/sequencer/agoram_sequencer.sp` with `scripts/gen_sequencer_gates.py`. We take the routed
netlist rather than the synthesised one because it holds the clock tree and the hold and port
buffers that the block really has. It has 29 kit cells (two flip-flops, the latch, seven gates,
six clock buffers and two dummy clock loads, four hold delay buffers and seven port buffers), all
on the always-on VDD, with each net's extracted wire capacitance to ground. The tap and fill cells
hold no transistors and are left out. These two decks integrate with Gear's method, because the
trapezoidal rule once let a closed io flip-flop jump in the `macro` bench (see the design notes). The `macro` and `macro_short` benches include it through
`benches/sequencer_gates.inc`, which meters its share of the supply current. The `wakeup` and
`reset_write` benches keep the RTL in co-simulation.

These benches hold RST_N low from time zero, because a kit flip-flop left to the operating point
can settle halfway. Reset leaves CLAMP with PD low, so a hub-side OR holds PD and SLEEP high until
1 ns after RST_N rises, and the `macro` bench still solves its operating point asleep.

| Corner | bits_correct | bits_retained | supply_current (uA) | powerdown_current (nA) | of which the sequencer (nA) | vssa_drift, vddp_drift (mV) | Analysis time (CPU min) |
|---|---|---|---|---|---|---|---|
| tt | 512 | 256 | 182.2 (RTL 178.0) | 3.61 (RTL 3.3) | 0.32 | 0.013, 0.160 | 14.2 (RTL 11.0) |
| ss_cold | 512 | 256 | 161.1 (RTL 156.9) | 3.10 (RTL 2.9) | 0.23 | 0.001, 0.044 | 17.1 (RTL 12.6) |
| ff_hot | 512 | 256 | 212.1 (RTL 209.6) | 19.1 (RTL 15.8) | 4.00 | 0.175, 0.138 | 13.0 (RTL 10.9) |
| sf_hot | 512 | 256 | 159.9 (RTL 156.9) | 7.14 (RTL 6.3) | 1.01 | 0.068, 0.078 | 13.2 (RTL 9.9) |
| fs_cold | 512 | 256 | 164.8 (RTL 160.9) | 3.08 (RTL 2.9) | 0.23 | 0.004, 0.065 | 16.3 (RTL 12.7) |

The gate-level figures are from the `macro` bench in run 69834c5, and the RTL figures from run
b42c3bc, the last CI run with the sequencer in co-simulation. Each gate-level run peaked at
2746 MB, against 2664 MB with the RTL. The supply current rises by 2.5 to 4.2 uA, which holds the
sequencer's clock tree and flip-flops at 50 MHz and the change of integration method (the
trapezoidal rule gave 185.0 uA at tt on the same netlist). Gear's method and the extra cells make
the macro bench 18 to 37% slower, about 18 CPU minutes over the five corners. `macro_short` read
64 of 64 bits at tt in 1.8 CPU minutes and 2743 MB, and CI runs it four times with the faults.

With the trapezoidal rule (run bac60c2, the same netlist) the macro read 504 bits at tt, and all
512 at ss_cold and ff_hot, where its power-down current was 3.07 and 19.1 nA. The first netlist
(run 348b66e, with `dlygate4sd3_1`) read all 512 bits at tt, ss_cold, ff_hot and fs_cold, and drew
192 nA asleep at ss_cold, 189 nA of it in those cells.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file; `cells/agoram.sp` is the top, generated by `scripts/gen_top.py` |
| `layout/` | one script a drawn block (`agoram_column.py`, `agoram_row_decoder.py`, `agoram_control.py`, `agoram_io.py`, `agoram_power.py`), the rule distances and helpers they share (`drawing.py`), the picture scripts (`render_column.py`, `render_leaves.py`), the check of the kit rules that the sign-off deck does not run (`kit_rules.py`) and the list of those rules' breaks that stand (`known_issues`, with no row now) |
| `rtl/agoram_sequencer.sv` | the power sequencer |
| `tb/` | the sequencer's self-checking Icarus bench and its reset test |
| `flow/` | the sequencer's ORFS configuration, its SDC and the slack report that `scripts/sequencer_flow.py` runs on the routed block |
| `benches/` | ngspice decks, the wire estimates that no drawn block carries yet (`wire_estimates.inc`) and the recorded sweeps' configuration (`sweeps.toml`); `macro.sp`, `macro_short.sp`, `wakeup.sp`, `reset_write.sp`, `sleep_leakage.sp` and `hold_margin.sp` are generated by the `scripts/gen_*.py` generators, as the Makefile lists |
| `scripts/` | the generators, `crossings.py`, `sleep_table.py` and `hold_sweep.py` for the recorded runs, and `bench_costs.py`, which sums each bench's CPU time and peak memory from a run |
| `model/` | the model, its command bench and the sweep script |
| `signoff/` | the macro's sign-off configuration with the locked limits, the own configurations of the column and of the four leaves (`row_decoder.toml`, `control.toml`, `io.toml`, `power.toml`), and the pending list |
| `doc/design_review.rst` | the findings of the plan's review, of the first whole macro's and of the built specification's, with their fixes and covering tests |
| `doc/datasheet.rst` | the datasheet, with its plots under `doc/plots/` (each drawn by `scripts/datasheet_plots.py` or `scripts/timing_diagram.py`) |
| `doc/design_notes.rst` | the failures met during bring-up and drawing, with their causes and fixes, and the hand working of the supply lanes |
| `doc/crossings.rst`, `doc/sleep_leakage.rst`, `doc/hold_sweep.rst` | the recorded runs' tables, each written by its script |
| `doc/model.rst` | the model, its figures at the corners, its sweeps and the planted cell fault |
| `tests/` | pytest cases for the measurement code, the generators and the kit rules on the drawn blocks, and the planted faults under `tests/faults/` |
