#!/usr/bin/env python3
"""Write benches/wakeup.sp, the wake-up bench, from its schedule."""
import sys
from pathlib import Path

from benchgen import (ADDRESS_BITS, BITS, LAUNCH, MAX_STEP, PERIOD, RAMP, SAMPLE, WORDS, control_end, hub_and_macro,
                     pattern, read_checks, restore_trtol, skip_plain_newton, sleep_preset)

SETTLED = (0.1, 0.9)   # a bit is correct below 10% or above 90% of the rail

RESET_RELEASE = 0.2    # ns
RESET_EDGE = 0.5       # ns, the edge that takes the sequencer from CLAMP to OFF
FIRST_WAKE = 20.0      # ns, edge E0 of the first wake-up
DWELL = 200.0          # ns with CLK held low before the late and the write wake-ups
LATE_LEAD = 3.5        # ns from the late EN launch to its edge E1, chosen in the deck's comment
PRESET_DELAY = 5.0     # ns from the clock's last fall to the preset of VSSA and VDDP
RELEASE_LEAD = 20.0    # ns from the release of the preset to the restarted clock

FIRST_WORD = 5         # read at the first wake-up
LATE_WORD = 10         # read at the late wake-up
WRITE_WORD = 12        # written with its inverse, then read, at the third wake-up


class Schedule:
    """Clock edges and hub levels as (time, level) changes, each level launched LAUNCH ns after its edge."""

    def __init__(self):
        self.edges = [RESET_EDGE]
        self.levels = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)], "en": [(0.0, 0)], "ce": [(0.0, 0)], "we": [(0.0, 0)]}
        self.levels.update({f"a{bit}": [(0.0, 0)] for bit in range(ADDRESS_BITS)})
        self.levels.update({f"d{bit}": [(0.0, 0)] for bit in range(BITS)})
        self.times = {}

    def set(self, time, name, value):
        self.levels[name].append((time, value))

    def burst(self, start, count):
        """Restart CLK at start for count edges; returns their times."""
        edges = [start + index * PERIOD for index in range(count)]
        self.edges += edges
        return edges

    def access(self, edge, word, write=False, data=None):
        """An access taken at edge, launched after the edge before it."""
        launch = edge - PERIOD + LAUNCH
        self.set(launch, "ce", 1)
        self.set(launch, "we", int(write))
        for bit in range(ADDRESS_BITS):
            self.set(launch, f"a{bit}", (word >> bit) & 1)
        for bit, value in enumerate(data or []):
            self.set(launch, f"d{bit}", value)

    def idle(self, edge):
        self.set(edge - PERIOD + LAUNCH, "ce", 0)
        self.set(edge - PERIOD + LAUNCH, "we", 0)


def build():
    schedule = Schedule()
    times = schedule.times

    # first wake: EN launched just after E0, read at E1, then DRAIN, CLAMP and OFF
    edges = schedule.burst(FIRST_WAKE, 5)
    schedule.set(edges[0] + LAUNCH, "en", 1)
    schedule.access(edges[1], FIRST_WORD)
    schedule.set(edges[1] + LAUNCH, "en", 0)
    schedule.idle(edges[2])
    times["first_wake"] = edges[0]
    times["first_read"] = edges[1]
    times["first_off"] = edges[4]

    # late wake after the dwell, from the collapsed levels: EN launched LATE_LEAD ns before E1
    late = edges[4] + PERIOD / 2 + DWELL
    times["late_preset"] = collapse(edges[4], late)
    edges = schedule.burst(late, 5)
    schedule.access(edges[1], LATE_WORD)
    schedule.set(edges[1] - LATE_LEAD, "en", 1)
    schedule.set(edges[1] + LAUNCH, "en", 0)
    schedule.idle(edges[2])
    times["late_wake"] = edges[0]
    times["late_read"] = edges[1]
    times["late_en"] = edges[1] - LATE_LEAD
    times["second_off"] = edges[4]

    # write wake: the first access writes the inverse into a word, the next reads it back
    write = edges[4] + PERIOD / 2 + DWELL
    times["write_preset"] = collapse(edges[4], write)
    edges = schedule.burst(write, 3)
    schedule.set(edges[0] + LAUNCH, "en", 1)
    schedule.access(edges[1], WRITE_WORD, write=True, data=pattern(WRITE_WORD, True))
    schedule.access(edges[2], WRITE_WORD)
    times["write_wake"] = edges[0]
    times["write_back"] = edges[2]
    times["stop"] = edges[2] + SAMPLE + 1.0
    return schedule


def collapse(last_edge, restart):
    """The preset window of a dwell, from after the clock's last fall to before its restart."""
    return (last_edge + PERIOD / 2 + PRESET_DELAY, restart - RELEASE_LEAD - RAMP)


def clock(schedule):
    points = [(0.0, 0)]
    for edge in schedule.edges:
        points += [(edge, 1), (edge + PERIOD / 2, 0)]
    return points


def larger(first, second):
    """A control expression for the larger of two scalars."""
    return f"({first} gt {second}) * {first} + ({first} le {second}) * {second}"


def settle(name, word, data, start, end):
    """Control lines: the first time after start from which every bit of word stays correct up to end."""
    low, high = SETTLED
    terms = [f"(v(q{bit}) gt {high}*rail)" if value else f"(v(q{bit}) lt {low}*rail)" for bit, value in enumerate(data)]
    lines = [f"* word {word}"]
    lines.append(f"let {name}_ok = " + " * ".join(terms))
    lines += [
        f"let {name}_window = (time gt {start}) * (time lt {end:.1f}n)",
        f"let {name}_wrong = vecmax(time * (1 - {name}_ok) * {name}_window)",
        f"let {name}_settled = vecmin(time + 1 * (time le {name}_wrong))",
    ]
    lines += count(name, data, end)
    return lines


def count(name, data, at):
    """Control lines: how many bits of data Q shows at time at."""
    low, high = SETTLED
    return [f"let {name}_bits = 0"] + read_checks(f"{name}_bits", f"{name}_q", data, at, low, high)


def deck():
    schedule = build()
    times = schedule.times
    late_note = [
        f"* The late wake launches EN {LATE_LEAD} ns before its E1. At tt the first read from the collapsed",
        "* state was still right with EN 1.75 ns before E1 and wrong at 1.5 ns, and after the dwell, with",
        "* VDDP near 1.6 V, 1.0 ns passed and 0.5 ns failed. We take twice the 1.75 ns, to leave room for",
        "* the slow corners.",
    ]
    hub = [("rst", "rst_n", "rst_n"), ("en", "en", "en"), ("ce", "ce_hub", "ce"), ("we", "we", "we")]
    hub += [(f"a{bit}", f"a{bit}", f"a{bit}") for bit in range(ADDRESS_BITS)]
    hub += [(f"d{bit}", f"d{bit}", f"d{bit}") for bit in range(BITS)]
    sources = [(f"{source}_src", f"{source}_buf", net, schedule.levels[key], late_note if key == "en" else [])
               for source, net, key in hub]
    reset_note = [
        "* RST_N is released and one edge takes the sequencer to OFF inside the power-on hold of its",
        "* co-simulation, so PD and SLEEP stay high from the operating point on.",
    ]
    lines = hub_and_macro("AGORAM wake-up from the collapsed power-down state, sequencer RTL in co-simulation",
                          "scripts/gen_wakeup_bench.py", reset_note, clock(schedule), sources)
    lines += [
        "",
        "* collapsed power-down state",
        "* The operating point is solved with PD and SLEEP high, so VDDP and VSSA settle where their",
        "* leakage balances, which is where an unbounded dwell leaves them, and need no initial condition.",
        "* The VDDP balance (near 0.55 to 0.6 V at tt) is held so weakly that two nearly identical decks",
        "* put it 40 mV apart, which moved the first wake-up by 0.12 ns. An initial condition of 0 V on",
        "* VDDP instead left the operating point in gmin stepping for over ten minutes.",
        "* The late and the write wake-ups start from the same levels. After each power-down both nets",
        "* are pulled back to the levels sampled at the operating point, and released",
        f"* {RELEASE_LEAD:.0f} ns before the clock restarts, because their own leakage would take tens of",
        "* microseconds at ff_hot and far longer cold to get there.",
    ]
    lines += sleep_preset([times["late_preset"], times["write_preset"]])
    lines += ["", *skip_plain_newton()]
    lines += [
        "",
        "* stored checkerboard",
        "* Each cell has its high node held at VDD while the operating point is solved, which picks the",
        "* stored bit and lets the low node settle on VSSA. The column is simulated from its flat",
        "* extraction, where a cell's q is xc<word>_q.",
    ]
    for word in range(WORDS):
        nodes = [f"v(xm.xcol{bit}.xc{word}_{'q' if value else 'qb'})={{vdd}}" for bit, value in enumerate(pattern(word))]
        lines.append(".ic " + " ".join(nodes))

    saved = " ".join(f"v(q{bit})" for bit in range(BITS))
    lines += [
        "",
        f".save {saved} v(en) v(pd) v(vdd) v(xm.vddp) v(xm.vssa) v(vddp_solved) v(vssa_solved)",
        "",
        ".control",
        *restore_trtol(),
        f"tran 0.2n {times['stop']:.1f}n 0 {MAX_STEP:.0f}n",
        f"meas tran rail find v(vdd) at={RESET_EDGE:.1f}n",
        "",
        "* power-down state before the first wake",
        f"meas tran pd_off find v(pd) at={times['first_wake'] - 1.0:.1f}n",
        f"meas tran vddp_start find v(xm.vddp) at={times['first_wake']:.1f}n",
        f"meas tran vssa_start find v(xm.vssa) at={times['first_wake']:.1f}n",
        "let vddp_collapsed = vddp_start * 1000",
        "let vssa_sleep = vssa_start * 1000",
        "print pd_off vddp_collapsed vssa_sleep",
        "",
        "* first wake, EN launched just after E0",
        "* A failed measure keeps the value it had, so each starts negative and is checked before use.",
        "let en_first = -1",
        f"meas tran en_first when v(en)=0.5*rail rise=1 td={times['first_wake']:.1f}n",
    ]
    lines += settle("first", FIRST_WORD, pattern(FIRST_WORD), "en_first", times["first_read"] + SAMPLE)
    lines += [
        "let wake_first = (first_settled - en_first) * 1e9",
        "print first_bits wake_first",
        "",
        "* levels where the clock restarts for the late and the write wake-ups, against the solved ones",
        f"meas tran vddp_solved_at find v(vddp_solved) at={times['late_wake'] - 1.0:.1f}n",
        f"meas tran vssa_solved_at find v(vssa_solved) at={times['late_wake'] - 1.0:.1f}n",
        "let vddp_solved = vddp_solved_at * 1000",
        "let vssa_solved = vssa_solved_at * 1000",
    ]
    for name, restart in (("late", times["late_wake"]), ("write", times["write_wake"])):
        lines += [
            f"meas tran vddp_{name}_at find v(xm.vddp) at={restart - 1.0:.1f}n",
            f"meas tran vssa_{name}_at find v(xm.vssa) at={restart - 1.0:.1f}n",
            f"let vddp_{name} = vddp_{name}_at * 1000",
            f"let vssa_{name} = vssa_{name}_at * 1000",
        ]
    lines += [
        "print vddp_solved vssa_solved vddp_late vssa_late vddp_write vssa_write",
        "",
        "* late wake",
        "let en_late = -1",
        f"meas tran en_late when v(en)=0.5*rail rise=1 td={times['late_wake']:.1f}n",
    ]
    lines += settle("late", LATE_WORD, pattern(LATE_WORD), "en_late", times["late_read"] + SAMPLE)
    lines += [
        "let wake_late = (late_settled - en_late) * 1e9",
        "print late_bits wake_late",
        "",
        "* wake-up time, only when both reads are right",
        "let valid_first = (pd_off gt 0.9 * rail) * (en_first gt 0) * (first_bits eq 16) * (wake_first gt 0)",
        "let valid_late = (en_late gt 0) * (late_bits eq 16) * (wake_late gt 0)",
        "let valid = valid_first * valid_late",
        "if valid eq 1",
        f"  let wakeup_time = {larger('wake_first', 'wake_late')}",
        "  print wakeup_time",
        "end",
        "",
        "* write wake, the word read back after a first access that wrote its inverse",
    ]
    lines += count("written", pattern(WRITE_WORD, True), times["write_back"] + SAMPLE)
    lines += [
        "let wake_write_bits = written_bits",
        "print wake_write_bits",
        *control_end(),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/wakeup.sp")
    target.write_text(deck())
