"""Ramp level at which the comparator trips, against VCR, from the threshold bench.

The integrator holds its last step while the bench searches VCR by successive approximation, one
comparator decision a level. The trip VCR is taken halfway between the highest level that tripped
and the lowest that did not, and the figure is the ideal ramp level, from the capacitor ratio,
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

# TRIP is read this long after each decision, when the latch has settled and before VCR moves on
READ_AFTER_S = 55e-9
# seven decisions of the search and its two checks, so a record that lost its checks is refused
MIN_DECISIONS = 9
# the widest bracket between a level that tripped and one that did not, the old ramp's 2 mV step
MAX_BRACKET_V = 2e-3


def ideal_level(vr1, vc, transfers):
    return vr1 + (C1H_UNITS + transfers * C1_UNITS) / C2_UNITS * (vc - vr1)


def trip_reference(time, clock, reference, trip, vdda, vddd):
    """VCR halfway between the highest level that tripped and the lowest that did not."""
    decisions = crossings(time, clock, vdda / 2, "rise")
    if decisions.size < MIN_DECISIONS:
        raise MeasureError(f"only {decisions.size} comparator decisions in the record")
    reads = decisions + READ_AFTER_S
    if reads[-1] > time[-1]:
        raise MeasureError("the record ends before the last decision can be read")
    levels = np.interp(decisions, time, reference)
    tripped = np.interp(reads, time, trip) > vddd / 2
    if not tripped.any():
        raise MeasureError("the comparator trips at no level of the search, so the threshold lies above it")
    if tripped.all():
        raise MeasureError("the comparator trips at every level of the search, so the threshold lies below it")
    below = float(levels[tripped].max())
    above = float(levels[~tripped].min())
    if below >= above:
        raise MeasureError(f"the decisions are not monotonic in VCR: a trip at {below:.4f} V, none at {above:.4f} V")
    if above - below > MAX_BRACKET_V:
        raise MeasureError(f"the search ends with {(above - below) * 1e3:.3g} mV between its levels")
    return (below + above) / 2, above - below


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
