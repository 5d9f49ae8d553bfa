"""Read path and sleep leakage of the AGORAM macro, in closed form, fitted to block runs."""

import math
import os

import numpy as np
from scipy import optimize, stats

# Below this a read-failure probability is printed as the floor itself. A normal tail this far out
# says more about the tail's shape than about the array.
FAIL_FLOOR = 1e-12


class TableError(Exception):
    pass


def read_table(path, columns, min_rows=2):
    """Rows of a whitespace table with an optional name line, as an array of the given width."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise TableError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(values) != columns:
                raise TableError(f"{path}:{number}: expected {columns} columns, found {len(values)}")
            rows.append(values)

    if len(rows) < min_rows:
        raise TableError(f"{path}: {len(rows)} rows, need at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    return data


# Bitline development

def bitline_voltage(time, precharge, cell_current, bitline_cap):
    """V(t) = V_pre - I_cell t / C_bit from the wordline's rise, never below ground."""
    time = np.asarray(time, dtype=float)
    drop = cell_current * np.clip(time, 0.0, None) / bitline_cap
    return np.clip(precharge - drop, 0.0, None)


def bitline_slope(time, voltage):
    """Least-squares dV/dt of a bitline trace, in V/s (negative while it discharges)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 2 or np.ptp(time) <= 0:
        raise ValueError("a slope needs at least two distinct time points")
    slope, _ = np.polyfit(time, voltage, 1)
    return slope


def cell_current(bitline_cap, swing, interval):
    """I_cell = C_bit dV/dt."""
    if interval <= 0:
        raise ValueError("the interval must be positive")
    return bitline_cap * swing / interval


def cell_current_from_trace(time, voltage, bitline_cap):
    """Cell current that discharges C_bit along the trace, positive for a falling bitline."""
    return -bitline_cap * bitline_slope(time, voltage)


def split_at_sense(cell_current, interval, bitline_cap, precharge):
    """Bitline split when SAE fires, I_cell t / C_bit, at most the precharge level."""
    if interval < 0:
        raise ValueError("SAE must not fire before the wordline rises")
    return min(cell_current * interval / bitline_cap, precharge)


# Access time

def access_time(clock_to_wordline, wordline_to_sae, sense, latch, output):
    """Clock edge to Q: decoder and wordline, the split time, the sense amplifier, SR latch and output gate."""
    return clock_to_wordline + wordline_to_sae + sense + latch + output


def worst_access(*times):
    return max(times)


def worst_split(*splits):
    return min(splits)


def access_error_pct(model, column):
    if column <= 0:
        raise ValueError("the column access time must be positive")
    return 100.0 * abs(model - column) / column


# Sense margin and read failure

def sense_margin_sigmas(split, offset_sigma):
    return split / offset_sigma


def read_margin_sigmas(split, offset_sigma, current_sigma_rel, offset_mean=0.0):
    """Split over the spread of split less offset, for the read value that the mean offset hurts.

    The split of a cell whose current is off by a fraction x is split (1 + x), and the read fails
    when the amplifier's offset is larger than that. Both are taken as normal, so their difference
    is normal with sigma sqrt(offset_sigma^2 + (split current_sigma_rel)^2).
    """
    if offset_sigma < 0 or current_sigma_rel < 0:
        raise ValueError("a sigma cannot be negative")
    margin = split - abs(offset_mean)
    spread = math.hypot(offset_sigma, split * current_sigma_rel)
    if spread == 0:
        return math.inf if margin > 0 else -math.inf
    return margin / spread


def read_fail_probability(split, offset_sigma, current_sigma_rel, offset_mean=0.0):
    """Chance that one read resolves the wrong way, as a normal tail, floored at FAIL_FLOOR."""
    sigmas = read_margin_sigmas(split, offset_sigma, current_sigma_rel, offset_mean)
    return max(float(stats.norm.sf(sigmas)), FAIL_FLOOR)


def worst_fail(*probabilities):
    return max(probabilities)


# Power-down

def settled_vssa(array_current, footer_current, low, high):
    """VSSA where the array's leakage into it equals the diode footer's current.

    Both arguments are functions of VSSA. The array's current falls as VSSA rises and the footer's
    grows, so there is one crossing between low and high.
    """
    def excess(level):
        return array_current(level) - footer_current(level)

    if excess(low) <= 0:
        return low
    if excess(high) > 0:
        raise ValueError(f"the footer does not take the array's leakage below {high} V")
    return optimize.brentq(excess, low, high, xtol=1e-6)


def interpolated(levels, currents):
    """Current as a function of level from a swept table, linear between its points."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("the swept levels must rise")

    def current(level):
        if not levels[0] <= level <= levels[-1]:
            raise ValueError(f"{level} V is outside the swept levels")
        return float(np.interp(level, levels, currents))
    return current


def powerdown_current(cell_leakage, cells, header_leakage):
    """Supply current asleep: every cell at the settled VSSA and the power block's own leakage."""
    return cells * cell_leakage + header_leakage


def sleep_state(path, cells):
    """Settled VSSA and the power-down current from a swept sleep table.

    Columns: VSSA, one cell's supply current, one cell's current into VSSA, the footer's current
    and the power block's supply current, all in A.
    """
    table = read_table(path, 5)
    levels = table[:, 0]
    array_to_vssa = interpolated(levels, cells * table[:, 2])
    footer = interpolated(levels, table[:, 3])
    vssa = settled_vssa(array_to_vssa, footer, levels[0], levels[-1])
    cell = interpolated(levels, table[:, 1])(vssa)
    power_block = interpolated(levels, table[:, 4])(vssa)
    return {"vssa": vssa, "array": cells * cell, "power_block": power_block,
            "powerdown": powerdown_current(cell, cells, power_block)}
