import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm.py"
CASES = ROOT / "tests" / "cases"
VDD = 1.8

sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402


def step_inverter(threshold, low, width=0.002):
    """Inverter that holds VDD below threshold, drops over width and stays at low above it."""
    def transfer(x):
        return np.interp(x, [0, threshold - width / 2, threshold + width / 2, VDD], [VDD, VDD, low, low])
    return transfer


def write_curve(path, forced, response):
    with open(path, "w") as handle:
        handle.write(" v-sweep           v(node)\n")
        for x, y in zip(forced, response):
            handle.write(f" {x:.10e}  {y:.10e} \n")


def write_butterfly(folder, first, second, step=0.001):
    sweep = np.arange(0, VDD + step / 2, step)
    write_curve(folder / snm.CURVE_Q, sweep, first(sweep))
    write_curve(folder / snm.CURVE_QB, sweep, second(sweep))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output, name):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


# Step inverters give rectangular lobes, so each answer is a plain subtraction.
# With thresholds m1, m2 and low levels l1, l2 the lobe with q low is
# min(m1 - l2, VDD - m2) and the lobe with q high is min(VDD - m1, m2 - l1).
@pytest.mark.parametrize("m1, l1, m2, l2, q_low, q_high", [
    (0.80, 0.10, 0.90, 0.20, 0.60, 0.80),
    (0.90, 0.30, 0.80, 0.10, 0.80, 0.50),
])
def test_unequal_lobes_pick_the_worse(tmp_path, m1, l1, m2, l2, q_low, q_high):
    write_butterfly(tmp_path, step_inverter(m1, l1), step_inverter(m2, l2))

    result = run_script(tmp_path)

    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "snm_q_low") == pytest.approx(q_low * 1e3, abs=4)
    assert printed(result.stdout, "snm_q_high") == pytest.approx(q_high * 1e3, abs=4)
    assert printed(result.stdout, "read_snm") == pytest.approx(min(q_low, q_high) * 1e3, abs=4)


def smooth_inverter(threshold, gain, low):
    def transfer(x):
        return low + (VDD - low) * 0.5 * (1 - np.tanh(gain * (x - threshold)))
    return transfer


def largest_squares(first, second, grid=0.005):
    """Largest square in each lobe by direct search over lower-left corners, for smooth curves."""
    corner = np.arange(0, VDD + grid / 2, grid)
    x0, y0 = np.meshgrid(corner, corner, indexing="ij")
    found = []
    # lobe with q low: left of the second curve at the bottom edge, under the first at the top corner
    # lobe with q high: over the first curve at the left edge, left of the second at the top corner
    for inside, grows in (
            (lambda x, y: (x >= second(y)) & (y <= first(x)), lambda x, y, s: y + s <= first(x + s)),
            (lambda x, y: (y >= first(x)) & (x <= second(y)), lambda x, y, s: x + s <= second(y + s))):
        low, high = np.zeros_like(x0), np.full_like(x0, VDD)
        for _ in range(40):
            middle = (low + high) / 2
            fits = grows(x0, y0, middle)
            low, high = np.where(fits, middle, low), np.where(fits, high, middle)
        found.append(np.where(inside(x0, y0), low, 0).max())
    return found


# Smooth curves give lobes that are not rectangles, so the diagonal method is held to a search.
@pytest.mark.parametrize("first, second", [
    (smooth_inverter(0.80, 8, 0.10), smooth_inverter(0.95, 6, 0.25)),
    (smooth_inverter(0.95, 6, 0.25), smooth_inverter(0.80, 8, 0.10)),
])
def test_smooth_lobes_match_square_search(tmp_path, first, second):
    write_butterfly(tmp_path, first, second)
    q_low, q_high = largest_squares(first, second)

    result = run_script(tmp_path)

    assert result.returncode == 0, result.stderr
    assert abs(q_low - q_high) > 0.2
    assert printed(result.stdout, "snm_q_low") == pytest.approx(q_low * 1e3, abs=3)
    assert printed(result.stdout, "snm_q_high") == pytest.approx(q_high * 1e3, abs=3)
    assert printed(result.stdout, "read_snm") == pytest.approx(min(q_low, q_high) * 1e3, abs=3)


def test_symmetric_cell_has_equal_lobes():
    curve = (np.linspace(0, VDD, 361), step_inverter(0.75, 0.15)(np.linspace(0, VDD, 361)))

    q_low, q_high = snm.lobe_margins(curve, curve)

    assert q_low == pytest.approx(0.60, abs=0.006)
    assert q_high == pytest.approx(0.60, abs=0.006)


def test_lost_state_reads_zero(tmp_path):
    # low level of the second inverter above the first threshold, so only q high survives
    write_butterfly(tmp_path, step_inverter(0.40, 0.10), step_inverter(0.90, 0.50))

    result = run_script(tmp_path)

    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "read_snm") == pytest.approx(0, abs=2)


def test_simulated_tt_curves():
    # Both curves from one ngspice run of cell_snm at tt without mismatch. A brute-force search
    # for the largest square on the same data gave 400 mV at its 5 mV grid.
    result = run_script(CASES / "snm_tt")

    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "read_snm") == pytest.approx(400, abs=5)


def test_missing_curve_fails(tmp_path):
    write_butterfly(tmp_path, step_inverter(0.8, 0.1), step_inverter(0.8, 0.1))
    (tmp_path / snm.CURVE_QB).unlink()

    result = run_script(tmp_path)

    assert result.returncode != 0
    assert snm.CURVE_QB in result.stderr
    assert "read_snm" not in result.stdout


def test_missing_folder_setting_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)

    assert result.returncode != 0
    assert "read_snm" not in result.stdout


@pytest.mark.parametrize("damage", ["text", "columns", "short", "nan", "order"])
def test_garbled_curve_fails(tmp_path, damage):
    write_butterfly(tmp_path, step_inverter(0.8, 0.1), step_inverter(0.8, 0.1))
    path = tmp_path / snm.CURVE_Q
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[100] = " 1.0e-01  Error: timestep too small"
    elif damage == "columns":
        lines[100] += " 0.5"
    elif damage == "short":
        lines = lines[:6]
    elif damage == "nan":
        lines[100] = " 9.9e-02  nan"
    else:
        lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")

    result = run_script(tmp_path)

    assert result.returncode != 0
    assert "read_snm" not in result.stdout


@pytest.mark.parametrize("cut", [[snm.CURVE_Q], [snm.CURVE_Q, snm.CURVE_QB]])
def test_cut_short_sweep_fails(tmp_path, cut):
    # a dc sweep that stopped half way still has plenty of points
    write_butterfly(tmp_path, step_inverter(0.8, 0.1), step_inverter(0.8, 0.1))
    for name in cut:
        path = tmp_path / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")

    result = run_script(tmp_path)

    assert result.returncode != 0
    assert "read_snm" not in result.stdout


def test_empty_curve_fails(tmp_path):
    write_butterfly(tmp_path, step_inverter(0.8, 0.1), step_inverter(0.8, 0.1))
    (tmp_path / snm.CURVE_Q).write_text("")

    with pytest.raises(snm.CurveError):
        snm.read_curve(tmp_path / snm.CURVE_Q)


def write_trace(path, first, second, step=0.005, hold=4, back=3):
    """A hold-bench trace: q forced over the first ramp and qb over the second, each after a hold at 0
    and followed by a return to 0, with the columns time, force, force_q, force_qb, q and qb."""
    ramp = np.arange(0, VDD + step / 2, step)
    rows = []
    time = 0.0
    for gate_q, transfer in ((1, first), (0, second)):
        forced = np.concatenate([np.zeros(hold), ramp, np.linspace(VDD, 0, back)])
        for index, level in enumerate(forced):
            response = transfer(np.array([level]))[0]
            if index == 0:
                # the other node is still where the previous ramp left it
                response = VDD - response
            q, qb = (level, response) if gate_q else (response, level)
            rows.append((time, level, gate_q, 1 - gate_q, q, qb))
            time += 1e-9
    with open(path, "w") as handle:
        handle.write(" time v(force) v(force_q) v(force_qb) v(xdut.q) v(xdut.qb)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_trace(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "--figure", "hold_snm", "--trace", "trace.data", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("m1, l1, m2, l2, q_low, q_high", [
    (0.80, 0.30, 0.90, 0.35, 0.45, 0.60),
    (0.90, 0.35, 0.80, 0.30, 0.60, 0.45),
])
def test_trace_splits_into_the_same_butterfly(tmp_path, m1, l1, m2, l2, q_low, q_high):
    write_trace(tmp_path / "trace.data", step_inverter(m1, l1), step_inverter(m2, l2))

    result = run_trace(tmp_path)

    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "snm_q_low") == pytest.approx(q_low * 1e3, abs=8)
    assert printed(result.stdout, "snm_q_high") == pytest.approx(q_high * 1e3, abs=8)
    assert printed(result.stdout, "hold_snm") == pytest.approx(min(q_low, q_high) * 1e3, abs=8)
    assert "read_snm" not in result.stdout


def test_trace_keeps_only_the_rising_part_of_each_ramp(tmp_path):
    write_trace(tmp_path / "trace.data", step_inverter(0.8, 0.3), step_inverter(0.9, 0.35))
    [((forced_q, _), (forced_qb, _))] = snm.split_trace(tmp_path / "trace.data")
    for forced in (forced_q, forced_qb):
        assert forced[0] == 0 and forced[-1] == pytest.approx(VDD)
        assert np.all(np.diff(forced) > 0)


def test_trace_with_one_ramp_missing_fails(tmp_path):
    write_trace(tmp_path / "trace.data", step_inverter(0.8, 0.3), step_inverter(0.9, 0.35))
    lines = (tmp_path / "trace.data").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[3]) < 0.5]
    (tmp_path / "trace.data").write_text("\n".join(lines[:1] + kept) + "\n")

    result = run_trace(tmp_path)

    assert result.returncode != 0
    assert "hold_snm" not in result.stdout


def test_trace_with_a_garbled_row_fails(tmp_path):
    write_trace(tmp_path / "trace.data", step_inverter(0.8, 0.3), step_inverter(0.9, 0.35))
    with open(tmp_path / "trace.data", "a") as handle:
        handle.write("1e-6 0.5 1 0\n")

    result = run_trace(tmp_path)

    assert result.returncode != 0
    assert "columns" in result.stderr


def join_traces(path, traces):
    """One trace holding several cells: the shared time and force columns, then q and qb of each."""
    tables = [np.loadtxt(trace, skiprows=1) for trace in traces]
    names = " ".join(f"v(xdut{cell}.q) v(xdut{cell}.qb)" for cell in range(len(tables)))
    with open(path, "w") as handle:
        handle.write(f" time v(force) v(force_q) v(force_qb) {names}\n")
        for rows in zip(*tables):
            values = list(rows[0][:4]) + [value for row in rows for value in row[4:]]
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")


def test_many_cells_give_mean_minus_three_sigma(tmp_path):
    shapes = [(0.80, 0.30, 0.90, 0.35), (0.90, 0.35, 0.80, 0.30), (0.85, 0.25, 0.85, 0.25), (0.95, 0.40, 0.90, 0.40)]
    traces, alone = [], []
    for index, (m1, l1, m2, l2) in enumerate(shapes):
        folder = tmp_path / f"cell{index}"
        folder.mkdir()
        traces.append(folder / "trace.data")
        write_trace(traces[-1], step_inverter(m1, l1), step_inverter(m2, l2))
        result = run_trace(folder)
        assert result.returncode == 0, result.stderr
        alone.append(printed(result.stdout, "hold_snm"))
    join_traces(tmp_path / "trace.data", traces)

    result = run_trace(tmp_path, "--cells", str(len(shapes)))

    assert result.returncode == 0, result.stderr
    expected = np.mean(alone) - 3 * np.std(alone, ddof=1)
    assert printed(result.stdout, "hold_snm") == pytest.approx(expected, abs=0.05)
    assert printed(result.stdout, "hold_snm_worst") == pytest.approx(min(alone), abs=0.05)
    assert printed(result.stdout, "hold_snm_cells") == len(shapes)


def test_many_cells_with_a_missing_column_fail(tmp_path):
    write_trace(tmp_path / "trace.data", step_inverter(0.8, 0.3), step_inverter(0.9, 0.35))

    result = run_trace(tmp_path, "--cells", "2")

    assert result.returncode != 0
    assert "columns" in result.stderr
    assert "hold_snm" not in result.stdout
