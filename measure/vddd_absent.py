"""Currents drawn from VDDA and the references while VDDD is held at 0 V, once they have settled."""

import sys

import numpy as np

from measure.edges import window_mean
from measure.wave import MeasureError, load, record_main

WINDOW = 1e-6
STEADY = 0.1
STEADY_FLOOR = 10e-9
VDDD_ABSENT = 0.01
VDDA_UP = 0.95
VECTORS = ["time", "v(vddd)", "v(vdda)", "v(clk)", "i(vdda)", "i(vr1s)", "i(vr2s)", "i(vcrs)"]
SUPPLIES = {"vdda_ua": "i(vdda)", "vr1_ua": "i(vr1s)", "vr2_ua": "i(vr2s)", "vcr_ua": "i(vcrs)"}


def settled_mean(time, current, start, stop, name):
    """Mean over the window; fails when its two halves differ by more than STEADY of it or STEADY_FLOOR."""
    mean = window_mean(time, current, start, stop)
    middle = (start + stop) / 2
    early = window_mean(time, current, start, middle)
    late = window_mean(time, current, middle, stop)
    if abs(late - early) > max(STEADY * abs(mean), STEADY_FLOOR):
        raise MeasureError(f"{name} is still settling: {early * 1e6:.4g} uA then {late * 1e6:.4g} uA")
    return mean


def measure(waves, vdd):
    time = waves["time"]
    stop = float(time[-1])
    start = stop - WINDOW
    if start <= time[0]:
        raise MeasureError(f"the record ends at {stop * 1e6:.3g} us, shorter than the {WINDOW * 1e6:g} us window")

    # the record must be of the case it is named after
    logic = max(float(np.max(np.abs(waves["v(vddd)"]))), float(np.max(np.abs(waves["v(clk)"]))))
    if logic > VDDD_ABSENT:
        raise MeasureError(f"VDDD or CLK reaches {logic:.3g} V; both must stay at 0 V")
    inside = (time >= start) & (time <= stop)
    if float(np.min(waves["v(vdda)"][inside])) < VDDA_UP * vdd:
        raise MeasureError(f"VDDA is below {VDDA_UP:g} of {vdd:g} V in the window")

    return {name: abs(settled_mean(time, waves[vector], start, stop, vector)) * 1e6
            for name, vector in SUPPLIES.items()}


def main(argv=None):
    return record_main("measure.vddd_absent", __doc__, "vddd_absent.txt",
                       lambda record, vdd: measure(load(record, VECTORS), vdd), argv, supplies=("vdd",))


if __name__ == "__main__":
    sys.exit(main())
