#!/usr/bin/env python3
"""Write the synthetic level shifter records used by tests/test_shifter.py."""

import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).parent
VDDA = 3.3
VDDD = 1.2
FIRST = 100e-9
HALF = 250e-9
EDGE = 2e-9
EDGES = 4
END = 1.1e-6

# delay from the input's 50% point to the output's, and 10% to 90% time, in ns
NOMINAL = {
    ("out", "rise"): (1.5, 0.8), ("out_b", "fall"): (1.9, 1.2),
    ("out", "fall"): (1.2, 0.8), ("out_b", "rise"): (1.0, 0.8),
}
FALL_WORST = {
    ("out", "rise"): (1.5, 0.8), ("out_b", "fall"): (1.6, 0.8),
    ("out", "fall"): (2.3, 1.5), ("out_b", "rise"): (1.4, 0.8),
}


def output(timing, name, inverted):
    """Breakpoints of an output with linear edges placed by their 50% point."""
    high = inverted
    points = [(0.0, VDDA if high else 0.0)]
    for index in range(EDGES):
        rising_input = index % 2 == 0
        middle = FIRST + index * HALF + EDGE / 2
        direction = "rise" if rising_input != inverted else "fall"
        delay, transition = timing[(name, direction)]
        full = transition / 0.8 * 1e-9
        centre = middle + delay * 1e-9
        start, stop = (0.0, VDDA) if direction == "rise" else (VDDA, 0.0)
        points += [(centre - full / 2, start), (centre + full / 2, stop)]
    return points


def record(name, timing=NOMINAL, swapped=False, stuck=False, vdda=VDDA, supply_ua=(7.5, 0.1)):
    vectors = {"v(in)": [(0.0, 0.0)]}
    for index in range(EDGES):
        start = FIRST + index * HALF
        low, high = (0.0, VDDD) if index % 2 == 0 else (VDDD, 0.0)
        vectors["v(in)"] += [(start, low), (start + EDGE, high)]
    vectors["v(out)"] = output(timing, "out", swapped)
    vectors["v(out_b)"] = [(0.0, VDDA)] if stuck else output(timing, "out_b", not swapped)
    times = sorted({t for points in vectors.values() for t, _ in points} | {END})
    columns = {key: np.interp(times, *zip(*points)) for key, points in vectors.items()}
    count = len(times)
    columns["v(vdda)"] = np.full(count, vdda)
    columns["v(vddd)"] = np.full(count, VDDD)
    columns["i(vvdda)"] = np.full(count, -supply_ua[0] * 1e-6)
    columns["i(vvddd)"] = np.full(count, -supply_ua[1] * 1e-6)
    lines = [" ".join(["time"] + list(columns))]
    for row, t in enumerate(times):
        lines.append(" ".join([f"{t:.9e}"] + [f"{columns[key][row]:.9e}" for key in columns]))
    (FOLDER / f"shifter_{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    record("nominal")
    record("fall_worst", timing=FALL_WORST, supply_ua=(3.0, 0.5))
    record("swapped", swapped=True)
    record("stuck", stuck=True)
    record("low_supply", vdda=1.8)
    lines = (FOLDER / "shifter_nominal.txt").read_text().splitlines()
    lines[7] = lines[7][: len(lines[7]) // 2]
    (FOLDER / "shifter_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
