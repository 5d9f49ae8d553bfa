#!/usr/bin/env python3
"""Read static noise margin from the two half-butterfly curves written by cell_snm."""

import os
import sys

import numpy as np

CURVE_Q = "curve_q.data"
CURVE_QB = "curve_qb.data"
MIN_POINTS = 20


class CurveError(Exception):
    pass


def read_curve(path):
    """Return (forced, response) from a two-column wrdata file with an optional name line."""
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
            if len(values) != 2:
                raise CurveError(f"{path}:{number}: expected 2 columns, found {len(values)}")
            rows.append(values)

    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, need at least {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise CurveError(f"{path}: sweep column does not rise")
    return data[:, 0], data[:, 1]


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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if not folder:
        print("snm.py: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1

    try:
        curve_q = read_curve(os.path.join(folder, CURVE_Q))
        curve_qb = read_curve(os.path.join(folder, CURVE_QB))
        check_span(curve_q, curve_qb)
        q_low, q_high = lobe_margins(curve_q, curve_qb)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"snm_q_low = {q_low * 1e3:.2f}")
    print(f"snm_q_high = {q_high * 1e3:.2f}")
    print(f"read_snm = {min(q_low, q_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
