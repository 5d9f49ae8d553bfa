"""The wake-up bench's schedule: reset into OFF, the three wake-ups and what each read expects."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_wakeup_bench", ROOT / "scripts/gen_wakeup_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def level_at(points, time):
    """The level a (time, level) change list holds at time."""
    level = points[0][1]
    for change, value in sorted(points):
        if change <= time:
            level = value
    return level


def address_at(schedule, time):
    return sum(level_at(schedule.levels[f"a{bit}"], time) << bit for bit in range(bench.ADDRESS_BITS))


def rising(points):
    return [time for (time, value), (_, before) in zip(points[1:], points) if value == 1 and before == 0]


def test_reset_edge_lands_inside_the_power_on_hold():
    hold = re.search(r"agoram_sequencer_hold d_dff clk_delay=([\d.]+)n", (ROOT / "benches/sequencer_cosim.inc").read_text())
    schedule = bench.build()
    assert bench.RESET_RELEASE < bench.RESET_EDGE < float(hold[1])
    assert schedule.edges[0] == bench.RESET_EDGE
    assert level_at(schedule.levels["rst_n"], bench.RESET_EDGE) == 1
    assert level_at(schedule.levels["en"], bench.RESET_EDGE) == 0
    assert schedule.edges[1] == bench.FIRST_WAKE > bench.RESET_EDGE + bench.PERIOD / 2


def test_en_rises_just_after_e0_except_in_the_late_wake():
    schedule = bench.build()
    times = schedule.times
    assert rising(sorted(schedule.levels["en"])) == pytest.approx(
        [times["first_wake"] + bench.LAUNCH, times["late_en"], times["write_wake"] + bench.LAUNCH])
    assert times["late_wake"] + bench.PERIOD / 2 < times["late_en"] < times["late_read"]
    assert times["late_read"] - times["late_en"] == pytest.approx(bench.LATE_LEAD)


def test_power_down_sees_en_low_for_three_edges_then_the_clock_stops():
    schedule = bench.build()
    times = schedule.times
    after = [edge for edge in schedule.edges if times["first_read"] < edge <= times["first_off"]]
    assert len(after) == 3
    assert all(level_at(schedule.levels["en"], edge) == 0 for edge in after)
    idle = [edge for edge in schedule.edges if times["first_off"] < edge < times["late_wake"]]
    assert not idle
    assert times["late_wake"] - times["first_off"] - bench.PERIOD / 2 == pytest.approx(bench.DWELL)


def test_each_wake_addresses_its_own_word():
    schedule = bench.build()
    times = schedule.times
    assert address_at(schedule, times["first_read"]) == bench.FIRST_WORD
    assert address_at(schedule, times["late_read"]) == bench.LATE_WORD
    assert address_at(schedule, times["write_back"]) == bench.WRITE_WORD
    assert len({bench.FIRST_WORD, bench.LATE_WORD, bench.WRITE_WORD}) == 3


def test_the_write_stores_the_inverse_and_the_read_back_expects_it():
    schedule = bench.build()
    write_edge = schedule.times["write_back"] - bench.PERIOD
    assert level_at(schedule.levels["we"], write_edge) == 1
    assert level_at(schedule.levels["we"], schedule.times["write_back"]) == 0
    data = [level_at(schedule.levels[f"d{bit}"], write_edge) for bit in range(bench.BITS)]
    assert data == bench.pattern(bench.WRITE_WORD, inverse=True)
    assert all(stored != written for stored, written in zip(bench.pattern(bench.WRITE_WORD), data))
    deck = bench.deck()
    assert all(f"(written_q{bit} {'gt 0.9' if value else 'lt 0.1'} * rail)" in deck for bit, value in enumerate(data))


def test_every_cell_has_its_high_node_held_once():
    held = re.findall(r"v\(xm\.xcol(\d+)\.xc(\d+)_(qb?)\)=\{vdd\}", bench.deck())
    assert len(held) == len(set((bit, word) for bit, word, _ in held)) == bench.WORDS * bench.BITS
    for bit, word, node in held:
        assert node == ("q" if bench.pattern(int(word))[int(bit)] else "qb")


def test_settle_checks_each_bit_against_its_own_rail():
    lines = bench.settle("probe", 3, [1, 0] + [0] * (bench.BITS - 2), "start", 50.0)
    ok = lines[1]
    assert "(v(q0) gt 0.9*rail)" in ok and "(v(q1) lt 0.1*rail)" in ok and "(v(q2) lt 0.1*rail)" in ok
    assert "(time lt 50.0n)" in lines[2]


@pytest.mark.parametrize("first, second", [(21.6, 6.2), (6.2, 21.6)])
def test_larger_picks_the_larger_in_both_orders(first, second):
    expression = bench.larger("first", "second")
    python = expression.replace(" gt ", " > ").replace(" le ", " <= ")
    assert eval(python, {"first": first, "second": second}) == max(first, second)


def test_later_wakes_start_from_the_collapsed_levels():
    schedule = bench.build()
    times = schedule.times
    for preset, last_edge, restart in ((times["late_preset"], times["first_off"], times["late_wake"]),
                                       (times["write_preset"], times["second_off"], times["write_wake"])):
        start, end = preset
        assert start > last_edge + bench.PERIOD / 2
        assert end + bench.RAMP + bench.RELEASE_LEAD == pytest.approx(restart)
        assert not [edge for edge in schedule.edges if start - bench.PERIOD / 2 <= edge <= end + bench.RAMP]
    assert times["late_preset"][0] > times["first_read"]
    assert times["write_wake"] - times["second_off"] - bench.PERIOD / 2 == pytest.approx(bench.DWELL)


def test_the_first_wake_starts_from_the_operating_point_without_a_preset():
    deck = bench.deck()
    control = next(line for line in deck.splitlines() if line.startswith("vpreset "))
    first_on = float(control.split()[5].rstrip("n"))
    assert first_on > bench.build().times["first_read"] + bench.SAMPLE
    assert "bpreset_vssa 0 xm.vssa" in deck and "bpreset_vddp 0 xm.vddp" in deck
