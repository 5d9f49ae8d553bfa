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
