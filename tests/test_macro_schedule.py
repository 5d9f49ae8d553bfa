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


def test_preset_runs_with_the_headers_off_and_is_released_before_the_window():
    schedule, times = bench.build()
    start, end = times["preset"]
    off_edge = max(index for index, levels in schedule.steps if levels.get("held_high")) + 1
    assert start > schedule.edge_time(off_edge) + bench.PERIOD / 2
    assert end - start == pytest.approx(bench.RAMP + bench.PRESET)
    assert times["window"][0] - (end + bench.RAMP) == pytest.approx(bench.SETTLE)
    assert times["window"][1] + 1.0 <= times["clock_restart"] < times["window"][1] + 1.0 + bench.PERIOD
    assert times["clock_restart"] < times["en_rise"]


def test_inputs_are_high_at_the_operating_point_as_through_the_dwell():
    schedule, times = bench.build()
    for name, bit in [("ce_src", None), ("we_src", None), ("a", 2), ("d", 7)]:
        points = bench.signal_points(schedule, name, bit)
        assert points[0] == (0.0, 1)
        assert points[1] == (bench.INPUTS_LOW, 0) and bench.INPUTS_LOW < bench.FIRST_EDGE
        for time in (times["clock_stop"], times["window"][0], times["window"][1]):
            assert [level for change, level in points if change <= time][-1] == 1


def test_array_starts_holding_b_with_only_its_high_nodes_held():
    held = {}
    for line in bench.deck().splitlines():
        if line.startswith(".ic "):
            for item in line.split()[1:]:
                node, level = item.split("=")
                held[node] = level
    assert len(held) == bench.WORDS * bench.BITS
    assert set(held.values()) == {"{vdd}"}
    for word in range(bench.WORDS):
        for bit, value in enumerate(bench.pattern(word)):
            assert f"v(xm.xcol{bit}.xc{word}_{'qb' if value else 'q'})" in held


def test_drift_is_the_spread_over_the_window():
    deck = bench.deck()
    _, times = bench.build()
    span = f"from={times['window'][0]:.1f}n to={times['window'][1]:.1f}n"
    for net in ("vssa", "vddp"):
        assert f"meas tran {net}_high max v(xm.{net}) {span}" in deck
        assert f"meas tran {net}_low min v(xm.{net}) {span}" in deck
        assert f"let {net}_drift = ({net}_high - {net}_low) * 1000" in deck
    assert f"meas tran i_sleep avg i(vmacro) {span}" in deck
