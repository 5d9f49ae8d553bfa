#!/usr/bin/env python3
"""Static noise margin from the two half-butterfly curves written by cell_snm or hold_margin."""

import argparse
import os
import sys

import numpy as np

CURVE_Q = "curve_q.data"
CURVE_QB = "curve_qb.data"
MIN_POINTS = 20


class CurveError(Exception):
    pass


def read_table(path, columns):
    """Rows of a wrdata file with an optional name line, as an array with the given number of columns."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(values) != columns:
                raise CurveError(f"{path}:{number}: expected {columns} columns, found {len(values)}")
            rows.append(values)

    data = np.array(rows).reshape(-1, columns)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: value is not finite")
    return data


def checked_curve(path, forced, response):
    if len(forced) < MIN_POINTS:
        raise CurveError(f"{path}: {len(forced)} points, need at least {MIN_POINTS}")
    if not np.all(np.diff(forced) > 0):
        raise CurveError(f"{path}: sweep column does not rise")
    return forced, response


def read_curve(path):
    """Return (forced, response) from a two-column wrdata file."""
    data = read_table(path, 2)
    return checked_curve(path, data[:, 0], data[:, 1])


def split_trace(path, cells=1):
    """The two half-butterfly curves of each cell from one transient trace of the hold bench.

    Columns: time, force, force_q, force_qb, then q and qb of each cell. A curve takes the rows where
    its own gate is on and the force has risen past every row kept before, so the return to 0 after
    a ramp drops out. Of the rows held at one level, the last is kept, because the first may come
    before the other node has settled from the previous ramp.
    """
    data = read_table(path, 4 + 2 * cells)
    force, gate_q, gate_qb = data[:, 1:4].T
    rows = []
    for gate in (gate_q, gate_qb):
        kept = []
        for index in np.nonzero(gate > 0.5)[0]:
            if not kept or force[index] > force[kept[-1]]:
                kept.append(index)
            elif force[index] == force[kept[-1]]:
                kept[-1] = index
        rows.append(kept)
    butterflies = []
    for cell in range(cells):
        q, qb = data[:, 4 + 2 * cell], data[:, 5 + 2 * cell]
        butterflies.append((checked_curve(path, force[rows[0]], qb[rows[0]]),
                            checked_curve(path, force[rows[1]], q[rows[1]])))
    return butterflies


def check_span(curve_q, curve_qb, tolerance=0.01):
    """Both sweeps must share their ends and reach past every response, so a cut-short run fails."""
    for forced, response in (curve_q, curve_qb):
        if forced[0] > response.min() + tolerance or forced[-1] < response.max() - tolerance:
            raise CurveError(f"sweep {forced[0]:.3f} to {forced[-1]:.3f} V does not span its response")
    if abs(curve_q[0][0] - curve_qb[0][0]) > tolerance or abs(curve_q[0][-1] - curve_qb[0][-1]) > tolerance:
        raise CurveError("the two sweeps cover different ranges")


def lobe_margins(curve_q, curve_qb, points=2001):
    """Largest square in each lobe, in volts, as (lobe with q low, lobe with q high).

    curve_q is qb against a forced q, curve_qb is q against a forced qb.
    """
    q_forced, qb_response = curve_q
    qb_forced, q_response = curve_qb

    # Move both curves onto diagonals y = x + c and measure along each one.
    # t = x + y grows by twice the square side between the two crossings.
    c_first = qb_response - q_forced
    t_first = qb_response + q_forced
    c_second = qb_forced - q_response
    t_second = qb_forced + q_response

    # c falls along the first curve and rises along the second
    order_first = np.argsort(c_first)
    order_second = np.argsort(c_second)
    low = max(c_first.min(), c_second.min())
    high = min(c_first.max(), c_second.max())
    if not high > low:
        raise CurveError("the two curves share no diagonal")

    c = np.linspace(low, high, points)
    gap = (np.interp(c, c_first[order_first], t_first[order_first])
           - np.interp(c, c_second[order_second], t_second[order_second])) / 2

    # The metastable point is where the gap turns from negative to positive with rising c.
    # A flat tail can add a spurious turn, so keep the one that leaves the larger worse lobe.
    turns = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    if len(turns) == 0:
        return 0.0, 0.0
    best = None
    for index in turns:
        q_low = max(gap[index + 1:].max(), 0.0)
        q_high = max((-gap[:index + 1]).max(), 0.0)
        if best is None or min(q_low, q_high) > min(best):
            best = (q_low, q_high)
    return best


def main(arguments=None):
    parser = argparse.ArgumentParser(description="static noise margin from two half-butterfly curves")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--figure", default="read_snm", help="name of the printed margin")
    parser.add_argument("--trace", help="one transient trace holding both curves, in place of the two curve files")
    parser.add_argument("--cells", type=int, default=1,
                        help="cells in the trace; above 1, the figure is their mean minus three sigma")
    options = parser.parse_args(arguments)
    folder = options.folder
    if not folder:
        print("snm.py: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1

    if options.cells < 1 or (options.cells > 1 and not options.trace):
        print("snm.py: --cells needs a trace and at least one cell", file=sys.stderr)
        return 1

    try:
        if options.trace:
            butterflies = split_trace(os.path.join(folder, options.trace), options.cells)
        else:
            butterflies = [(read_curve(os.path.join(folder, CURVE_Q)), read_curve(os.path.join(folder, CURVE_QB)))]
        margins = []
        for curve_q, curve_qb in butterflies:
            check_span(curve_q, curve_qb)
            margins.append(lobe_margins(curve_q, curve_qb))
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    if len(margins) == 1:
        q_low, q_high = margins[0]
        print(f"snm_q_low = {q_low * 1e3:.2f}")
        print(f"snm_q_high = {q_high * 1e3:.2f}")
        print(f"{options.figure} = {min(q_low, q_high) * 1e3:.2f}")
        return 0

    # one figure from many cells: mean minus three sigma of each cell's worse lobe
    worse = np.array([min(pair) for pair in margins]) * 1e3
    mean, sigma = worse.mean(), worse.std(ddof=1)
    print(f"{options.figure}_cells = {len(worse)}")
    print(f"{options.figure}_mean = {mean:.2f}")
    print(f"{options.figure}_sigma = {sigma:.2f}")
    print(f"{options.figure}_worst = {worse.min():.2f}")
    print(f"{options.figure} = {mean - 3 * sigma:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
