#!/usr/bin/env python3
"""Write the synthetic threshold records used by tests/test_threshold.py."""

import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).parent
VDDA = 3.3
VDDD = 1.2
FIRST = 2.9e-6
PERIOD = 125e-9
DECISIONS = 7
CHECK = 2e-3
EDGE = 2e-9
HIGH = 29.25e-9
VCR_LOW = 2.064
VCR_HIGH = 2.136
LATCH = 5e-9
STEP_AFTER = 60e-9


def search(threshold, decisions, low, high, flips):
    """Levels and decisions of a successive approximation and of its two checks 2 mV outside the
    last bracket; a decision trips when VCR lies below the threshold."""
    levels, trips = [], []
    for index in range(decisions + 2):
        if index < decisions:
            level = (low + high) / 2
        else:
            level = high + CHECK if index == decisions else low - CHECK
        trip = level < threshold
        if index in flips:
            trip = not trip
        levels.append(level)
        trips.append(trip)
        if index < decisions:
            if trip:
                low = level
            else:
                high = level
    return levels, trips


def steps(start, edges, values):
    points = [(0.0, start)]
    level = start
    for edge, value in zip(edges, values):
        if value != level:
            points += [(edge, level), (edge + EDGE, value)]
            level = value
    return points


def record(name, error_mv, transfers=4, decisions=DECISIONS, flips=(), drop=None,
           low=VCR_LOW, high=VCR_HIGH, stop_after=STEP_AFTER + PERIOD):
    levels, trips = search(2.1 - error_mv * 1e-3, decisions, low, high, flips)
    times_of_decisions = FIRST + PERIOD * np.arange(len(levels))
    stop = times_of_decisions[-1] + stop_after
    clock = [(0.0, 0.0)]
    for edge in times_of_decisions:
        clock += [(edge, 0.0), (edge + EDGE, VDDA), (edge + EDGE + HIGH, VDDA), (edge + 2 * EDGE + HIGH, 0.0)]
    waves = {
        "v(cmp)": clock,
        "v(trip)": steps(0.0, times_of_decisions + LATCH, [VDDD if trip else 0.0 for trip in trips]),
        "v(vcrs)": steps(levels[0], times_of_decisions[:-1] + STEP_AFTER, levels[1:]),
    }
    times = sorted({t for points in waves.values() for t, _ in points if t <= stop} | {stop})
    columns = {key: np.interp(times, *zip(*points)) for key, points in waves.items()}
    columns["v(vr1s)"] = np.full(len(times), 1.6)
    columns["v(vcs)"] = np.full(len(times), 1.6 + 0.5 * 16 / (5 + 10 * transfers))
    if drop:
        del columns[drop]
    lines = [" ".join(["time"] + list(columns))]
    for row, t in enumerate(times):
        lines.append(" ".join([f"{t:.9e}"] + [f"{columns[key][row]:.9e}" for key in columns]))
    (FOLDER / f"threshold_{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    record("early_12p", -3.0)
    record("late_24p", 5.0, transfers=2)
    record("never", 50.0)
    record("at_once", -50.0)
    record("bouncing", 0.0, flips=(2,))
    record("few", 0.0, decisions=3)
    record("coarse", 0.0, low=1.6, high=2.6)
    record("cut_short", 0.0, stop_after=40e-9)
    record("no_trip_vector", 0.0, drop="v(trip)")
    lines = (FOLDER / "threshold_early_12p.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e-06", "e-0q", 1)
    (FOLDER / "threshold_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
