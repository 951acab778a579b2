#!/usr/bin/env python3
"""Writes the synthetic AC sweeps that tests/test_loop.py reads, in ngspice's wrdata layout."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
FREQUENCY = np.logspace(0, 9, 361)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def peaking(frequency=FREQUENCY):
    """A one-pole loop with a lightly damped resonance past its first crossing."""
    s = 1j * frequency / 2.5e7
    return two_pole(1e4, 1e3, 1e9, frequency) * (s * s + 0.8 * s + 1) / (s * s + 0.2 * s + 1)


def write(name, columns):
    header = " ".join(f"{title:<16s}" for title in columns)
    rows = zip(*columns.values())
    lines = [header] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def pairs(**loops):
    columns = {"frequency": FREQUENCY}
    for name, gain in loops.items():
        columns[f"{name}_re"] = gain.real
        columns[f"{name}_im"] = gain.imag
    return columns


def main():
    write("loop_two_pole.txt", pairs(a=two_pole(1e4, 1e3, 3e7)))
    write("loop_worst_first.txt", pairs(narrow=two_pole(1e4, 1e3, 1e7), mid=two_pole(1e4, 1e3, 3e7),
                                        wide=two_pole(1e4, 1e3, 1e8)))
    write("loop_worst_last.txt", pairs(wide=two_pole(1e4, 1e3, 1e8), mid=two_pole(1e4, 1e3, 3e7),
                                       narrow=two_pole(1e4, 1e3, 1e7)))
    write("loop_peaking.txt", pairs(peak=peaking()))
    write("loop_inverted.txt", pairs(a=-two_pole(1e4, 1e3, 3e7)))
    short = FREQUENCY[FREQUENCY <= 1e5]
    write("loop_no_crossing.txt", {"frequency": short, "a_re": two_pole(1e4, 1e3, 3e7, short).real,
                                   "a_im": two_pole(1e4, 1e3, 3e7, short).imag})
    write("loop_unpaired.txt", {"frequency": FREQUENCY, "a_re": two_pole(1e4, 1e3, 3e7).real})
    text = (HERE / "loop_two_pole.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (HERE / "loop_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
