#!/usr/bin/env python3
"""Write benches/macro.sp, the whole-macro bench, from its access schedule."""
import sys
from pathlib import Path

from benchgen import (BITS, LAUNCH, MAX_STEP, PERIOD, RAMP, SAMPLE, SEQUENCER_GATES, WORDS, control_end,
                     gate_level_reset, gear_integration, hub_and_macro, low_gmin, pattern, read_checks,
                     skip_plain_newton, sleep_preset)

FIRST_EDGE = 20.0      # ns
INPUTS_LOW = 10.0      # ns, where the inputs leave the high level they hold at the operating point
PRESET_DELAY = 10.0    # ns from the clock stop to the preset of VSSA and VDDP
PRESET = 300.0         # ns with VSSA and VDDP pulled to their solved levels
# ns from the release to the window. With gmin at 1e-15 the nodes that the preset leaves alone take
# far longer to settle: after 3 us VDDP still drifted 1.5 to 2.8 mV a microsecond at tt, sf_hot and
# fs_cold and the window's current came out negative. After 30 us both drifts are under 0.02 mV.
SETTLE = 30000.0
WINDOW = 1000.0        # ns of power-down current at the end of the dwell


class Schedule:
    """Hub signals by the edge that captures them; each level is launched LAUNCH ns after the edge before."""

    def __init__(self):
        self.steps = []
        self.reads = []

    def edge_time(self, index):
        return FIRST_EDGE + index * PERIOD

    def launch_time(self, index):
        return self.edge_time(index - 1) + LAUNCH

    def access(self, index, kind, word, data, phase):
        self.steps.append((index, {"ce_src": 1, "we_src": int(kind == "write"), "address": word, "data": data}))
        if kind == "read":
            self.reads.append((phase, self.edge_time(index) + SAMPLE, data))

    def idle(self, index, **levels):
        self.steps.append((index, {"ce_src": 0, **levels}))


def build():
    schedule = Schedule()

    # edge 0 takes the sequencer from CLAMP to ON; write A everywhere, then read A and write B word by word
    edge = 1
    for word in range(WORDS):
        schedule.access(edge, "write", word, pattern(word), "a")
        edge += 1
    first_read = edge
    for word in range(WORDS):
        schedule.access(edge, "read", word, pattern(word), "a")
        schedule.access(edge + 1, "write", word, pattern(word, True), "b")
        edge += 2
    alternating = (schedule.edge_time(first_read), schedule.edge_time(edge))

    # power-down: EN is seen low at the next edge, then DRAIN, CLAMP and OFF
    en_fall = schedule.launch_time(edge)
    schedule.idle(edge)
    schedule.idle(edge + 1, held_high=True)
    off_edge = edge + 2
    clock_stop = schedule.edge_time(off_edge) + PERIOD / 2

    # dwell: preset to the solved sleep levels, release, settle, then the window
    preset = (clock_stop + PRESET_DELAY, clock_stop + PRESET_DELAY + RAMP + PRESET)
    window_start = preset[1] + RAMP + SETTLE
    window = (window_start, window_start + WINDOW)

    # wake with EN launched just after the first edge after the window
    wake_edge = off_edge + 1
    while schedule.edge_time(wake_edge) < window[1] + 1.0:
        wake_edge += 1
    en_rise = schedule.edge_time(wake_edge) + LAUNCH
    for word in range(WORDS):
        schedule.access(wake_edge + 1 + word, "read", word, pattern(word, True), "b")
    stop = schedule.edge_time(wake_edge + 1 + WORDS) + 2.0
    return schedule, dict(alternating=alternating, en_fall=en_fall, clock_stop=clock_stop, clock_restart=schedule.edge_time(wake_edge),
                          preset=preset, en_rise=en_rise, window=window, stop=stop)


def flop_register_file():
    """Deck lines of two kit flip-flops, storing 0 and 1 with their clock low, on a supply of their own."""
    return [
        "* the hub's register file today, one flop storing 0 and one storing 1",
        "* Their clock pulses once at the start, so each slave holds its D, and then stays low.",
        "vflop vflop 0 {vdd}",
        "vflop_clk_src flop_clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)",
        "xflop_clk_buf flop_clk_src 0 0 vhub vhub flop_clk sky130_fd_sc_hd__buf_1",
        "xflop0 flop_clk 0 0 0 vflop vflop flop_q0 sky130_fd_sc_hd__dfxtp_1",
        "xflop1 flop_clk vflop 0 0 vflop vflop flop_q1 sky130_fd_sc_hd__dfxtp_1",
    ]


def clock(times):
    points, (restart_at, stop_at, end) = [(0.0, 0)], (times["clock_restart"], times["clock_stop"], times["stop"])
    time = FIRST_EDGE
    while time < end:
        if stop_at <= time < restart_at:
            time = restart_at
            continue
        points += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD
    return points


def signal_points(schedule, name, bit=None):
    points = [(0.0, 1), (INPUTS_LOW, 0)]
    for index, levels in sorted(schedule.steps, key=lambda step: step[0]):
        time = schedule.launch_time(index)
        if levels.get("held_high"):
            value = 1
        elif name in ("ce_src", "we_src"):
            value = levels.get(name, 0)
        elif name == "a" and "address" in levels:
            value = (levels["address"] >> bit) & 1
        elif name == "d" and "data" in levels:
            value = levels["data"][bit]
        else:
            continue
        points.append((time, value))
    return points


def deck():
    schedule, times = build()
    hub = [("ce_src", "ce_hub", signal_points(schedule, "ce_src")), ("we_src", "we", signal_points(schedule, "we_src"))]
    hub += [(f"a{bit}_src", f"a{bit}", signal_points(schedule, "a", bit)) for bit in range(4)]
    hub += [(f"d{bit}_src", f"d{bit}", signal_points(schedule, "d", bit)) for bit in range(BITS)]
    reset, reset_note = gate_level_reset()
    hub += [("en_src", "en", [(0.0, 1), (times["en_fall"], 0), (times["en_rise"], 1)]),
            reset]
    lines = hub_and_macro("AGORAM macro at 50 MHz: checkerboard, power-down, wake", "scripts/gen_macro_bench.py",
                          reset_note, clock(times), [(source, f"{source}_buf", net, points, []) for source, net, points in hub],
                          sequencer=SEQUENCER_GATES)
    lines += [
        "",
        "* The array starts out holding B, so every write of A flips its cell. Left to the operating",
        "* point, the cells would sit balanced halfway and any write would look good. Only the high node",
        "* of each cell is held while the operating point is solved, so the low node settles on VSSA.",
        "* The column is simulated from its flat extraction, where a cell's q is xc<word>_q.",
    ]
    for word in range(WORDS):
        nodes = [f"v(xm.xcol{bit}.xc{word}_{'q' if value else 'qb'})={{vdd}}"
                 for bit, value in enumerate(pattern(word, inverse=True))]
        lines.append(".ic " + " ".join(nodes))
    lines += [
        "",
        "* solved sleep levels",
        "* The operating point is solved asleep, with the inputs high and the array holding B, which is",
        "* the state of the dwell, so VSSA and VDDP start where an unbounded dwell leaves them. Left to",
        "* their own leakage they take tens of microseconds to get back there at ff_hot and far longer",
        "* cold, so both are pulled back to the sampled levels once the headers are off. The pull is",
        f"* released {SETTLE:.0f} ns before the window, so only the macro holds either net while the",
        "* current and the drift are measured.",
    ]
    lines += sleep_preset([times["preset"]])
    lines += ["", *flop_register_file(), "", *skip_plain_newton(), "", *gear_integration(), "", *low_gmin()]
    saved = " ".join(f"v(q{bit})" for bit in range(BITS))
    window = times["window"]
    lines += [
        "",
        f".save {saved} v(xm.vssa) v(xm.vddp) v(vssa_solved) v(vddp_solved) v(vdd) i(vmacro) i(vseq_supply) i(vflop)"
        " v(pd) v(sleep)",
        "",
        ".control",
        f"tran 0.2n {times['stop']:.1f}n 0 {MAX_STEP:.0f}n",
        "",
        "* supply current over the alternating reads and writes",
        f"meas tran i_active avg i(vmacro) from={times['alternating'][0]:.1f}n to={times['alternating'][1]:.1f}n",
        "let supply_current = -i_active * 1e6",
        "print supply_current",
        "",
        "* sleep levels solved at the operating point",
        f"meas tran vssa_solved_at find v(vssa_solved) at={window[0]:.1f}n",
        f"meas tran vddp_solved_at find v(vddp_solved) at={window[0]:.1f}n",
        "let vssa_solved = vssa_solved_at * 1000",
        "let vddp_solved = vddp_solved_at * 1000",
        "print vssa_solved vddp_solved",
        "",
        "* power-down current and sleep levels over the window, drift as the spread within it",
        f"meas tran i_sleep avg i(vmacro) from={window[0]:.1f}n to={window[1]:.1f}n",
        "let powerdown_current = -i_sleep * 1e6",
        "print powerdown_current",
        "",
        "* the register file that the macro replaces, 256 flops, half of them storing 1, in nA",
        f"meas tran i_flops avg i(vflop) from={window[0]:.1f}n to={window[1]:.1f}n",
        f"let flop_file_current = -i_flops * 1e9 * {WORDS * BITS // 2}",
        "let flop_ratio = flop_file_current / (powerdown_current * 1000)",
        "print flop_file_current flop_ratio",
        "",
        "* the gate-level sequencer's share of it",
        f"meas tran i_sequencer avg i(vseq_supply) from={window[0]:.1f}n to={window[1]:.1f}n",
        "let sequencer_current = i_sequencer * 1e6",
        "print sequencer_current",
    ]
    for net in ("vssa", "vddp"):
        lines += [
            f"meas tran {net}_end find v(xm.{net}) at={window[1]:.1f}n",
            f"meas tran {net}_high max v(xm.{net}) from={window[0]:.1f}n to={window[1]:.1f}n",
            f"meas tran {net}_low min v(xm.{net}) from={window[0]:.1f}n to={window[1]:.1f}n",
            f"let {net}_sleep = {net}_end * 1000",
            f"let {net}_drift = ({net}_high - {net}_low) * 1000",
        ]
    lines += [
        "print vssa_sleep vssa_drift vddp_sleep vddp_drift",
        "",
        "* read-back, a bit counts within 20% of its rail",
        f"meas tran rail find v(vdd) at={times['alternating'][0]:.1f}n",
        "let bits_a = 0",
        "let bits_b = 0",
    ]
    for number, (phase, time, expected) in enumerate(schedule.reads):
        lines += read_checks(f"bits_{phase}", f"r{number}_", expected, time, 0.2, 0.8)
    lines += [
        "let bits_correct = bits_a + bits_b",
        "let bits_retained = bits_b",
        "print bits_correct bits_retained",
        *control_end(),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/macro.sp")
    target.write_text(deck())
