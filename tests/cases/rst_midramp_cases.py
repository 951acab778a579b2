#!/usr/bin/env python3
"""Writes the synthetic records that tests/test_rst_midramp.py reads.

Every waveform is piecewise linear and sampled at its corners and every 10 ns, so linear
interpolation between samples is exact.
"""

import pathlib

import pwl
from pwl import Wave

HERE = pathlib.Path(__file__).resolve().parent
VDD = 3.3
VDDD = 1.2
ENTRY = 1.0e-6
STOP = 1.5e-6
EDGE = 1e-9


def record(name, ck1_off=1.5e-9, ck2_on=6.5e-9, ck1_high=True, reset_pulses=1):
    """RST_N falls at ENTRY inside ck1; ck1 falls and ck2 rises after the given delays, complements alike."""
    rst = Wave().step(0.2e-6, VDDD)
    for number in range(reset_pulses):
        start = ENTRY + number * 0.2e-6
        rst.step(start - EDGE / 2, 0.0, EDGE).step(start + 100e-9, VDDD, EDGE)
    ck1 = Wave(VDD if ck1_high else 0.0)
    ck1_b = Wave(0.0 if ck1_high else VDD)
    if ck1_high:
        ck1.step(ENTRY + ck1_off - EDGE / 2, 0.0, EDGE)
        ck1_b.step(ENTRY + ck1_off - EDGE / 2, VDD, EDGE)
    ck2 = Wave().step(ENTRY + ck2_on - EDGE / 2, VDD, EDGE)
    ck2_b = Wave(VDD).step(ENTRY + ck2_on - EDGE / 2, 0.0, EDGE)
    waves = {"v(rst_n)": rst, "v(xdut.ck1)": ck1, "v(xdut.ck1_b)": ck1_b, "v(xdut.ck2)": ck2, "v(xdut.ck2_b)": ck2_b}
    pwl.write(HERE / name, STOP, waves, 10e-9)


def main():
    record("rst_midramp_ordered.txt")
    record("rst_midramp_overlap.txt", ck1_off=1.5e-9, ck2_on=1.0e-9)
    record("rst_midramp_ck1_low.txt", ck1_high=False)
    record("rst_midramp_two_pulses.txt", reset_pulses=2)
    (HERE / "rst_midramp_garbled.txt").write_text("time v(rst_n) v(xdut.ck1) v(xdut.ck1_b) v(xdut.ck2) v(xdut.ck2_b)\n"
                                                  "0 0 0 3.3 0 3.3\n1e-9 1.2 0 3.3\n")


if __name__ == "__main__":
    main()
