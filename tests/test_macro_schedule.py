"""The macro bench's schedule: the pattern, the edges and what each read expects."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_macro_bench", ROOT / "scripts/gen_macro_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_checkerboard_alternates_along_words_and_bits():
    assert bench.pattern(0)[:4] == [0, 1, 0, 1]
    assert bench.pattern(1)[:4] == [1, 0, 1, 0]
    assert all(a != b for a, b in zip(bench.pattern(6), bench.pattern(7)))
    assert bench.pattern(5, inverse=True) == [1 - bit for bit in bench.pattern(5)]


def test_reads_expect_a_before_power_down_and_b_after():
    schedule, times = bench.build()
    before = [read for read in schedule.reads if read[0] == "a"]
    after = [read for read in schedule.reads if read[0] == "b"]
    assert len(before) == len(after) == bench.WORDS
    assert all(time < times["en_fall"] for _, time, _ in before)
    assert all(time > times["en_rise"] for _, time, _ in after)
    assert [data for _, _, data in after] == [bench.pattern(word, True) for word in range(bench.WORDS)]


def test_each_access_is_launched_after_the_edge_before_it():
    schedule, _ = bench.build()
    edges = [index for index, _ in schedule.steps]
    assert schedule.launch_time(1) == pytest.approx(bench.FIRST_EDGE + bench.LAUNCH)
    assert schedule.launch_time(5) < schedule.edge_time(5) < schedule.launch_time(6)
    assert edges == sorted(edges)


def test_clock_is_held_low_through_the_dwell_and_window():
    _, times = bench.build()
    points = bench.clock(times)
    rising = [time for time, level in points if level == 1]
    assert not [time for time in rising if times["clock_stop"] <= time < times["clock_restart"]]
    assert times["clock_stop"] < times["window"][0] < times["window"][1] < times["clock_restart"]
    assert times["window"][1] - times["window"][0] == pytest.approx(bench.WINDOW)
    assert times["clock_restart"] - times["clock_stop"] >= 4000.0


def test_array_starts_opposite_to_the_first_writes():
    held = {}
    for line in bench.deck().splitlines():
        if line.startswith(".ic "):
            for item in line.split()[1:]:
                node, level = item.split("=")
                held[node] = level
    assert len(held) == 2 * bench.WORDS * bench.BITS
    for word in range(bench.WORDS):
        for bit, value in enumerate(bench.pattern(word)):
            assert held[f"v(xm.xcol{bit}.xc{word}_q)"] == ("{vdd}" if value == 0 else "0")
            assert held[f"v(xm.xcol{bit}.xc{word}_qb)"] == ("0" if value == 0 else "{vdd}")
