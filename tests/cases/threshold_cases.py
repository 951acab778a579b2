#!/usr/bin/env python3
"""Writes the synthetic threshold records that tests/test_threshold.py reads.

Every waveform is piecewise linear and sampled at its corners and every 50 ns, so linear
interpolation between samples is exact.
"""

import pathlib

import pwl
from pwl import Wave

HERE = pathlib.Path(__file__).resolve().parent
VDDA = 3.3
VDDD = 1.2
FIRST = 2.9e-6
PERIOD = 125e-9
DECISIONS = 7
CHECK = 2e-3
HIGH = 29.25e-9
VCR_LOW = 2.064
VCR_HIGH = 2.136
LATCH = 5e-9
STEP_AFTER = 60e-9


def search(threshold, decisions, low, high, flips, checks=2):
    """Levels and decisions of a successive approximation and of its two checks 2 mV outside the
    last bracket; a decision trips when VCR lies below the threshold."""
    levels, trips = [], []
    for index in range(decisions + checks):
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


def record(name, error_mv, transfers=4, decisions=DECISIONS, flips=(), drop=None,
           low=VCR_LOW, high=VCR_HIGH, stop_after=STEP_AFTER + PERIOD, checks=2):
    levels, trips = search(2.1 - error_mv * 1e-3, decisions, low, high, flips, checks)
    edges = [FIRST + PERIOD * index for index in range(len(levels))]
    clock, trip, reference = Wave(), Wave(), Wave(levels[0])
    for index, edge in enumerate(edges):
        clock.step(edge, VDDA).step(edge + pwl.EDGE + HIGH, 0.0)
        trip.step(edge + LATCH, VDDD if trips[index] else 0.0)
        if index + 1 < len(levels):
            reference.step(edge + STEP_AFTER, levels[index + 1])
    waves = {
        "v(cmp)": clock,
        "v(trip)": trip,
        "v(vcrs)": reference,
        "v(vr1s)": Wave(1.6),
        "v(vcs)": Wave(1.6 + 0.5 * 16 / (5 + 10 * transfers)),
    }
    if drop:
        del waves[drop]
    pwl.write(HERE / f"threshold_{name}.txt", edges[-1] + stop_after, waves, 50e-9)


def main():
    record("early_12p", -3.0)
    record("late_24p", 5.0, transfers=2)
    record("never", 50.0)
    record("at_once", -50.0)
    record("bouncing", 0.0, flips=(2,))
    record("few", 0.0, decisions=3)
    record("no_checks", 0.0, checks=0)
    record("coarse", 0.0, low=1.6, high=2.6)
    record("cut_short", 0.0, stop_after=40e-9)
    record("no_trip_vector", 0.0, drop="v(trip)")
    lines = (HERE / "threshold_early_12p.txt").read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if index > 20 and "e-06" in line)
    lines[row] = lines[row].replace("e-06", "e-0q", 1)
    (HERE / "threshold_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
