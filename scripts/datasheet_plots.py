#!/usr/bin/env python3
"""Draw the datasheet's plots from the traces that the benches write into their run folders."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

import gen_settle_bench
import gen_wakeup_trace

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import snm  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
CELLS = 30
SIZE = (6.4, 3.2)
DPI = 110


class PlotError(Exception):
    pass


def pyplot():
    """matplotlib is needed only to draw, so the trace readers and their tests run without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def logged(folder, names):
    """Figures printed in a run's log, as {name: value}; every name asked for must be there."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def margins_text(butterflies):
    worse = np.array([min(snm.lobe_margins(*pair)) for pair in butterflies]) * 1e3
    if len(worse) == 1:
        return f"SNM {worse[0]:.0f} mV"
    mean, sigma = worse.mean(), worse.std(ddof=1)
    return f"mean {mean:.0f} mV, sigma {sigma:.1f} mV\nmean - 3 sigma {mean - 3 * sigma:.0f} mV"


def draw_butterflies(axis, butterflies, title):
    for (q_forced, qb_response), (qb_forced, q_response) in butterflies:
        axis.plot(q_forced, qb_response, color="tab:blue", linewidth=0.6, alpha=0.5)
        axis.plot(q_response, qb_forced, color="tab:red", linewidth=0.6, alpha=0.5)
    top = max(max(curve[0].max(), curve[1].max()) for pair in butterflies for curve in pair)
    axis.set_xlim(0, top)
    axis.set_ylim(0, top)
    axis.set_aspect("equal")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_title(f"{title}\n{margins_text(butterflies)}", fontsize=8)
    axis.grid(alpha=0.3)


def read_cell_samples(folder, corner_folder):
    """The thirty butterflies of one cell_snm setting, for example ('.../spec/cell_snm', 'sf_hot_temp_85')."""
    butterflies = []
    for sample in range(1, CELLS + 1):
        run = Path(folder) / f"{corner_folder}_sample_{sample}"
        try:
            curves = (snm.read_curve(run / snm.CURVE_Q), snm.read_curve(run / snm.CURVE_QB))
        except snm.CurveError as error:
            raise PlotError(str(error))
        butterflies.append(curves)
    return butterflies


def read_butterfly(options):
    plt = pyplot()
    settings = options.setting or ["tt_temp_85", "sf_hot_temp_85"]
    figure, axes = plt.subplots(1, len(settings), figsize=(3.2 * len(settings), 3.6))
    for axis, setting in zip(np.atleast_1d(axes), settings):
        draw_butterflies(axis, read_cell_samples(options.folder, setting), f"read, {label(setting)}")
    finish(figure, options, "read butterflies of 30 mismatch samples, wordline and bitlines at VDDP")


def hold_butterfly(options):
    plt = pyplot()
    settings = options.setting or ["tt_sample_1", "fs_cold_temp_85_sample_1"]
    figure, axes = plt.subplots(1, len(settings), figsize=(3.2 * len(settings), 3.6))
    for axis, setting in zip(np.atleast_1d(axes), settings):
        run = Path(options.folder) / setting
        try:
            butterflies = snm.split_trace(run / "hold_trace.data", CELLS)
        except snm.CurveError as error:
            raise PlotError(str(error))
        levels = logged(run, ["vssa_hold"])
        draw_butterflies(axis, butterflies, f"hold, {label(setting)}, VSSA {levels['vssa_hold']:.0f} mV")
    finish(figure, options, "hold butterflies of 30 mismatch samples on the sleep levels, wordline clamped")


def label(setting):
    """'fs_cold_temp_85_sample_1' or 'fs_cold_temp_85.0' as 'fs, 85 C', since the temperature replaces the corner's own."""
    match = re.match(r"^([a-z]+(?:_[a-z]+)?)(?:_temp_(-?\d+)(?:\.0)?)?(?:_sample_\d+)?$", setting)
    if not match:
        raise PlotError(f"{setting}: not a corner's run folder")
    corner, temp = match.groups()
    return f"{corner.split('_')[0]}, {temp} C" if temp else corner


def read_trace(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != columns:
        raise PlotError(f"{path}: columns {names[1:]}, expected {columns}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or len(data) < 10:
        raise PlotError(f"{path}: too few rows or columns")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}


WAKEUP_COLUMNS = gen_wakeup_trace.SIGNALS


def wakeup(options):
    plt = pyplot()
    folder = Path(options.folder)
    time, signals = read_trace(folder / "wakeup_trace.data", WAKEUP_COLUMNS)
    figures = logged(folder, ["en_first", "wake_first"])
    enable = figures["en_first"] * 1e9
    settled = enable + figures["wake_first"]
    start, stop = enable - 2.5, settled + 5.0
    shown = (time * 1e9 >= start) & (time * 1e9 <= stop)
    time = time[shown] * 1e9

    groups = [
        ("hub", [("v(clk)", "CLK"), ("v(en)", "EN")]),
        ("sequencer", [("v(pd)", "PD"), ("v(sleep)", "SLEEP")]),
        ("supplies", [("v(xm.vddp)", "VDDP"), ("v(xm.vssa)", "VSSA")]),
        ("read", [("v(xm.wl5)", "WL5"), ("v(xm.sae)", "SAE")]),
        ("output", [("v(q0)", "Q0"), ("v(q1)", "Q1")]),
    ]
    figure, axes = plt.subplots(len(groups), 1, figsize=(6.4, 6.0), sharex=True)
    for axis, (name, traces) in zip(axes, groups):
        for column, text in traces:
            axis.plot(time, signals[column][shown], linewidth=1.0, label=text)
        axis.set_ylabel("V")
        axis.legend(loc="center right", fontsize=7, frameon=False)
        axis.grid(alpha=0.3)
        axis.axvline(enable, color="grey", linewidth=0.6, linestyle="--")
        axis.axvline(settled, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_title(f"first wake at tt: EN to the first correct read (word 5) {figures['wake_first']:.2f} ns",
                      fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    finish(figure, options, "wakeup bench")


SETTLE_COLUMNS = ["v(pd)", "v(vssa)", "v(vddp)", "v(xcol0.bl)"]


def settling(options):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for folder in options.folders:
        folder = Path(folder)
        corner = label(folder.name)
        time, signals = read_trace(folder / "settle_trace.data", SETTLE_COLUMNS)
        figures = logged(folder, ["vssa_final", "vssa_settle_us", "bits_kept"])

        # time from the rise of PD, on a log axis so that ff_hot and the cold corners share one plot
        after = time - gen_settle_bench.PD_RISE * 1e-9
        shown = after >= 1e-7
        axes[0].plot(after[shown] * 1e3, signals["v(vssa)"][shown] * 1e3, linewidth=1.0,
                     label=f"{corner}: {figures['vssa_final']:.0f} mV, 90% at {figures['vssa_settle_us'] / 1e3:.2f} ms")
        axes[1].plot(after[shown] * 1e3, signals["v(vddp)"][shown] * 1e3, linewidth=1.0, label=corner)
    axes[0].set_ylabel("VSSA (mV)")
    axes[0].set_ylim(top=axes[0].get_ylim()[1] * 1.4)
    axes[1].set_ylabel("VDDP (mV)")
    for axis, place in zip(axes, ("upper left", "upper right")):
        axis.set_xscale("log")
        axis.set_xlabel("time after PD rises (ms)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7, frameon=False, loc=place)
    finish(figure, options, "array ground and periphery supply after power-down, power block and array")


def finish(figure, options, what):
    plt = pyplot()
    figure.suptitle(f"{what} (run {options.run})", fontsize=8)
    figure.tight_layout()
    options.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png, dpi=DPI)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run's name, as the datasheet quotes it")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("read-butterfly", help="from a run's spec/cell_snm folder")
    command.add_argument("folder")
    command.add_argument("png", type=Path)
    command.add_argument("--setting", action="append", help="a sample folder's name without _sample_N")
    command.set_defaults(draw=read_butterfly)

    command = commands.add_parser("hold-butterfly", help="from a run's spec/hold_margin folder")
    command.add_argument("folder")
    command.add_argument("png", type=Path)
    command.add_argument("--setting", action="append", help="a sample folder's name")
    command.set_defaults(draw=hold_butterfly)

    command = commands.add_parser("wakeup", help="from the wakeup_trace bench's run folder at one corner")
    command.add_argument("folder")
    command.add_argument("png", type=Path)
    command.set_defaults(draw=wakeup)

    command = commands.add_parser("settling", help="from the vssa_settle bench's run folders, one a corner")
    command.add_argument("png", type=Path)
    command.add_argument("folders", nargs="+")
    command.set_defaults(draw=settling)

    options = parser.parse_args(arguments)
    try:
        options.draw(options)
    except PlotError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
