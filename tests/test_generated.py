"""Committed generated netlists and decks equal what their scripts write now."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATED = [("scripts/gen_top.py", "cells/agoram.sp"), ("scripts/gen_macro_bench.py", "benches/macro.sp"),
             ("scripts/gen_wakeup_bench.py", "benches/wakeup.sp"), ("scripts/gen_short_bench.py", "benches/macro_short.sp"),
             ("scripts/gen_reset_bench.py", "benches/reset_write.sp"), ("scripts/gen_sleep_bench.py", "benches/sleep_leakage.sp"),
             ("scripts/gen_hold_bench.py", "benches/hold_margin.sp")]


@pytest.mark.parametrize("script, committed", GENERATED)
def test_committed_output_is_current(tmp_path, script, committed):
    fresh = tmp_path / Path(committed).name
    subprocess.run([sys.executable, ROOT / script, fresh], check=True)
    assert fresh.read_text() == (ROOT / committed).read_text(), f"{committed} is stale: rerun {script}"


def test_cells_hold_devices_only():
    # LVS of a drawn block refuses an ideal element, so wire estimates live in the bench include
    for cell in sorted((ROOT / "cells").glob("*.sp")):
        for line in cell.read_text().splitlines():
            name = line.split()[0].lower() if line.split() else ""
            assert not name.startswith(("c", "r", "l")), f"{cell.name}: {line}"


def test_every_macro_deck_puts_the_sleep_wire_on_the_macro():
    for deck in ("macro.sp", "macro_short.sp", "wakeup.sp", "reset_write.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include benches/wire_estimates.inc" in text, deck
        assert "xwire_slp xm.slp 0 agoram_sleep_wire" in text, deck
