#!/usr/bin/env python3
"""Write benches/macro_short.sp, the whole macro over eight cycles, for a quick first run."""
import sys
from pathlib import Path

from benchgen import (BITS, LAUNCH, MAX_STEP, PERIOD, SAMPLE, SEQUENCER_GATES, control_end, gate_level_reset,
                     gear_integration, hub_and_macro, pattern, read_checks)

FIRST_EDGE = 20.0      # ns

# Each step flips two or four address bits and the checkerboard's phase, so a wordline that fires
# for the old address during a write leaves the wrong data behind.
WORDS_USED = [0, 15, 6, 9]


def build():
    """(edge index, kind, word, data) for every access; edge 0 takes the sequencer from CLAMP to ON."""
    accesses = [(1 + step, "write", word, pattern(word)) for step, word in enumerate(WORDS_USED)]
    accesses += [(1 + len(WORDS_USED) + step, "read", word, pattern(word)) for step, word in enumerate(WORDS_USED)]
    return accesses


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def source_points(accesses, value_of):
    points = [(0.0, 0)]
    for index, kind, word, data in accesses:
        value = value_of(kind, word, data)
        if value is not None:
            points.append((edge_time(index - 1) + LAUNCH, value))
    last = accesses[-1][0]
    points.append((edge_time(last) + LAUNCH, 0))
    return points


def deck():
    accesses = build()
    stop = edge_time(accesses[-1][0]) + PERIOD + 2.0
    clock_points = [(0.0, 0)]
    time = FIRST_EDGE
    while time < stop:
        clock_points += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD

    hub = [("ce_src", "ce_hub", source_points(accesses, lambda kind, word, data: 1)),
           ("we_src", "we", source_points(accesses, lambda kind, word, data: int(kind == "write")))]
    hub += [(f"a{bit}_src", f"a{bit}", source_points(accesses, lambda kind, word, data, bit=bit: (word >> bit) & 1))
            for bit in range(4)]
    hub += [(f"d{bit}_src", f"d{bit}", source_points(accesses, lambda kind, word, data, bit=bit: data[bit] if kind == "write" else None))
            for bit in range(BITS)]
    reset, reset_note = gate_level_reset()
    hub += [("en_src", "en", [(0.0, 1)]), reset]
    lines = hub_and_macro("AGORAM macro at 50 MHz: four words written and read back", "scripts/gen_short_bench.py",
                          reset_note, clock_points, [(source, f"{source}_buf", net, points, []) for source, net, points in hub],
                          sequencer=SEQUENCER_GATES)
    lines += [
        "",
        "* The words used start out holding the inverse, so every write flips its cells.",
    ]
    level = ("0", "{vdd}")
    for word in WORDS_USED:
        held = pattern(word, inverse=True)
        nodes = " ".join(f"v(xm.xcol{bit}.xc{word}_q)={level[value]} v(xm.xcol{bit}.xc{word}_qb)={level[1 - value]}"
                         for bit, value in enumerate(held))
        lines.append(f".ic {nodes}")
    saved = " ".join(f"v(q{bit})" for bit in range(BITS))
    lines += [
        "",
        *gear_integration(),
        "",
        f".save {saved} v(vdd)",
        "",
        ".control",
        "* uic skips the operating point, which took 177 of 457 CPU seconds in an 18-cycle run at tt;",
        "* the words read here are set by .ic and the periphery settles before the first edge.",
        f"tran 0.2n {stop:.1f}n 0 {MAX_STEP:.0f}n uic",
        "",
        "* read-back, a bit counts within 20% of its rail",
        f"meas tran rail find v(vdd) at={edge_time(1):.1f}n",
        "let bits_short = 0",
    ]
    for number, (index, kind, word, data) in enumerate(access for access in accesses if access[1] == "read"):
        lines += read_checks("bits_short", f"r{number}_", data, edge_time(index) + SAMPLE, 0.2, 0.8)
    lines += [
        "print bits_short",
        *control_end(),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/macro_short.sp")
    target.write_text(deck())
