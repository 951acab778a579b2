"""Offset and slope of the capacitance-to-voltage converter at the end of ck1."""

import argparse
import sys

import numpy as np

from measure.capacitor import ramp_capacitance
from measure.edges import crossings
from measure.wave import MeasureError, add_record_arguments, load, print_figures, record_inputs

CF_UNITS = 20
CX_LOW = 8e-12
CX_HIGH = 24e-12


def end_of_ck1(time, ck1, vddd):
    falls = crossings(time, ck1, vddd / 2, "fall")
    if falls.size < 2:
        raise MeasureError(f"only {falls.size} ck1 falling edges; the last of at least two is sampled")
    return float(falls[-1])


def offset(waves, vddd):
    time = waves["time"]
    at = end_of_ck1(time, waves["v(ck1)"], vddd)
    output = np.interp(at, time, waves["v(vc)"])
    reference = np.interp(at, time, waves["v(vr1)"])
    return {"offset_mv": (output - reference) * 1e3}


def slope(waves, vddd):
    time = waves["time"]
    at = end_of_ck1(time, waves["v(ck1)"], vddd)
    low = np.interp(at, time, waves["v(vc8)"])
    high = np.interp(at, time, waves["v(vc24)"])
    unit = ramp_capacitance(time, waves["v(unit_top)"], waves["i(vunit)"])
    step = np.interp(at, time, waves["v(vr2s)"]) - np.interp(at, time, waves["v(vr1s)"])
    if step <= 0:
        raise MeasureError(f"VR2 - VR1 is {step:.3g} V; the slope needs a positive step")
    measured = (high - low) / (CX_HIGH - CX_LOW)
    theory = step / (CF_UNITS * unit)
    return {
        "error_pct": (measured / theory - 1) * 100,
        "slope_mv_per_pf": measured * 1e3 * 1e-12,
        "theory_mv_per_pf": theory * 1e3 * 1e-12,
        "unit_pf": unit * 1e12,
    }


BENCHES = {
    "offset": (offset, "cvc_offset.txt", ["time", "v(ck1)", "v(vc)", "v(vr1)"]),
    "slope": (slope, "cvc_slope.txt",
              ["time", "v(ck1)", "v(vc8)", "v(vc24)", "v(vr1s)", "v(vr2s)", "v(unit_top)", "i(vunit)"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    add_record_arguments(parser)
    args = parser.parse_args(argv)
    function, name, vectors = BENCHES[args.bench]
    inputs = record_inputs("measure.cvc", args, name)
    if inputs is None:
        return 2
    record, supplies = inputs
    return print_figures("measure.cvc", lambda: function(load(record, vectors), **supplies))


if __name__ == "__main__":
    sys.exit(main())
