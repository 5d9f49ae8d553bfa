import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

sys.path.insert(0, str(ROOT / "model"))
import agoram_model as model  # noqa: E402
import model_bench as bench  # noqa: E402


# Bitline development

def test_known_bitline_slope_is_recovered():
    trace = model.read_table(CASES / "bitline_slope.data", 2)
    slope = model.bitline_slope(trace[:, 0], trace[:, 1])
    assert slope == pytest.approx(-5.3e9, rel=1e-3)

    current = model.cell_current_from_trace(trace[:, 0], trace[:, 1], 29.2e-15)
    assert current == pytest.approx(154.76e-6, rel=1e-3)


def test_rising_trace_gives_negative_current():
    time = np.linspace(0, 1e-10, 11)
    current = model.cell_current_from_trace(time, 1.0 + 2e9 * time, 10e-15)
    assert current == pytest.approx(-20e-6, rel=1e-6)


def test_textbook_example_8_2():
    assert model.cell_current(2e-12, 0.2, 2e-9) == pytest.approx(200e-6, rel=1e-9)

    trace = model.read_table(CASES / "ex82.data", 2)
    assert model.cell_current_from_trace(trace[:, 0], trace[:, 1], 2e-12) == pytest.approx(200e-6, rel=1e-9)
    assert model.split_at_sense(200e-6, 2e-9, 2e-12, 1.8) == pytest.approx(0.2, rel=1e-9)


def test_bitline_voltage_follows_the_line_from_the_wordline():
    times = np.array([-1e-9, 0.0, 1e-9, 2e-9])
    voltage = model.bitline_voltage(times, 1.2, 200e-6, 2e-12)
    assert voltage == pytest.approx([1.2, 1.2, 1.1, 1.0])


def test_bitline_stops_at_ground_and_split_at_precharge():
    assert model.bitline_voltage(1e-6, 1.8, 200e-6, 2e-12) == 0.0
    assert model.split_at_sense(200e-6, 1e-6, 2e-12, 1.75) == 1.75


def test_split_before_the_wordline_is_refused():
    with pytest.raises(ValueError):
        model.split_at_sense(200e-6, -1e-12, 2e-12, 1.8)


# Access time and the worst picks

def test_access_time_adds_every_stage():
    assert model.access_time(0.8, 0.2, 0.3, 0.15, 0.13) == pytest.approx(1.58)


@pytest.mark.parametrize("first, second", [(1.52, 1.61), (1.61, 1.52)])
def test_worst_access_is_the_slower_read(first, second):
    assert model.worst_access(first, second) == 1.61


@pytest.mark.parametrize("first, second", [(0.97, 0.95), (0.95, 0.97)])
def test_worst_split_is_the_smaller(first, second):
    assert model.worst_split(first, second) == 0.95


@pytest.mark.parametrize("first, second", [(1e-9, 3e-7), (3e-7, 1e-9)])
def test_worst_fail_is_the_larger(first, second):
    assert model.worst_fail(first, second) == 3e-7


@pytest.mark.parametrize("model_ns, column_ns", [(1.5, 1.6), (1.7, 1.6)])
def test_access_error_is_the_same_either_side(model_ns, column_ns):
    assert model.access_error_pct(model_ns, column_ns) == pytest.approx(6.25)


# Read failure

def test_six_sigma_split_gives_the_normal_tail():
    assert model.read_fail_probability(0.060, 0.010, 0.0) == pytest.approx(9.8659e-10, rel=1e-4)


def test_current_spread_widens_the_tail():
    # 80 mV over hypot(10 mV, 80 mV x 0.1) = 12.8 mV is 6.25 sigma
    assert model.read_fail_probability(0.080, 0.010, 0.1) == pytest.approx(2.0927e-10, rel=1e-4)
    assert model.read_fail_probability(0.050, 0.010, 0.1) > model.read_fail_probability(0.050, 0.010, 0.0)


def test_split_of_the_wrong_sign_fails_most_reads():
    assert model.read_fail_probability(-0.030, 0.010, 0.0) > 0.99


@pytest.mark.parametrize("mean", [0.005, -0.005])
def test_mean_offset_hurts_whichever_sign(mean):
    assert model.read_fail_probability(0.040, 0.010, 0.0, mean) == pytest.approx(2.3263e-4, rel=1e-4)


def test_wide_margin_stops_at_the_floor():
    assert model.read_fail_probability(1.0, 0.008, 0.05) == model.FAIL_FLOOR


def test_negative_sigma_is_refused():
    with pytest.raises(ValueError):
        model.read_fail_probability(0.1, -0.01, 0.0)


# Sleep state

def test_settled_vssa_from_a_swept_table():
    state = model.sleep_state(CASES / "sleep_linear.data", 256)
    expected = 2.56e-9 / 23.2e-9
    assert state["vssa"] == pytest.approx(expected, abs=1e-5)
    array = 256 * (10e-12 * (1 - expected / 0.8) + 2e-12)
    assert state["array"] == pytest.approx(array, rel=1e-4)
    assert state["powerdown"] == pytest.approx(array + 0.05e-9, rel=1e-4)


def test_footer_that_cannot_take_the_array_is_refused():
    def array(level):
        return 1e-6

    def footer(level):
        return 1e-9 * level

    with pytest.raises(ValueError, match="footer"):
        model.settled_vssa(array, footer, 0.0, 0.8)


def test_vssa_stays_at_ground_when_the_footer_wins_at_once():
    assert model.settled_vssa(lambda level: 0.0, lambda level: 1e-9, 0.0, 0.8) == 0.0


# Tables

def test_garbled_table_fails_with_its_line():
    with pytest.raises(model.TableError, match=r"garbled.data:4: not a number"):
        model.read_table(CASES / "garbled.data", 2)


def test_missing_table_fails():
    with pytest.raises(model.TableError, match="no such file"):
        model.read_table(CASES / "absent.data", 2)


def test_short_row_fails():
    with pytest.raises(model.TableError, match="expected 5 columns, found 3"):
        model.sleep_state(CASES / "sleep_short_row.data", 256)


def test_too_few_rows_fail(tmp_path):
    path = tmp_path / "one_row.data"
    path.write_text("0 1.8\n")
    with pytest.raises(model.TableError, match="need at least 2"):
        model.read_table(path, 2)


# Bench helpers

def test_wire_capacitance_sums_the_bitline_only():
    total = bench.wire_capacitance(CASES / "column_extract.spice", "bl")
    assert total == pytest.approx(3.3122e-16 + 5.49454e-15, rel=1e-9)


def test_netlist_without_extracted_capacitors_is_refused(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt agoram_column bl vss\nX0 bl vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(bench.BenchError, match="no capacitor"):
        bench.wire_capacitance(path, "bl")


@pytest.mark.parametrize("text, value", [("16.8f", 16.8e-15), ("3.3122e-16", 3.3122e-16), ("2p", 2e-12)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_figures_are_read_from_the_log():
    log = "access_fall         =  1.677450e-09 targ=  9.8e-09 trig=  8.1e-09\nsplit = 9.7e-01\n"
    figures = bench.read_figures(log, ["access_fall", "split"], "column")
    assert figures == {"access_fall": 1.67745e-09, "split": 0.97}


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="no value for split"):
        bench.read_figures("access_fall = 1.6e-09\n", ["access_fall", "split"], "column")


def test_failed_measure_fails():
    with pytest.raises(bench.BenchError, match="failed"):
        bench.read_figures("meas tran rail find v(vdd) at=1n failed!\nrail = 1.8\n", ["rail"], "timing")


def test_bench_outside_signoff_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stdout
