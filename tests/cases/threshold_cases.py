#!/usr/bin/env python3
"""Write the synthetic threshold records used by tests/test_threshold.py."""

import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).parent
VDDA = 3.3
VDDD = 1.2
FIRST = 2.9e-6
PERIOD = 62.5e-9
DECISIONS = 36
EDGE = 2e-9
HIGH = 29.25e-9
VCR_START = 2.136
VCR_STOP = 2.064
LATCH = 5e-9


def reference(time):
    stop = FIRST + DECISIONS * PERIOD
    return np.interp(time, [0.0, FIRST, stop], [VCR_START, VCR_START, VCR_STOP])


def trip_wave(decisions, highs):
    """TRIP of a latch that takes each decision LATCH after its clock edge."""
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, high in zip(decisions, highs):
        new = VDDD if high else 0.0
        if new != level:
            points += [(edge + LATCH, level), (edge + LATCH + EDGE, new)]
            level = new
    return points


def record(name, error_mv, transfers=4, flips=(), drop=None, vcr_rises=False):
    decisions = FIRST + PERIOD * np.arange(DECISIONS)
    stop = FIRST + DECISIONS * PERIOD + PERIOD
    clock = [(0.0, 0.0)]
    for edge in decisions:
        clock += [(edge, 0.0), (edge + EDGE, VDDA), (edge + EDGE + HIGH, VDDA), (edge + 2 * EDGE + HIGH, 0.0)]
    highs = reference(decisions) < 2.1 - error_mv * 1e-3
    for index in flips:
        highs[index] = not highs[index]
    waves = {"v(cmp)": clock, "v(trip)": trip_wave(decisions, highs)}
    times = sorted({t for points in waves.values() for t, _ in points} | {stop})
    columns = {key: np.interp(times, *zip(*points)) for key, points in waves.items()}
    columns["v(vcrs)"] = reference(np.array(times))
    if vcr_rises:
        columns["v(vcrs)"] = VCR_START + VCR_STOP - columns["v(vcrs)"]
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
    record("bouncing", 0.0, flips=(30,))
    record("rising_vcr", 0.0, vcr_rises=True)
    record("no_trip_vector", 0.0, drop="v(trip)")
    lines = (FOLDER / "threshold_early_12p.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e-06", "e-0q", 1)
    (FOLDER / "threshold_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
