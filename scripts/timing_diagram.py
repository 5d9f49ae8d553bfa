#!/usr/bin/env python3
"""Draw the datasheet's timing diagram: a wake, a write, two reads and a power-down, stepped through the sequencer's states."""
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# state: (SLEEP, READY, next when EN is high, next when EN is low)
STATES = {
    "OFF": (1, 0, "ON", "OFF"),
    "ON": (0, 1, "ON", "DRAIN"),
    "DRAIN": (0, 0, "ON", "CLAMP"),
    "CLAMP": (1, 0, "ON", "OFF"),
}

# Drawn delays in clock periods, stretched so that each one can be seen.
LAUNCH = 0.08          # hub outputs after an edge
SEQUENCER = 0.06       # sequencer outputs after an edge
ACCESS = 0.3           # edge to Q
SLOPE = 0.03

# Levels that the hub launches just after each edge, and the last edge before CLK is held low again
HUB = {
    0: {"EN": 1, "CE": 1, "WE": 1, "A": "3", "D": "x"},
    1: {"CE": 1, "WE": 0, "A": "3", "D": ""},
    2: {"EN": 0, "CE": 1, "WE": 0, "A": "5"},
    3: {"CE": 0, "A": ""},
}
EDGES = 6
START, STOP = -1.5, EDGES + 1.5


def simulate():
    """Each signal as [(time, value)], stepping the sequencer and the macro edge by edge."""
    hub = {"EN": 0, "CE": 0, "WE": 0, "A": "", "D": ""}
    state = "OFF"
    waves = {name: [(START, value)] for name, value in hub.items()}
    waves.update({"SLEEP": [(START, 1)], "PD": [(START, 1)], "READY": [(START, 0)], "Q": [(START, "0")],
                  "state": [(START, state)]})
    words = {"5": "y"}

    for edge in range(EDGES):
        # the macro takes an access when CE passes the sequencer, with EN high or in ON
        if hub["CE"] and (hub["EN"] or state == "ON"):
            if hub["WE"]:
                words[hub["A"]] = hub["D"]
            else:
                waves["Q"].append((edge + ACCESS, words[hub["A"]]))

        was_asleep = STATES[state][0]
        state = STATES[state][2] if hub["EN"] else STATES[state][3]
        sleep, ready = STATES[state][:2]
        waves["state"].append((edge, state))
        waves["SLEEP"].append((edge + SEQUENCER, sleep))
        waves["READY"].append((edge + SEQUENCER, ready))
        if sleep:
            waves["Q"].append((edge + SEQUENCER, "0"))
        elif was_asleep:
            # the sense latches hold whatever they powered up in until the first read
            waves["Q"].append((edge + SEQUENCER, ""))

        for name, value in HUB.get(edge, {}).items():
            hub[name] = value
            waves[name].append((edge + LAUNCH, value))
        pd = int(state == "OFF" and not hub["EN"])
        waves["PD"].append((edge + (LAUNCH + SEQUENCER if "EN" in HUB.get(edge, {}) else SEQUENCER), pd))
    return waves


def clock():
    points = [(START, 0)]
    for edge in range(EDGES):
        points += [(edge, 1), (edge + 0.5, 0)]
    return points


def draw_level(axis, row, points):
    times, levels = [], []
    for index, (time, value) in enumerate(points):
        if index:
            times.append(time)
            levels.append(levels[-1])
        times.append(time + (SLOPE if index else 0))
        levels.append(value)
    times.append(STOP)
    levels.append(levels[-1])
    axis.plot(times, [row + 0.7 * level for level in levels], color="black", linewidth=1.0)


def draw_bus(axis, row, points):
    points = [point for index, point in enumerate(points) if index == 0 or point[1] != points[index - 1][1]]
    changes = [time for time, _ in points[1:]] + [STOP]
    for (time, value), end in zip(points, changes):
        left = time + (SLOPE if time > START else 0)
        high, low = row + 0.7, row
        if value == "":
            axis.fill_between([left, end], low, high, color="lightgrey", linewidth=0)
        else:
            axis.plot([left, end], [high, high], color="black", linewidth=1.0)
            axis.plot([left, end], [low, low], color="black", linewidth=1.0)
            axis.text((left + end) / 2, row + 0.35, value, ha="center", va="center", fontsize=7)
        if time > START:
            axis.plot([time, left], [low, high], color="black", linewidth=1.0)
            axis.plot([time, left], [high, low], color="black", linewidth=1.0)


def draw(png):
    waves = simulate()
    rows = [("CLK", clock(), draw_level), ("EN", waves["EN"], draw_level), ("CE", waves["CE"], draw_level),
            ("WE", waves["WE"], draw_level), ("A", waves["A"], draw_bus), ("D", waves["D"], draw_bus),
            ("PD", waves["PD"], draw_level), ("SLEEP", waves["SLEEP"], draw_level),
            ("READY", waves["READY"], draw_level), ("Q", waves["Q"], draw_bus), ("state", waves["state"], draw_bus)]
    figure, axis = plt.subplots(figsize=(7.2, 4.2))
    for index, (name, points, drawer) in enumerate(rows):
        row = len(rows) - 1 - index
        if name == "state":
            points = [(time - SEQUENCER if time > START else time, value) for time, value in points]
        drawer(axis, row, points)
        axis.text(START - 0.15, row + 0.35, name, ha="right", va="center", fontsize=8)
    for edge in range(EDGES):
        axis.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
        axis.text(edge, len(rows) + 0.05, f"E{edge}", ha="center", fontsize=7)
    axis.text(EDGES + 0.2, len(rows) - 0.65, "CLK held low", fontsize=7)
    axis.set_xlim(START - 1.2, STOP)
    axis.set_ylim(-0.3, len(rows) + 0.4)
    axis.axis("off")
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", type=Path)
    draw(parser.parse_args().png)


if __name__ == "__main__":
    main()
