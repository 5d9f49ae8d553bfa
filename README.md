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

Figures from the schematic (transistors with junction areas and estimated wire loads), each
naming the run that made it. They predate the drawn column, whose own figures are under Drawn column.

All figures below come from one run, `signoff run signoff/agoram.toml` at commit 4f6935e on
2026-12-25 (called run 4f6935e here). The mismatch rows give mean minus three sigma, or sigma for
the offset, over 30 fixed-seed samples a corner.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit |
|---|---|---|---|---|---|---|---|
| bits_correct (function) | at least 512 | 512 | 512 | 512 | 512 | 512 | bits |
| supply_current, 50 MHz | at most 400 | 149.3 | 132.6 | 175.3 | 133.0 | 134.3 | uA |
| powerdown_current | at most 2 (stretch 0.5) | 0.010 | 0.0024 | 0.435 | 0.029 | 0.0039 | uA |
| bits_retained | at least 256 | 256 | 256 | 256 | 256 | 256 | bits |
| access_time | at most 5 (stretch 3.5 at tt) | 1.373 | 2.091 | 1.065 | 1.618 | 1.744 | ns |
| storage_node_rise | at most 300 | 147.4 | 104.9 | 187.3 | 154.4 | 103.8 | mV |
| bitline_split | at least 150 | 502.3 | 435.0 | 579.0 | 555.3 | 375.0 | mV |
| sa_offset_sigma | at most 10 | 5.39 | 5.19 | 5.64 | 6.06 | 4.80 | mV |
| read_snm | at least 50 | 316.8 | 327.9 | 276.2 | 212.1 | 347.9 | mV |
| write_trip | at least 300 | 539.5 | 371.4 | 697.5 | 573.1 | 300.6 | mV |
| wakeup_time | at most 50 | 21.77 | 22.42 | 21.50 | 22.06 | 22.10 | ns |
| wake_write_bits (project row) | at least 16 | 16 | 16 | 16 | 16 | 16 | bits |

The goal sense_margin_sigmas (bitline split over offset sigma) is 61.9 against at least 6. Every
row is met on the schematic, and only the typical corner is required for supply_current and the
access-time stretch; the other supply_current figures are printed by the same runs. Two figures
have little room. write_trip at fs_cold is 0.6 mV above its limit, and powerdown_current at
ff_hot is 0.435 uA against the 0.5 uA stretch.

The macro bench also prints the sleep levels at the end of its 4.5 us dwell. VDDP falls slowly
behind the hvt headers (1.72 V at tt, 1.09 V at ff_hot), and VSSA has not yet reached its bias
(-12.7 mV at tt, 79 mV at ff_hot and still rising by 20 mV a microsecond). The settled levels,
from the operating point of the wakeup bench, are VSSA 318 mV at tt and 378 mV at ff_hot. The
power-down current above is therefore taken with the array close to ground, where it leaks more
than on its bias. This gap is listed in `signoff/pending`.

CPU time of each bench in run 4f6935e, in minutes a corner. Each ngspice run uses one thread, and
the time is read from the timestamps of its deck and its log (the wakeup bench also prints
ngspice's own analysis time, which agrees to within 0.2 minutes). The mismatch benches give the
sum of their 30 samples.

| Bench | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| macro | 34.7 | 41.8 | 30.3 | 31.9 | 38.4 |
| wakeup | 7.3 | 12.7 | 5.5 | 5.7 | 11.4 |
| read_access | 1.7 | 1.3 | 1.4 | 1.4 | 1.4 |
| cell_snm | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| cell_write | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| sa_offset | 0.6 | 0.5 | 0.5 | 0.5 | 0.5 |

That is about 231 CPU minutes in all, and 42 minutes of wall time on 8 cores, because the slowest
macro run sets it. The plan budgeted about 15 minutes a corner for the macro and 30 minutes for
the whole of CI, so both are over, and `signoff/pending` lists the overrun.

The rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI
prints.

## Drawn column

The critical column (`cells/agoram_column.sp`) is drawn by `layout/agoram_column.py`, a klayout.db
script, under the kit's ordinary logic rules. It is 2.61 um wide, the pitch at which sixteen columns
sit side by side, and 102.34 um tall. From the bottom it holds the sense amplifier, the write driver,
the precharge and the sixteen cells, which are 2.61 by 4.065 um each and mirrored in pairs around a
shared N+ tap. A P+ substrate tap row follows every four cells. bl and blb run in met2 over the
outer contacts, vssa (in the array) and vddp (in the periphery) in met2 down the middle, and vdd and
vss in met3. The wordlines, pre_b, wp, sae and d cross the column in met1, so neighbouring columns
join them by abutment. The six bitcell sizes are constants at the top of the script.

The sense amplifier's input pair and latch NMOS are split into 1 um fingers in common-centroid
order (A A B B B B A A, with a dummy gate at each end of the input strip), and sae climbs the
amplifier in two mirrored lanes, so that both halves see the same wire and junction. The
extraction gives 16.8 fF of wire on bl and 16.2 fF on blb.

![The drawn column, cut into four pieces, bottom left to top right](doc/agoram_column.png)

`signoff/column.toml` signs the column off alone. It asks for zero DRC errors (the kit's KLayout
deck and Magic's full rules), an LVS match against the column and its four subcells, and one row on
the extracted netlist from `benches/column_read.sp`. That bench drives the column through kit
buffers, writes word 15 and word 0, reads them back with sense enable launched 0.1 ns after the
wordline, and takes the worse bitline split. The configuration also plants a missing contact
(`tests/faults/column_missing_contact.patch`), which LVS must catch.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit |
|---|---|---|---|---|---|---|---|
| column_split (extracted) | at least 150 | 775.0 | 557.0 | 1043.6 | 664.4 | 531.5 | mV |
| sense delay, sae to dout (printed only) | | 0.435 | 0.699 | 0.320 | 0.483 | 0.610 | ns |

A whole `signoff run signoff/column.toml` takes about 11 s of wall time and 37 s of CPU: DRC 4 to
6 s, LVS 1 to 2 s, and about 7 s of CPU for each column_read run (170 MB).

The macro configuration gives the column its layout, so `read_access`, `macro` and `wakeup`
simulate its extraction, and `benches/column_loads.inc` carries fifteen times one column's
extracted wire on each control line and wordline. `read_access` with the extracted column gave:

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Unit |
|---|---|---|---|---|---|---|---|
| access_time | at most 5 (stretch 3.5 at tt) | 1.616 | 2.481 | 1.258 | 1.901 | 2.061 | ns |
| storage_node_rise | at most 300 | 125.3 | 95.2 | 152.2 | 123.1 | 93.4 | mV |
| bitline_split | at least 150 | 836.5 | 760.9 | 982.4 | 869.4 | 637.3 | mV |

Each of these runs took 73 to 91 s of CPU with the KLU solver and held 915 MB. The decoder,
control, io and power blocks in that bench are still schematics. The cell in all of these figures
has the sizes now in `cells/agoram_bitcell.sp` (pull-down 1.26/0.15, access 0.63/0.15, pull-up
0.63/0.23), which no other row of the table under Results has been run with yet.

The macro and wakeup benches set each cell's starting value through the extraction's flat node
names (for example `v(xm.xcol0.xc0_q)`), because signoff maps a schematic probe name into an
extracted cell only where that cell is placed at the deck's top level. These two benches therefore
no longer run with `signoff sim --schematic`, where those nodes do not exist.

## Commands

| Command | What it does | Cost |
|---|---|---|
| `make` | builds the co-simulation object, the generated netlists and the column's GDS, then runs the short macro bench (`benches/macro_short.sp`, four words written and read back) at tt through `signoff sim` and prints its figures and time | about 1.5 CPU minutes, 2.7 GB |
| `make macro` | the whole macro bench at tt: the checkerboard and its inverse, power-down on the settled bias, wake and read-back | about 11 CPU minutes, 2.7 GB |
| `make layout` | draws the column into `build/layout/agoram_column.gds` with the EDA Python (`$PYTHON_EXE`), which has klayout.db | seconds |
| `make picture` | renders `doc/agoram_column.png` from that GDS | seconds |
| `make test` | builds, runs the pytest cases, then `signoff run` whole on each configuration in `signoff/` (`agoram.toml` and `column.toml`), and prints `signoff/pending` | see CPU time and memory below |
| `make reset-write` | recorded run: RST_N falls during a write at ff_hot, then all 16 words are read back | about 12 CPU minutes, 2.7 GB |
| `make hold-sweep` | recorded run: the input-hold sweep of the io flip-flops, written to `doc/hold_sweep.rst` | about 10 CPU minutes |
| `make sleep-leakage` | recorded run: the sleep-state current split by block and the source bias's cut, written to `doc/sleep_leakage.rst` | about 5 CPU minutes a corner at tt, far more cold |
| `make crossings` | recorded run: each block's shortest bench at the corner crossings, written to `doc/crossings.rst` | about 3 hours of CPU, 6 runs at once |

The project needs the sign-off command `signoff`, which is installed on the build machine. It runs
the benches at every corner, with the fixed-seed mismatch samples, and holds each figure to its
limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. ngspice 45 and Icarus Verilog 13 are also needed,
and `.ci/run` installs the Python packages from `requirements.txt`.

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

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file; `cells/agoram.sp` is the top, generated by `scripts/gen_top.py` |
| `layout/` | `agoram_column.py` draws the column, `render_column.py` makes its picture |
| `rtl/agoram_sequencer.sv` | the power sequencer |
| `benches/` | ngspice decks; `benches/macro.sp` is generated by `scripts/gen_macro_bench.py` |
| `signoff/` | the macro's sign-off configuration with the locked limits, the column's own configuration, and the pending list |
| `doc/design_review.rst` | the findings of the plan's review, with their fixes and covering tests |
| `doc/design_notes.rst` | the failures met during bring-up, with their causes and fixes |
| `tests/` | pytest cases for the measurement code and the generators, and the planted faults under `tests/faults/` |
