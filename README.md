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
naming the run that made it. Nothing has been drawn or extracted yet.

RESULTS_TABLE

The rows not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI
prints.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the co-simulation object and the generated netlists, then runs the macro bench at the typical corner through `signoff sim` and prints its figures |
| `make test` | runs the pytest cases, then `signoff run signoff/agoram.toml` whole, and prints `signoff/pending` |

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
| `rtl/agoram_sequencer.sv` | the power sequencer |
| `benches/` | ngspice decks; `benches/macro.sp` is generated by `scripts/gen_macro_bench.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/design_review.rst` | the findings of the plan's review, with their fixes and covering tests |
| `doc/design_notes.rst` | the failures met during bring-up, with their causes and fixes |
| `tests/` | pytest cases for the measurement code and the generators |
