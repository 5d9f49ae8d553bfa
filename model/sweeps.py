#!/usr/bin/env python3
"""Model sweeps too long for CI, their table and their plots."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agoram_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/agoram.toml"
RECORDED = ROOT / "build" / "recorded"
DOC = ROOT / "doc"
TABLE = DOC / "model_sweeps.csv"

SUPPLIES = [1.62, 1.71, 1.80, 1.89, 1.98]
TEMPERATURES = [-20, 25, 85]
SLEEP_TEMPERATURES = [-20, 0, 25, 50, 85]

# (run folder, bench, corner, --at settings)
SWEEPS = [
    ("model_read_tt", "model_sweep", "tt", [f"vdd={','.join(map(str, SUPPLIES))}",
                                            f"temp={','.join(map(str, TEMPERATURES))}"]),
    ("model_sleep_tt", "model_sweep", "tt", [f"temp={','.join(map(str, SLEEP_TEMPERATURES))}"]),
    ("model_sleep_ff_hot", "model_sweep", "ff_hot", [f"temp={','.join(map(str, SLEEP_TEMPERATURES))}"]),
    ("model_tt", "model", "tt", []),
]
COLUMNS = ["sweep", "corner", "supply_v", "temperature_c", "cell_current_ua", "cell_current_sigma_pct",
           "bitline_cap_ff", "wordline_to_sae_ns", "split_mv", "sa_offset_sigma_mv", "read_fail_sigmas",
           "read_fail_per_read", "model_access_ns", "column_access_ns", "access_error_pct", "vssa_sleep_mv",
           "powerdown_na"]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run_sweeps(jobs):
    for folder, bench, corner, settings in SWEEPS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs),
                   "--out", str(RECORDED / folder)]
        for setting in settings:
            command += ["--at", setting]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)


def run_figures(folder, bench):
    """Figures of every run of one sweep, from the command logs that signoff kept."""
    logs = sorted((RECORDED / folder / "spec" / bench).glob("*/command.log"))
    if not logs:
        raise SystemExit(f"{RECORDED / folder}: no runs of {bench}; run make model-sweeps first")
    runs = []
    for log in logs:
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        if "powerdown_na" not in figures:
            raise SystemExit(f"{log}: the run gave no figures")
        figures["run"] = log.parent.name
        runs.append(figures)
    return runs


def write_table(rows, commit):
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# Written by model/sweeps.py from the runs of make model-sweeps at commit {commit}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.get(name, "") if isinstance(row.get(name, ""), str) else f"{row[name]:.6g}"
                             for name in COLUMNS])


def plot_read_failure(rows):
    figure, (margin_axis, fail_axis) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for temperature, marker in zip(TEMPERATURES, "ovs"):
        points = sorted((row["supply_v"], row["read_fail_sigmas"], row["read_fail_per_read"])
                        for row in rows if row["temperature_c"] == temperature)
        supplies, sigmas, fails = zip(*points)
        margin_axis.plot(supplies, sigmas, marker=marker, label=f"{temperature} C")
        fail_axis.semilogy(supplies, fails, marker=marker, label=f"{temperature} C")
    margin_axis.set_xlabel("supply (V)")
    margin_axis.set_ylabel("read margin (sigmas)")
    margin_axis.legend(fontsize=8)
    fail_axis.set_xlabel("supply (V)")
    fail_axis.set_ylabel("read failures per read")
    fail_axis.set_ylim(1e-13, 1)
    fail_axis.axhline(model.FAIL_FLOOR, color="grey", linewidth=0.8, linestyle=":")
    figure.suptitle("Model read failure, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "model_read_fail.png", dpi=90)


def plot_powerdown(sleep_runs):
    figure, axis = plt.subplots(figsize=(4.5, 3.0))
    for label, rows in sleep_runs:
        points = sorted((row["temperature_c"], row["powerdown_na"]) for row in rows)
        temperatures, currents = zip(*points)
        axis.plot(temperatures, currents, marker="o", label=label)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("power-down current (nA)")
    axis.legend(fontsize=8)
    axis.set_title("Model power-down current", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "model_powerdown.png", dpi=90)


def plot_bitline(run):
    folder = RECORDED / "model_tt" / "spec" / "model" / "tt"
    trace = model.read_table(folder / "column_bitlines.data", 5)
    time, wordline, bitline, _, sense_enable = trace.T
    half = 0.5 * run["supply_v"]
    first_read = time < 20e-9
    rise = time[first_read][np.argmax(wordline[first_read] > half)]
    fire = time[first_read][np.argmax(sense_enable[first_read] > half)]

    window = (time > rise - 0.2e-9) & (time < fire + 0.3e-9)
    line = model.bitline_voltage(time[window] - rise, run["precharge_v"], 1e-6 * run["cell_current_ua"],
                                 1e-15 * run["bitline_cap_ff"])
    offset = 1e9 * rise

    figure, axis = plt.subplots(figsize=(4.5, 3.0))
    axis.plot(1e9 * time[window] - offset, wordline[window], color="grey", linewidth=0.8, label="wordline")
    axis.plot(1e9 * time[window] - offset, bitline[window], label="bl, extracted column")
    axis.plot(1e9 * time[window] - offset, line, linestyle="--", label="model, I t / C")
    axis.axvline(1e9 * fire - offset, color="black", linewidth=0.8, linestyle=":")
    axis.text(1e9 * fire - offset, 0.05, " SAE", fontsize=8)
    axis.set_xlabel("time from the wordline's rise (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.set_title("Bitline development in a read of 0, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "model_bitline.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--plots-only", action="store_true", help="redraw from the runs already made")
    parser.add_argument("--commit", default="", help="the commit that the runs were made at, for the table")
    arguments = parser.parse_args()

    if not arguments.plots_only:
        run_sweeps(arguments.jobs)
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True).stdout.strip()

    read_rows = run_figures("model_read_tt", "model_sweep")
    sleep_tt = run_figures("model_sleep_tt", "model_sweep")
    sleep_ff = run_figures("model_sleep_ff_hot", "model_sweep")
    column = run_figures("model_tt", "model")

    rows = []
    for sweep, corner, runs in (("read", "tt", read_rows), ("sleep", "tt", sleep_tt), ("sleep", "ff_hot", sleep_ff),
                                ("column", "tt", column)):
        for run in runs:
            rows.append(dict(run, sweep=sweep, corner=corner))
    write_table(rows, commit)

    plot_read_failure(read_rows)
    plot_powerdown([("tt, 1.80 V", sleep_tt), ("ff, 1.98 V", sleep_ff)])
    plot_bitline(column[0])
    print(f"wrote {TABLE.relative_to(ROOT)} and the plots in doc/")


if __name__ == "__main__":
    main()
