"""The short macro bench's schedule."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_short_bench", ROOT / "scripts/gen_short_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_every_word_is_written_before_it_is_read():
    accesses = bench.build()
    written = {}
    for index, kind, word, data in accesses:
        if kind == "write":
            written[word] = (index, data)
        else:
            assert word in written and written[word][0] < index
            assert data == written[word][1]


def test_each_write_flips_address_bits_and_the_checkerboard_phase():
    writes = [word for _, kind, word, _ in bench.build() if kind == "write"]
    for old, new in zip(writes, writes[1:]):
        assert bin(old ^ new).count("1") >= 2
        assert bench.pattern(old) != bench.pattern(new)


def test_reads_are_checked_after_the_access_edge():
    deck = bench.deck()
    reads = [index for index, kind, _, _ in bench.build() if kind == "read"]
    for number, index in enumerate(reads):
        assert f"meas tran r{number}_0 find v(q0) at={bench.edge_time(index) + bench.SAMPLE:.1f}n" in deck
    assert "print bits_short" in deck
