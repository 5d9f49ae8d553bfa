#!/usr/bin/env python3
"""Input-hold sweep of the io flip-flops: runs benches/io_hold.sp through signoff and writes a table."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["ss_cold", "ff_hot"]
LAUNCHES = ["0.3", "0.35", "0.4", "0.45", "0.5"]
FIGURES = ["hold_errors", "master_close", "data_arrival", "hold_margin"]
NUMBER = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
STOPPED = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def read_log(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if (found := STOPPED.search(line)):
            figures["stopped"] = float(found.group(1))
        if (found := TIME.match(line)):
            figures["seconds"] = float(found.group(1))
        elif (found := NUMBER.match(line)) and found.group(1) in FIGURES:
            figures[found.group(1)] = float(found.group(2))
    return figures


def find_log(out, corner, launch):
    # signoff names a swept run's folder after the corner and the value
    for folder in sorted((out / "spec" / "io_hold").glob(f"{corner}*")):
        if re.search(rf"launch_{re.escape(launch)}$", folder.name):
            return folder / "run.log"
    return None


def stopped_note(figures):
    if "stopped" not in figures:
        return ""
    return (f"the transient stopped at {figures['stopped'] * 1e9:.0f} ns (timestep too small), so its errors "
            "cover the edges before that")


def table(out, run_name):
    rows = []
    for corner in CORNERS:
        for launch in LAUNCHES:
            log = find_log(out, corner, launch)
            figures = read_log(log) if log and log.exists() else {}
            rows.append((corner, launch, figures))
    lines = [
        "Input hold sweep",
        "================",
        "",
        "Every input of the io block changes a given time (the launch) after each CLK edge, in both",
        "directions, over four edges. Written by ``make hold-sweep`` (``scripts/hold_sweep.py``), which",
        "runs ``benches/io_hold.sp`` at each corner and launch. Errors count wrong captures out of 88.",
        "The margin is the data's arrival at the master's pass gates less the master's closing, both",
        "from the CLK edge at the pin. The drawn blocks are simulated from their extractions",
        f"(``benches/sweeps.toml``). Run {run_name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Launch (ns)",
        "     - Errors",
        "     - Master closes (ns)",
        "     - Data arrives (ns)",
        "     - Margin (ns)",
        "     - CPU (s)",
        "     - Note",
    ]
    for corner, launch, figures in rows:
        def show(key, form):
            return form.format(figures[key]) if key in figures else "no result"
        lines += [
            f"   * - {corner}",
            f"     - {launch}",
            f"     - {show('hold_errors', '{:.0f}')}",
            f"     - {show('master_close', '{:.3f}')}",
            f"     - {show('data_arrival', '{:.3f}')}",
            f"     - {show('hold_margin', '{:.3f}')}",
            f"     - {show('seconds', '{:.0f}')}",
            f"     - {stopped_note(figures)}",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/recorded/hold_sweep")
    parser.add_argument("--table", default="doc/hold_sweep.rst")
    parser.add_argument("-j", default="3")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from an earlier run")
    parser.add_argument("--run", required=True, help="the run's name for the table, such as its commit")
    args = parser.parse_args()
    out = Path(args.out)
    status = 0
    if not args.table_only:
        command = ["signoff", "sim", "benches/sweeps.toml", "io_hold", "--corner", ",".join(CORNERS),
                   "--at", "launch=" + ",".join(LAUNCHES), "-j", args.j, "--out", str(out)]
        status = subprocess.run(command).returncode
    Path(args.table).write_text(table(out, args.run))
    print(Path(args.table).read_text())
    return status


if __name__ == "__main__":
    sys.exit(main())
