"""Step count, wake time and supply current of a whole-converter run.

Reads the converter bench's record (converter.txt in $SIGNOFF_DIR, or a path given on the
command line) and prints n_error, wake_us and idd_ma with the figures behind them. n_error is
the worse of the first two ramps after wake; a third ramp, where the run has one, is printed as n3.
rule_error is the worse of the same two counts against the design rule's integer, ceil(N_ratio - 0.5),
so that a lost or an extra step shows even where n_error stays within one.
"""

import math
import sys

import numpy as np

from measure.capacitor import ramp_capacitance
from measure.edges import clock_slot, crossings
from measure.wave import MeasureError, load, record_main

# capacitor-ratio theory, in units of the arrays (circuits/cvc_caps.spice, circuits/int_caps.spice)
CF_UNITS = 20
CR_UNITS = 3
C1_UNITS = 10
C2_UNITS = 16
SLOTS = 8
RESET_SLOTS = 3
JUDGED_RAMPS = 2

VECTORS = ["time", "v(clk)", "v(pd)", "v(fout)", "v(xdut.d_int_rst)", "i(vdda)", "i(vddd)",
           "v(unit_top)", "i(vunit)", "v(kcx)", "v(vr1s)", "v(vr2s)", "v(vcrs)"]


def n_ratio(cx, unit, vr1, vr2, vcr):
    c_f = CF_UNITS * unit
    c_r = CR_UNITS * unit
    if cx <= c_r:
        raise MeasureError(f"Cx = {cx:.3g} F lies at or below C_R = {c_r:.3g} F")
    return (vcr - vr1) * C2_UNITS * c_f / (C1_UNITS * (cx - c_r) * (vr2 - vr1))


def rule_count(ratio):
    """The step count that the design rule gives for a capacitor ratio."""
    return math.ceil(ratio - 0.5)


def worse(errors):
    """The error of largest magnitude, keeping its sign."""
    if not errors:
        raise MeasureError("no ramp to judge")
    return max(errors, key=abs)


def ramp_cycles(edge, resets, slot, after=-np.inf):
    """Length in conversion cycles of the ramp that ends at a FOUT edge, from the last integrator reset
    after `after` and before the edge, less the reset's own slots."""
    before = resets[(resets > after) & (resets < edge)]
    if before.size == 0:
        raise MeasureError(f"no integrator reset before the FOUT edge at {edge:.4g} s")
    start = before[-1] - RESET_SLOTS * slot
    return (edge - start) / (SLOTS * slot)


def measure(waves, vddd):
    time = waves["time"]
    half = vddd / 2

    slot = clock_slot(time, waves["v(clk)"], half)
    cycle = SLOTS * slot

    # the chip starts in power-down, so PD is high from the supply ramp until its one release
    release = crossings(time, waves["v(pd)"], half, "fall")
    if release.size != 1:
        raise MeasureError(f"expected one PD release, found {release.size}")
    release = float(release[0])

    edges = crossings(time, waves["v(fout)"], half, "both")
    if np.any(edges <= release):
        raise MeasureError(f"FOUT toggles at {edges[0]:.4g} s, before PD release")
    if edges.size < JUDGED_RAMPS:
        raise MeasureError(f"only {edges.size} FOUT edges after PD release; the two judged ramps need two")
    resets = crossings(time, waves["v(xdut.d_int_rst)"], half, "fall")

    counts = []
    for edge in edges[:3]:
        cycles = ramp_cycles(edge, resets, slot, after=release)
        if abs(cycles - round(cycles)) > 0.15:
            raise MeasureError(f"ramp ending at {edge:.4g} s lasts {cycles:.3f} cycles, not a whole number")
        counts.append(int(round(cycles)))

    pick = time > 0.5 * cycle
    level = lambda name: float(np.median(waves[name][pick]))
    unit = ramp_capacitance(time, waves["v(unit_top)"], waves["i(vunit)"])
    cx = level("v(kcx)") * 1e-12
    ratio = n_ratio(cx, unit, level("v(vr1s)"), level("v(vr2s)"), level("v(vcrs)"))

    supply = -(waves["i(vdda)"] + waves["i(vddd)"])
    window = (time >= edges[0]) & (time <= edges[1])
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few samples between the first and second trips")
    idd = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])

    figures = {
        "n_error": worse([count - ratio for count in counts[:JUDGED_RAMPS]]),
        "rule_error": worse([count - rule_count(ratio) for count in counts[:JUDGED_RAMPS]]),
        "wake_us": (edges[0] - release) * 1e6,
        "idd_ma": idd * 1e3,
    }
    figures |= {f"n{number}": count for number, count in enumerate(counts, start=1)}
    figures |= {"n_ratio": ratio, "unit_pf": unit * 1e12, "f_khz": 1e-3 / (2 * counts[1] * cycle)}
    return figures


def main(argv=None):
    return record_main("measure.converter", __doc__, "converter.txt", lambda record, vddd: measure(load(record, VECTORS), vddd), argv)


if __name__ == "__main__":
    sys.exit(main())
