#!/usr/bin/env python3
"""Write benches/reset_write.sp: RST_N falls during a write, then every word is read back."""
import sys
from pathlib import Path

from benchgen import BITS, LAUNCH, PERIOD, SAMPLE, WORDS, control_end, hub_and_macro, pattern, read_checks

FIRST_EDGE = 20.0      # ns
STRUCK_WORD = 7
RESET_AFTER_EDGE = 0.3     # ns, so SLEEP rises while the wordline of the write is up
RESET_LENGTH = 8.0         # ns


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def build():
    """Accesses as (edge index, kind, word, data), and the edge whose write the reset strikes.

    Edge 0 takes the sequencer from CLAMP to ON. A is written everywhere, then B into one word with
    RST_N falling just after that edge. EN stays high, so the idle edge after the reset takes the
    sequencer from CLAMP back to ON, and every word is read.
    """
    accesses = [(1 + word, "write", word, pattern(word)) for word in range(WORDS)]
    struck = 1 + WORDS
    accesses.append((struck, "write", STRUCK_WORD, pattern(STRUCK_WORD, inverse=True)))
    first_read = struck + 2
    accesses += [(first_read + word, "read", word, pattern(word)) for word in range(WORDS)]
    return accesses, struck


def source_points(accesses, value_of, last):
    points = [(0.0, 0)]
    by_edge = {index: (kind, word, data) for index, kind, word, data in accesses}
    for index in range(1, last + 2):
        if index in by_edge:
            value = value_of(*by_edge[index])
        else:
            value = value_of("idle", None, None)
        if value is not None:
            points.append((edge_time(index - 1) + LAUNCH, value))
    return points


def deck():
    accesses, struck = build()
    last = accesses[-1][0]
    stop = edge_time(last) + PERIOD + 2.0
    clock_points = [(0.0, 0)]
    time = FIRST_EDGE
    while time < stop:
        clock_points += [(time, 1), (time + PERIOD / 2, 0)]
        time += PERIOD

    reset_fall = edge_time(struck) + RESET_AFTER_EDGE
    hub = [("ce_src", "ce_hub", source_points(accesses, lambda kind, word, data: int(kind != "idle"), last)),
           ("we_src", "we", source_points(accesses, lambda kind, word, data: int(kind == "write"), last))]
    hub += [(f"a{bit}_src", f"a{bit}", source_points(accesses, lambda kind, word, data, bit=bit: None if word is None else (word >> bit) & 1, last))
            for bit in range(4)]
    hub += [(f"d{bit}_src", f"d{bit}", source_points(accesses, lambda kind, word, data, bit=bit: data[bit] if kind == "write" else None, last))
            for bit in range(BITS)]
    hub += [("en_src", "en", [(0.0, 1)]),
            ("rst_src", "rst_n", [(0.0, 1), (1.0, 0), (5.0, 1), (reset_fall, 0), (reset_fall + RESET_LENGTH, 1)])]
    reset_note = [
        "* RST_N starts high and falls at 1 ns, because the co-simulated RTL sees a level held from time",
        "* zero as no event and would leave its state unknown. It falls again during the write of B.",
    ]
    lines = hub_and_macro("AGORAM macro at 50 MHz: reset during a write, then every word read back",
                          "scripts/gen_reset_bench.py", reset_note, clock_points,
                          [(source, f"{source}_buf", net, points, []) for source, net, points in hub])
    lines += ["", "* Every word starts out holding the inverse of A, so every write of A flips its cells."]
    level = ("0", "{vdd}")
    for word in range(WORDS):
        held = pattern(word, inverse=True)
        nodes = " ".join(f"v(xm.xcol{bit}.xc{word}_q)={level[value]} v(xm.xcol{bit}.xc{word}_qb)={level[1 - value]}"
                         for bit, value in enumerate(held))
        lines.append(f".ic {nodes}")
    saved = " ".join(f"v(q{bit})" for bit in range(BITS))
    edge = edge_time(struck)
    lines += [
        "",
        f".save {saved} v(vdd) v(clk) v(rst_n) v(sleep) v(xm.wl{STRUCK_WORD})",
        "",
        ".control",
        f"tran 0.2n {stop:.1f}n 0 0.5n",
        "",
        "* the struck write: when SLEEP and the wordline cross half the rail",
        f"meas tran rail find v(vdd) at={edge_time(1):.1f}n",
        "let half = 0.5 * rail",
        f"meas tran wordline_rise when v(xm.wl{STRUCK_WORD})=half rise=1 td={edge:.1f}n",
        f"meas tran wordline_fall when v(xm.wl{STRUCK_WORD})=half fall=1 td={edge:.1f}n",
        f"meas tran sleep_rise when v(sleep)=half rise=1 td={edge:.1f}n",
        f"let wordline_rise_ns = (wordline_rise - {edge * 1e-9:.4e}) * 1e9",
        f"let wordline_fall_ns = (wordline_fall - {edge * 1e-9:.4e}) * 1e9",
        f"let sleep_rise_ns = (sleep_rise - {edge * 1e-9:.4e}) * 1e9",
        "print wordline_rise_ns wordline_fall_ns sleep_rise_ns",
        "",
        "* read-back, a bit counts within 20% of its rail",
        "let kept_bits = 0",
        "let struck_bits_a = 0",
        "let struck_bits_b = 0",
    ]
    for number, (index, kind, word, data) in enumerate(access for access in accesses if access[1] == "read"):
        at = edge_time(index) + SAMPLE
        if word == STRUCK_WORD:
            lines += read_checks("struck_bits_a", f"s{number}_a", data, at, 0.2, 0.8)
            lines += read_checks("struck_bits_b", f"s{number}_b", pattern(word, inverse=True), at, 0.2, 0.8)
        else:
            lines += read_checks("kept_bits", f"r{number}_", data, at, 0.2, 0.8)
    lines += [
        "print kept_bits struck_bits_a struck_bits_b",
        *control_end(),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/reset_write.sp")
    target.write_text(deck())
