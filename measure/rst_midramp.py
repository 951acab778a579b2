"""Hand-over of ck1 and ck2 at the level-shifter outputs when RST_N falls in the middle of a ck1 phase.

Reads rst_midramp.txt and prints its figures, then one line a check; exits 1 if a check fails.
"""

import argparse
import sys

import numpy as np

from measure.edges import crossings
from measure.wave import MeasureError, add_record_arguments, load, print_figures, record_inputs

# the hand-over is looked for from just before the reset entry to the end of the pulse
BEFORE = 5e-9
AFTER = 100e-9
# a switch gate under a tenth of VDDA is off, and over nine tenths fully on
OFF = 0.1
ON = 0.9
VECTORS = ["time", "v(rst_n)", "v(xdut.ck1)", "v(xdut.ck1_b)", "v(xdut.ck2)", "v(xdut.ck2_b)"]


def measure(waves, vdd, vddd):
    time = waves["time"]
    falls = crossings(time, waves["v(rst_n)"], vddd / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"expected one RST_N fall, found {falls.size}")
    entry = float(falls[0])
    if entry - BEFORE < time[0] or entry + AFTER > time[-1]:
        raise MeasureError("the record does not cover the reset entry")

    ck1, ck1_b = waves["v(xdut.ck1)"], waves["v(xdut.ck1_b)"]
    ck2, ck2_b = waves["v(xdut.ck2)"], waves["v(xdut.ck2_b)"]
    if np.interp(entry, time, ck1) < ON * vdd or np.interp(entry, time, ck2) > OFF * vdd:
        raise MeasureError("ck1 was not on and ck2 off at the reset entry, so the record shows no hand-over")

    inside = (time >= entry - BEFORE) & (time <= entry + AFTER)
    half = vdd / 2
    ck1_off = crossings(time[inside], ck1[inside], half, "fall")
    ck2_on = crossings(time[inside], ck2[inside], half, "rise")
    if ck1_off.size != 1 or ck2_on.size != 1:
        raise MeasureError(f"ck1 fell {ck1_off.size} times and ck2 rose {ck2_on.size} times after the reset entry")

    figures = {
        "overlap_v": float(np.max(np.minimum(ck1[inside], ck2[inside]))),
        "overlap_b_v": float(np.min(np.maximum(ck1_b[inside], ck2_b[inside]))),
        "gap_ns": float(ck2_on[0] - ck1_off[0]) * 1e9,
        "ck1_off_ns": float(ck1_off[0] - entry) * 1e9,
    }
    checks = {
        "ck1 off before ck2 on": figures["gap_ns"] > 0,
        "no nmos pair on together": figures["overlap_v"] < OFF * vdd,
        "no pmos pair on together": figures["overlap_b_v"] > ON * vdd,
    }
    return figures, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_record_arguments(parser, ("vdd", "vddd"))
    inputs = record_inputs("measure.rst_midramp", parser.parse_args(argv), "rst_midramp.txt", ("vdd", "vddd"))
    if inputs is None:
        return 2
    record, supplies = inputs
    checks = {}

    def compute():
        figures, found = measure(load(record, VECTORS), **supplies)
        checks.update(found)
        return figures

    if print_figures("measure.rst_midramp", compute):
        return 1
    for name, passed in checks.items():
        print(f"{'pass' if passed else 'FAIL'}: {name}")
    return 0 if all(checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
