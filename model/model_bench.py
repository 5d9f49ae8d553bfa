#!/usr/bin/env python3
"""Fit the AGORAM model at one corner from block runs, then time the extracted column against it."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agoram_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_12", "sky130_fd_sc_hd__inv_2"]

WORDS = 16
CELLS = 256
MISMATCH_CELLS = 30
MISMATCH_AMPLIFIERS = 30
OFFSET_FIRST_STEP = 0.064
OFFSET_DECISIONS = 10
SLEEP_SWEEP = (0.0, 0.8, 0.005)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class BenchError(Exception):
    pass


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " not set")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        self.analysis_seconds = 0.0
        self.peak_mb = 0.0


# Decks and ngspice

def subcircuit(text, name, source):
    """One .subckt block of a netlist's text."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{source}: no subcircuit {name}")
    return match.group(0)


def kit_cells(folder):
    """The kit's buffers that the decks drive, copied from its cell library."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's buffers cannot be found")
    library = Path(pdk_root) / KIT_LIBRARY
    if not library.is_file():
        raise BenchError(f"{library}: no such file")

    text = library.read_text()
    blocks = [subcircuit(text, cell, library) for cell in KIT_CELLS]
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


def deck(corner, title, body, mismatch=False):
    lines = [f"AGORAM model: {title}", f".include {corner.header}"]
    if mismatch:
        # The header is the nominal section. Switching mismatch on after it gives every instance
        # its own draw from the header's fixed seed.
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {corner.netlist}", f".include {corner.folder / 'kit_cells.spice'}", body, ".end"]
    return "\n".join(lines) + "\n"


def run_spice(corner, name, text, expected):
    """Run one deck in the corner's folder and return the named figures that it printed."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)

    for line in log.splitlines():
        if line.startswith("Total analysis time"):
            corner.analysis_seconds += float(line.split("=")[1])
        elif line.startswith("Maximum ngspice program size"):
            corner.peak_mb = max(corner.peak_mb, float(line.split("=")[1].split()[0]))

    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    return read_figures(log, expected, name)


def read_figures(log, expected, name):
    """The figures that a run printed as 'name = value', failing on an error line or a missing name."""
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|failed", line, re.I)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expected if key not in figures]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}, see {name}.log")
    return figures


# Read path around one column

def hub_inputs(first_edge, address_after_first):
    """Hub clock and inputs through kit buffers, inputs launched 0.5 ns after each edge."""
    launch = first_edge + 0.5
    address = f"pwl(0 0 {launch}n 0 {launch + 0.1}n {{vdd}})" if address_after_first else "0"
    return f"""
vmacro vdd 0 {{vdd}}
vhub vhub 0 {{vdd}}
vclk_src clk_src 0 pulse(0 {{vdd}} {first_edge}n 100p 100p 9.9n 20n)
xclk_buf clk_src 0 0 vhub vhub clk sky130_fd_sc_hd__buf_4
vce_src ce_src 0 {{vdd}}
xce_buf ce_src 0 0 vhub vhub ce sky130_fd_sc_hd__buf_2
vwe_src we_src 0 0
xwe_buf we_src 0 0 vhub vhub we sky130_fd_sc_hd__buf_2
vaddr_src addr_src 0 {address}
xaddr_buf addr_src 0 0 vhub vhub addr sky130_fd_sc_hd__buf_4
vd_src d_src 0 0
xd_buf d_src 0 0 vhub vhub d0 sky130_fd_sc_hd__buf_2
vsleep_src sleep_src 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
xsleep_buf sleep_src 0 0 vhub vhub sleep sky130_fd_sc_hd__buf_2
xpd_buf 0 0 0 vhub vhub pd sky130_fd_sc_hd__buf_2
"""


def periphery():
    outputs = " ".join(f"q{k}" for k in range(WORDS))
    douts = " ".join(f"dout{k}" for k in range(WORDS))
    dqs = " ".join(f"dq{k}" for k in range(WORDS))
    wordlines = " ".join(f"wl{k}" for k in range(WORDS))
    loads = "\n".join(f"cq{k} q{k} 0 10f" for k in range(WORDS))
    return f"""
xpower pd sleep slp vddp vssa vdd 0 agoram_power
xcontrol clk ceq weq slp dwl clkf pre_b wlp wp sae vddp vdd 0 agoram_control
xio clkf addr addr addr addr d0 {' '.join(['0'] * 15)} ce we aq0 aq1 aq2 aq3
+ {dqs} ceq weq slp
+ {douts} {outputs} vddp vdd 0 agoram_io
xdecoder aq0 aq1 aq2 aq3 wlp slp {wordlines} dwl vddp vdd 0 agoram_row_decoder
xloads {wordlines} pre_b wp sae 0 column_loads
.include {ROOT / 'benches' / 'wire_estimates.inc'}
xwire_slp slp 0 agoram_sleep_wire
{loads}
"""


def read_loads(first):
    return "\n".join(f"xload{k} wl0 wl15 pre_b wp sae dq{k} dout{k} vddp vdd vssa 0 column_read_load"
                     for k in range(first, WORDS))


def load_states(first):
    """The read loads' cells start at 1 in both words, as in read_access."""
    states = []
    for k in range(first, WORDS):
        for word in (0, 15):
            states.append(f"v(xload{k}.xc{word}.q)={{vdd}} v(xload{k}.xc{word}.qb)=0")
    return "\n".join(f".ic {line}" for line in states)


def timing_deck(corner):
    """Decoder and control with all sixteen columns as read loads: clock to wordline, wordline to SAE."""
    body = f"""
.include {ROOT / 'benches' / 'column_loads.inc'}
{hub_inputs(8, False)}
{periphery()}
{read_loads(0)}
{load_states(0)}
.save v(vdd) v(clk) v(wl0) v(sae) v(vddp) v(vssa)
.control
tran 20p 12n
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail
meas tran edge when v(clk)=half rise=1 td=7n
meas tran wordline when v(wl0)=half rise=1 td=7n
meas tran sense_enable when v(sae)=half rise=1 td=7n
meas tran precharge_level find v(vddp) at=wordline
meas tran wordline_level find v(wl0) at=sense_enable
meas tran vssa_read find v(vssa) at=sense_enable
let clock_to_wordline = 1e9 * (wordline - edge)
let wordline_to_sae = 1e9 * (sense_enable - wordline)
print clock_to_wordline wordline_to_sae
rusage time space
.endc
"""
    return deck(corner, "clock to wordline and SAE, all columns as read loads", body)


def column_deck(corner):
    """The extracted column with the other fifteen columns' read load: a read of 0, then of 1."""
    wordlines = " ".join(f"wl{k}" for k in range(WORDS))
    body = f"""
.include {ROOT / 'benches' / 'column_loads.inc'}
{hub_inputs(8, True)}
{periphery()}
xcol {wordlines} pre_b wp sae dq0 dout0 vddp vdd vssa 0 agoram_column
{read_loads(1)}

* word 0 holds 0 and word 15 holds 1, and Q starts at 1, so both reads move Q
.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={{vdd}} v(xcol.xc15_q)={{vdd}} v(xcol.xc15_qb)=0
.ic v(dout0)={{vdd}} v(xcol.xsense_dout_b)=0
{load_states(1)}

.save v(vdd) v(clk) v(q0) v(wl0) v(sae) v(xcol.bl) v(xcol.blb)
.control
* 20 ps step over the two reads only, switched at each stop as in read_access
set nostepsizelimit
stop when time = 7n
stop when time = 14n
stop when time = 27n
tran 20p 32n
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
meas tran rail find v(vdd) at=1n
let half = 0.5 * rail
meas tran access_fall trig v(clk) val=half rise=1 td=7n targ v(q0) val=half fall=1 td=7n
meas tran access_rise trig v(clk) val=half rise=1 td=27n targ v(q0) val=half rise=1 td=27n
meas tran sae_read0 when v(sae)=half rise=1 td=7n
meas tran sae_read1 when v(sae)=half rise=1 td=27n
meas tran bl_read0 find v(xcol.bl) at=sae_read0
meas tran blb_read0 find v(xcol.blb) at=sae_read0
meas tran bl_read1 find v(xcol.bl) at=sae_read1
meas tran blb_read1 find v(xcol.blb) at=sae_read1
let column_access_read0 = 1e9 * access_fall
let column_access_read1 = 1e9 * access_rise
let column_split_read0 = blb_read0 - bl_read0
let column_split_read1 = bl_read1 - blb_read1
print column_access_read0 column_access_read1 column_split_read0 column_split_read1
set wr_singlescale
set wr_vecnames
wrdata column_bitlines.data v(wl0) v(xcol.bl) v(xcol.blb) v(sae)
rusage time space
.endc
"""
    return deck(corner, "extracted column, one read of 0 and one of 1", body)


# Bitline capacitance

def wire_capacitance(netlist, net="bl", cell="agoram_column"):
    """Sum of the extracted capacitors on one net of the drawn column."""
    total = 0.0
    found = 0
    for line in subcircuit(Path(netlist).read_text(), cell, netlist).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and net in (fields[1], fields[2]):
            total += spice_number(fields[3])
            found += 1
    if not found:
        raise BenchError(f"{netlist}: no capacitor on {net} in {cell}, so it is not the extracted column")
    return total


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def bitline_cap_deck(corner, current):
    """A known current drawn from each precharged bitline of the extracted column, wordlines low."""
    wordlines = " ".join(["0"] * WORDS)
    body = f"""
vsup vdd 0 {{vdd}}
vperi vddp 0 {{vdd}}
xcol {wordlines} vdd 0 0 0 dout vddp vdd 0 0 agoram_column
ibl xcol.bl 0 pwl(0 0 10p {current})
iblb xcol.blb 0 pwl(0 0 10p {current})
.ic v(xcol.bl)={{vdd}} v(xcol.blb)={{vdd}}
.save v(xcol.bl) v(xcol.blb)
.control
tran 5p 2n
let top = 0.95 * {corner.vdd}
let bottom = 0.5 * {corner.vdd}
meas tran bl_top when v(xcol.bl)=top fall=1
meas tran bl_bottom when v(xcol.bl)=bottom fall=1
meas tran blb_top when v(xcol.blb)=top fall=1
meas tran blb_bottom when v(xcol.blb)=bottom fall=1
let bl_interval = bl_bottom - bl_top
let blb_interval = blb_bottom - blb_top
print bl_interval blb_interval
rusage time space
.endc
"""
    return deck(corner, "bitline capacitance of the extracted column", body)


# Cell, sense amplifier and output

def read_bias(bias):
    return f"""vwl_read wl_read 0 {bias['wordline_level']}
vbl_read bl_read 0 {bias['precharge_level']}
vvssa_read vssa_read 0 {bias['vssa_read']}"""


def cell_dc_deck(corner, bias):
    """Read current of a cell holding 0, and the sleep leakage of a cell and the power block against VSSA."""
    start, stop, step = SLEEP_SWEEP
    body = f"""
vsup vdd 0 {{vdd}}

* read, at the wordline, precharge and VSSA levels of a read in the timing deck
{read_bias(bias)}
vread bl_cell bl_read 0
xread bl_cell bl_read wl_read vdd vssa_read 0 agoram_bitcell
.nodeset v(xread.q)=0 v(xread.qb)={{vdd}}

* asleep, wordline clamped, bitlines at the supply
vcell vdd_cell 0 {{vdd}}
xsleep vdd_cell vdd_cell 0 vdd_cell vssa_cell 0 agoram_bitcell
vcell_vssa vssa_cell vssa 0
.nodeset v(xsleep.q)=0 v(xsleep.qb)={{vdd}}

* power block asleep, VDDP held at ground so the headers see the whole supply
vpower vdd_power 0 {{vdd}}
vvddp vddp 0 0
xpower vdd_power vdd_power slp vddp vssa_footer vdd_power 0 agoram_power
vfooter vssa vssa_footer 0
vvssa vssa 0 0

* a cell leaks less than ngspice's default gmin of 1e-12 S across each junction adds
.options gmin=1e-15

.control
op
let cell_read_current = -i(vread)
print cell_read_current
dc vvssa {start} {stop} {step}
let cell_supply = -i(vcell)
let cell_to_vssa = i(vcell_vssa)
let footer = i(vfooter)
let power_supply = -i(vpower)
set wr_singlescale
set wr_vecnames
wrdata sleep_leakage.data cell_supply cell_to_vssa footer power_supply
rusage time space
.endc
"""
    return deck(corner, "cell read current and sleep leakage", body)


def cell_mismatch_deck(corner, bias):
    cells = [read_bias(bias)]
    for k in range(MISMATCH_CELLS):
        cells.append(f"vread{k} bl{k} bl_read 0\nxcell{k} bl{k} bl_read wl_read vdd vssa_read 0 agoram_bitcell\n"
                     f".nodeset v(xcell{k}.q)=0 v(xcell{k}.qb)={{vdd}}")
    prints = "\n".join(f"let cell_current_{k} = -i(vread{k})\nprint cell_current_{k}" for k in range(MISMATCH_CELLS))
    body = f"""
vsup vdd 0 {{vdd}}
{chr(10).join(cells)}
.control
op
{prints}
rusage time space
.endc
"""
    return deck(corner, "read current of mismatched cells", body, mismatch=True)


def sense_deck(corner, split, bitline_cap, precharge):
    """The sense amplifier fired on the model's split in both directions, with its output gate and pin load."""
    low = max(precharge - split, 0.0)
    loads = "\n".join(f"xsa_load{k} vddp bl_load sae dout_load{k} vddp vdd 0 agoram_sense_amp"
                      for k in range(WORDS - 2))
    body = f"""
vsup vdd 0 {{vdd}}
vperi vddp 0 {precharge}
vslp slp 0 0

* read of 0 pulls bl down, read of 1 pulls blb down
vbl0 bl0_src 0 {low}
vblb0 blb0_src 0 {precharge}
vbl1 bl1_src 0 {precharge}
vblb1 blb1_src 0 {low}
rbl0 bl0_src bl0 5k
rblb0 blb0_src blb0 5k
rbl1 bl1_src bl1 5k
rblb1 blb1_src blb1 5k
cbl0 bl0 0 {bitline_cap}
cblb0 blb0 0 {bitline_cap}
cbl1 bl1 0 {bitline_cap}
cblb1 blb1 0 {bitline_cap}

xsa0 bl0 blb0 sae dout0 vddp vdd 0 agoram_sense_amp
xsa1 bl1 blb1 sae dout1 vddp vdd 0 agoram_sense_amp
* The io is drawn as one flat block, so its isolation gate is taken from the schematic.
{subcircuit((ROOT / 'cells' / 'agoram_io.sp').read_text(), 'agoram_io_isolation', 'cells/agoram_io.sp')}
xiso0 dout0 slp q0 vddp vdd 0 agoram_io_isolation
xiso1 dout1 slp q1 vddp vdd 0 agoram_io_isolation
cq0 q0 0 10f
cq1 q1 0 10f

* SAE through a kit buffer into the line of sixteen amplifiers, extracted wire of fifteen columns
vsae_src sae_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
xsae_buf sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_12
vbl_load bl_load 0 {precharge - 0.1}
{loads}
csae sae 0 148f

* each read starts from the opposite value
.ic v(dout0)={{vdd}} v(xsa0.dout_b)=0 v(dout1)=0 v(xsa1.dout_b)={{vdd}}

.control
tran 5p 3.5n
meas tran rail find v(vdd) at=0.5n
let half = 0.5 * rail
meas tran fire when v(sae)=half rise=1
meas tran sae_low when v(sae)=0.1*rail rise=1
meas tran sae_high when v(sae)=0.9*rail rise=1
meas tran decide0 when v(xsa0.out_blb)=half fall=1
meas tran latch0 when v(dout0)=half fall=1
meas tran out0 when v(q0)=half fall=1
meas tran decide1 when v(xsa1.out_bl)=half fall=1
meas tran latch1 when v(dout1)=half rise=1
meas tran out1 when v(q1)=half rise=1
let sense_read0 = 1e9 * (decide0 - fire)
let latch_read0 = 1e9 * (latch0 - decide0)
let output_read0 = 1e9 * (out0 - latch0)
let sense_read1 = 1e9 * (decide1 - fire)
let latch_read1 = 1e9 * (latch1 - decide1)
let output_read1 = 1e9 * (out1 - latch1)
let sae_edge = 1e9 * (sae_high - sae_low)
print sense_read0 latch_read0 output_read0 sense_read1 latch_read1 output_read1 sae_edge
rusage time space
.endc
"""
    return deck(corner, "sense amplifier, SR latch and output gate", body)


def offset_deck(corner):
    """Mismatched sense amplifiers, each finding its own offset by bisection, once from each held value.

    Each amplifier has its own SAE buffer and the sa_offset bench's bitline load, so the offsets
    compare with that bench's. The split of each amplifier lives in its own two bitline sources
    between decisions. The mismatch draws stay the same across alterparam and reset.
    """
    common = corner.vdd - 0.075
    count = MISMATCH_AMPLIFIERS
    circuit = [".param held=0"]
    for k in range(count):
        circuit.append(f"""vbl{k} bl{k}_src 0 {common}
vblb{k} blb{k}_src 0 {common}
rbl{k} bl{k}_src bl{k} 5k
rblb{k} blb{k}_src blb{k} 5k
cbl{k} bl{k} 0 35f
cblb{k} blb{k} 0 35f
xsae{k} sae_src 0 0 vdd vdd sae{k} sky130_fd_sc_hd__buf_2
xsa{k} bl{k} blb{k} sae{k} dout{k} vddp vdd 0 agoram_sense_amp
xload{k} dout{k} 0 0 vdd vdd dout_load{k} sky130_fd_sc_hd__inv_2
.ic v(dout{k})={{held * vdd}} v(xsa{k}.dout_b)={{(1 - held) * vdd}}""")

    # a decision counts only with both latches settled on opposite rails
    decisions = []
    for k in range(count):
        decisions.append(f"""let split = @vbl{k}[dc] - @vblb{k}[dc]
let last = length(v(dout{k})) - 1
let read_one = v(dout{k})[last] gt $high and v(xsa{k}.dout_b)[last] lt $low and v(xsa{k}.out_bl)[last] lt $low and v(xsa{k}.out_blb)[last] gt $high
let read_zero = v(dout{k})[last] lt $low and v(xsa{k}.dout_b)[last] gt $high and v(xsa{k}.out_bl)[last] gt $high and v(xsa{k}.out_blb)[last] lt $low
if read_one
  let split = split - $step
else
  if read_zero
    let split = split + $step
  else
    if $step gt 2e-4
      echo "Error: amplifier {k} holding $held did not settle"
    end
  end
end
let level = {common} + split / 2
alter vbl{k} dc = $&level
let level = {common} - split / 2
alter vblb{k} dc = $&level""")
    results = "\n".join(f"let offset_{k}_$held = @vbl{k}[dc] - @vblb{k}[dc]\nprint offset_{k}_$held"
                         for k in range(count))
    saved = " ".join(f"v(dout{k}) v(xsa{k}.dout_b) v(xsa{k}.out_bl) v(xsa{k}.out_blb)" for k in range(count))
    search = f"""set step = {OFFSET_FIRST_STEP}
repeat {OFFSET_DECISIONS}
tran 10p 4n
{chr(10).join(decisions)}
let halved = $step / 2
set step = $&halved
destroy all
end
{results}"""
    body = f"""
vsup vdd 0 {{vdd}}
vperi vddp 0 {{vdd}}
vsae_src sae_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
{chr(10).join(circuit)}
.control
save {saved}
set low = {0.1 * corner.vdd}
set high = {0.9 * corner.vdd}
set held = 0
{search}
alterparam held = 1
reset
save {saved}
set held = 1
{search}
rusage time space
.endc
"""
    return deck(corner, "sense amplifier offset", body, mismatch=True)


def amplifier_offsets(corner):
    """Offset of each mismatched amplifier, the worse of its two held values."""
    count = MISMATCH_AMPLIFIERS
    names = [f"offset_{k}_{held}" for k in range(count) for held in (0, 1)]
    found = run_spice(corner, "offset", offset_deck(corner), names)
    offsets = np.array([[found[f"offset_{k}_{held}"] for held in (0, 1)] for k in range(count)])
    reach = 2 * OFFSET_FIRST_STEP * (1 - 0.5 ** OFFSET_DECISIONS)
    beyond = sorted(set(np.nonzero(np.abs(offsets) >= reach - 1e-9)[0]))
    if beyond:
        raise BenchError(f"offset: amplifiers {beyond} read one value throughout, offset beyond "
                         f"{1000 * reach:.0f} mV")
    return np.where(np.abs(offsets[:, 1]) > np.abs(offsets[:, 0]), offsets[:, 1], offsets[:, 0])


# The fit

def fit(corner, column=True):
    kit_cells(corner.folder)
    figures = {"supply_v": corner.vdd, "temperature_c": corner.temperature}

    timing = run_spice(corner, "timing", timing_deck(corner),
                       ["clock_to_wordline", "wordline_to_sae", "precharge_level", "wordline_level", "vssa_read"])
    figures["clock_to_wordline_ns"] = timing["clock_to_wordline"]
    figures["wordline_to_sae_ns"] = timing["wordline_to_sae"]
    figures["precharge_v"] = timing["precharge_level"]

    cell = run_spice(corner, "cell_dc", cell_dc_deck(corner, timing), ["cell_read_current"])
    i_cell = cell["cell_read_current"]
    figures["cell_current_ua"] = 1e6 * i_cell

    spread = run_spice(corner, "cell_mismatch", cell_mismatch_deck(corner, timing),
                       [f"cell_current_{k}" for k in range(MISMATCH_CELLS)])
    currents = np.array([spread[f"cell_current_{k}"] for k in range(MISMATCH_CELLS)])
    current_sigma_rel = np.std(currents, ddof=1) / np.mean(currents)
    figures["cell_current_sigma_pct"] = 100 * current_sigma_rel

    probe_current = 100e-6
    cap = run_spice(corner, "bitline_cap", bitline_cap_deck(corner, probe_current), ["bl_interval", "blb_interval"])
    swing = 0.45 * corner.vdd
    bitline_cap = max(probe_current * cap["bl_interval"] / swing, probe_current * cap["blb_interval"] / swing)
    figures["bitline_cap_ff"] = 1e15 * bitline_cap
    figures["bitline_wire_ff"] = 1e15 * wire_capacitance(corner.netlist)

    split = model.split_at_sense(i_cell, 1e-9 * timing["wordline_to_sae"], bitline_cap, timing["precharge_level"])
    figures["split_mv"] = 1000 * split

    sense = run_spice(corner, "sense", sense_deck(corner, split, bitline_cap, timing["precharge_level"]),
                      [f"{stage}_read{value}" for stage in ("sense", "latch", "output") for value in (0, 1)])
    reads = []
    for value in (0, 1):
        reads.append(model.access_time(timing["clock_to_wordline"], timing["wordline_to_sae"],
                                       sense[f"sense_read{value}"], sense[f"latch_read{value}"],
                                       sense[f"output_read{value}"]))
    worse = int(np.argmax(reads))
    figures["sense_ns"] = sense[f"sense_read{worse}"]
    figures["latch_ns"] = sense[f"latch_read{worse}"]
    figures["output_ns"] = sense[f"output_read{worse}"]
    figures["model_access_ns"] = model.worst_access(*reads)

    offsets = amplifier_offsets(corner)
    offset_sigma = np.std(offsets, ddof=1)
    offset_mean = np.mean(offsets)
    figures["sa_offset_mean_mv"] = 1000 * offset_mean
    figures["sa_offset_sigma_mv"] = 1000 * offset_sigma
    figures["model_sense_sigmas"] = model.sense_margin_sigmas(split, offset_sigma)
    figures["read_fail_sigmas"] = model.read_margin_sigmas(split, offset_sigma, current_sigma_rel, offset_mean)
    figures["read_fail_per_read"] = model.read_fail_probability(split, offset_sigma, current_sigma_rel, offset_mean)

    sleep = model.sleep_state(corner.folder / "sleep_leakage.data", CELLS)
    figures["vssa_sleep_mv"] = 1000 * sleep["vssa"]
    figures["powerdown_na"] = 1e9 * sleep["powerdown"]
    figures["array_sleep_na"] = 1e9 * sleep["array"]
    figures["header_sleep_na"] = 1e9 * sleep["power_block"]

    if column:
        measured = run_spice(corner, "column", column_deck(corner),
                             ["column_access_read0", "column_access_read1", "column_split_read0",
                              "column_split_read1"])
        column_access = model.worst_access(measured["column_access_read0"], measured["column_access_read1"])
        figures["column_access_ns"] = column_access
        figures["column_split_mv"] = 1000 * model.worst_split(measured["column_split_read0"],
                                                              measured["column_split_read1"])
        figures["access_error_pct"] = model.access_error_pct(figures["model_access_ns"], column_access)

    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="fit the model from the block runs and leave out the extracted column")
    arguments = parser.parse_args()

    try:
        corner = Corner()
        figures = fit(corner, column=not arguments.blocks_only)
    except (BenchError, model.TableError, ValueError) as error:
        print(f"Error: model bench: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model bench at {corner.name}: ngspice analysis {corner.analysis_seconds:.1f} s, "
          f"largest run {corner.peak_mb:.0f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
