"""The sleep-state benches: the leakage split of the macro's blocks and the hold bench's power block and array."""
import re

import pytest

import gen_hold_bench
import gen_sleep_bench
from benchgen import BITS, WORDS, pattern


def test_each_block_is_metered_on_its_own_group():
    lines = [line for line in gen_sleep_bench.blocks() if line.startswith("x")]
    assert len(lines) == 4 + BITS
    for line in lines:
        fields = line.split()
        group = gen_sleep_bench.group_of(fields[0])
        assert f"vdd_{group}" in fields and "vdd" not in fields and "vss" not in fields
    assert gen_sleep_bench.group_of("xcol11") == "array" and gen_sleep_bench.group_of("xio") == "io"


def test_an_unknown_block_is_refused():
    with pytest.raises(ValueError):
        gen_sleep_bench.group_of("xmystery")


def test_the_held_nodes_store_the_pattern_the_macro_reads_back():
    for word in (0, 1, 6, 15):
        for bit in (0, 1, 9):
            value = pattern(word, inverse=True)[bit]
            assert gen_sleep_bench.high_node(word, bit) == f"xcol{bit}.xc{word}_{'q' if value else 'qb'}"
            assert gen_sleep_bench.low_node(word, bit) == f"xcol{bit}.xc{word}_{'qb' if value else 'q'}"


def test_the_split_adds_up_to_the_meters_and_the_cut_compares_the_same_array():
    deck = gen_sleep_bench.leakage_deck()
    meters = re.findall(r"^vmeter_(\w+) vdd vdd_(\w+) 0$", deck, re.M)
    assert [first for first, second in meters] == gen_sleep_bench.GROUP_ORDER
    assert all(first == second for first, second in meters)
    assert len(re.findall(r"^\.ic ", deck, re.M)) == WORDS
    biased, grounded = deck.index("set biased = $&leak_array"), deck.index("alter rground = 1e-3")
    assert biased < grounded < deck.index("meas tran i_grounded avg i(vmeter_array)")
    assert "let leakage_cut = 100 * (1 - array_biased / array_grounded)" in deck
    assert "rground vssa 0 1e15" in deck


def test_hold_bench_keeps_the_power_block_and_every_column_only():
    kept = gen_hold_bench.power_and_array()
    instances = [line.split()[0] for line in kept if line.startswith("x")]
    assert instances == ["xpower"] + [f"xcol{bit}" for bit in range(BITS)]
    assert all("vss" not in line.split() for line in kept)


def test_hold_bench_forces_cells_of_its_own_one_node_per_ramp():
    deck = gen_hold_bench.deck()
    assert "evssa_copy dut_vssa 0 vssa 0 1" in deck
    for cell in range(gen_hold_bench.CELLS):
        assert f"xdut{cell} dut_bl dut_blb dut_wl vdd dut_vssa 0 agoram_bitcell" in deck
        assert f"bforce_q{cell} 0 xdut{cell}.q i=v(force_q)*1e3*(v(force)-v(xdut{cell}.q))" in deck
    assert gen_hold_bench.CELLS == 30
    assert len(re.findall(r"^xmclamp\d+ wl\d+ slp 0 0 ", deck, re.M)) == WORDS
    (first_start, first_end), (second_start, second_end) = gen_hold_bench.ramps()
    assert first_end < second_start and gen_hold_bench.stop() == second_end
    assert first_end - first_start == second_end - second_start == gen_hold_bench.RAMP
    for name, ramp in (("force_q", 0), ("force_qb", 1)):
        points = gen_hold_bench.gate_points(ramp).split()
        switch = float(points[2].rstrip("n"))
        assert first_end + gen_hold_bench.EDGE < switch < second_start - gen_hold_bench.EDGE
        assert points[1] == str(1 - ramp) and points[-1] == str(ramp)
