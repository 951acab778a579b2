"""Ramp level at which the comparator trips, against VCR, from the threshold bench.

The integrator holds its last step while VCR falls through the held level, one comparator
decision a step. The trip VCR is taken halfway between the last decision that stayed low and
the first that went high, and the figure is the ideal ramp level, from the capacitor ratio,
less that VCR: positive when the ramp trips late and needs more steps.
"""

import os
import sys

import numpy as np

from measure.edges import crossings
from measure.wave import MeasureError, load, print_figures, run_folder

WAVE_FILE = "threshold.txt"
VECTORS = ["time", "v(cmp)", "v(vcrs)", "v(vr1s)", "v(vcs)", "v(trip)"]

# int_caps units: C1H goes in with C1 on the first transfer only
C1_UNITS = 10
C1H_UNITS = 5
C2_UNITS = 16

# TRIP is read this long before the next decision, when the latch has long settled
READ_BEFORE_S = 5e-9
MIN_DECISIONS = 10


def ideal_level(vr1, vc, transfers):
    return vr1 + (C1H_UNITS + transfers * C1_UNITS) / C2_UNITS * (vc - vr1)


def trip_reference(time, clock, reference, trip, vdda, vddd):
    """VCR halfway between the last low and the first high decision of a falling VCR."""
    decisions = crossings(time, clock, vdda / 2, "rise")
    if decisions.size < MIN_DECISIONS:
        raise MeasureError(f"only {decisions.size} comparator decisions in the record")
    period = float(np.median(np.diff(decisions)))
    levels = np.interp(decisions, time, reference)
    if np.any(np.diff(levels) >= 0):
        raise MeasureError("VCR does not fall from one decision to the next")
    reads = decisions + period - READ_BEFORE_S
    if reads[-1] > time[-1]:
        raise MeasureError("the record ends before the last decision can be read")
    high = np.interp(reads, time, trip) > vddd / 2
    if high[0]:
        raise MeasureError("the comparator trips at the first decision, so the sweep starts too low")
    if not high[-1]:
        raise MeasureError("the comparator never trips over the sweep")
    first = int(np.argmax(high))
    if not np.all(high[first:]):
        raise MeasureError("the decisions are not monotonic over the sweep")
    return float((levels[first - 1] + levels[first]) / 2), float(levels[first - 1] - levels[first])


def measure(waves, transfers, vdda, vddd):
    time = waves["time"]
    settled = time > time[-1] / 2
    vr1 = float(np.median(waves["v(vr1s)"][settled]))
    vc = float(np.median(waves["v(vcs)"][settled]))
    if vc <= vr1:
        raise MeasureError("VC is not above VR1")
    tripped, resolution = trip_reference(time, waves["v(cmp)"], waves["v(vcrs)"], waves["v(trip)"], vdda, vddd)
    ideal = ideal_level(vr1, vc, transfers)
    return {
        "error_mv": (ideal - tripped) * 1e3,
        "trip_vcr_v": tripped,
        "ideal_v": ideal,
        "resolution_mv": resolution * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        if len(argv) != 1 or not argv[0].isdigit() or int(argv[0]) < 1:
            raise MeasureError("usage: python3 -m measure.threshold TRANSFERS")
        folder = run_folder()
        try:
            vdda = float(os.environ["SIGNOFF_VDD"])
            vddd = float(os.environ["SIGNOFF_VDDD"])
        except KeyError as missing:
            raise MeasureError(f"{missing} is not set") from None
        return measure(load(folder / WAVE_FILE, VECTORS), int(argv[0]), vdda, vddd)

    return print_figures("threshold", compute)


if __name__ == "__main__":
    sys.exit(main())
