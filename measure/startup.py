"""Start-up time of the bias from a VDDA ramp and from power-down release."""

import pathlib
import sys

import numpy as np

from measure.edges import crossings, first_crossing, window_mean
from measure.wave import MeasureError, load, print_figures, run_folder

WAVE_FILE = "bias_start.txt"
DESIGN_FILE = "bias_design.txt"
OUTPUTS = ["i(vreta)", "i(vretb)", "i(vretc)"]
SUPPLY = "i(vvdda)"
STARTUP_NODE = "v(xdut.start)"
VECTORS = ["v(vdda)", "v(pd)", STARTUP_NODE, SUPPLY] + OUTPUTS

DESIGN_VECTORS = ["i-sweep", "v(vdes)", "v(d1)", "v(d4)", "v(rr)"]
OUTPUT_UNITS = 4

BAND = 0.05
DESIGN_TOLERANCE = 0.25
SETTLED_S = 2e-6
ZERO_SHARE = 0.01

# Every window ends a little short of a PD edge, because the edge kicks the
# start-up gate through its overlap capacitance and the bias starts to wake
# before PD reaches its midpoint.
GUARD_S = 0.1e-6

# Below 0.2 V on its gate the start-up device carries under 0.1 nA even at the
# fast corner, against microamperes while it kicks.
STARTUP_OFF_V = 0.2


class Start:
    def __init__(self, name, event, stop):
        self.name = name
        self.event = event
        self.stop = stop
        self.settled_ua = []
        self.time = None
        self.failure = None


def settle_time(time, current, start, stop, settled):
    """Time after start from which current stays within BAND of settled; None if never."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    i = current[inside]
    if t.size < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    excess = np.abs(i - settled) - BAND * abs(settled)
    out = np.flatnonzero(excess > 0)
    if out.size == 0:
        return 0.0
    last = out[-1]
    if last == t.size - 1:
        return None
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def window_max(time, value, start, stop):
    inner = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    return float(max(inner.max(initial=-np.inf), ends.max()))


def judge(start, waves, design_ua):
    time = waves["time"]
    if start.stop - start.event < 2 * SETTLED_S:
        raise MeasureError(f"{start.name}: only {(start.stop - start.event) * 1e6:g} us to settle")
    begin = start.stop - SETTLED_S
    slowest = 0.0
    for name in OUTPUTS:
        current = waves[name]
        settled = window_mean(time, current, begin, start.stop)
        start.settled_ua.append(settled * 1e6)
        if abs(settled * 1e6 - design_ua) > DESIGN_TOLERANCE * design_ua:
            start.failure = f"{name} settles at {settled * 1e6:.3g} uA against {design_ua:g} uA by design"
            return
        taken = settle_time(time, current, start.event, start.stop, settled)
        if taken is None:
            start.failure = f"{name} is still outside {BAND:.0%} of {settled * 1e6:.3g} uA at {start.stop * 1e6:g} us"
            return
        slowest = max(slowest, taken)
    gate = window_max(time, waves[STARTUP_NODE], begin, start.stop)
    if gate > STARTUP_OFF_V:
        start.failure = f"start-up gate at {gate:.3g} V after settling, so the start-up branch still conducts"
        return
    start.time = slowest


def design_current(folder):
    """Output current in uA that the beta-multiplier equation gives on the bench's replicas.

    The replicas carry the swept core current I: VSG of one unit less VSG of four units
    falls below the resistor's drop at the design point.
    """
    sweep = load(pathlib.Path(folder) / DESIGN_FILE, DESIGN_VECTORS)
    current = sweep["i-sweep"]
    supply = sweep["v(vdes)"]
    excess = (supply - sweep["v(d1)"]) - (supply - sweep["v(d4)"]) - (supply - sweep["v(rr)"])
    roots = crossings(current, excess, 0.0, "fall")
    if roots.size != 1:
        raise MeasureError(f"the design equation has {roots.size} solutions over "
                           f"{current[0] * 1e6:g} to {current[-1] * 1e6:g} uA, not one")
    return OUTPUT_UNITS * float(roots[0]) * 1e6


def measure(folder):
    design_ua = design_current(folder)
    waves = load(pathlib.Path(folder) / WAVE_FILE, VECTORS)
    time = waves["time"]
    vdda = waves["v(vdda)"]
    pd = waves["v(pd)"]

    supply = float(np.median(vdda[time > time[-1] / 2]))
    if supply <= 0:
        raise MeasureError(f"VDDA settles at {supply:g} V")
    # ramp start extrapolated back from its 10% and 90% points
    low = first_crossing(time, vdda, 0.1 * supply, "rise")
    high = first_crossing(time, vdda, 0.9 * supply, "rise", after=low)
    ramp = low - (high - low) / 8
    asserted = first_crossing(time, pd, supply / 2, "rise", after=ramp)
    released = first_crossing(time, pd, supply / 2, "fall", after=asserted)

    # the release must start from zero current, or it is no start-up
    for name in OUTPUTS:
        left = window_max(time, np.abs(waves[name]), released - SETTLED_S, released - GUARD_S) * 1e6
        if left > ZERO_SHARE * design_ua:
            raise MeasureError(f"{name} still carries {left:.3g} uA in power-down")

    starts = [Start("vdda ramp", ramp, asserted - GUARD_S), Start("power-down release", released, float(time[-1]))]
    for start in starts:
        judge(start, waves, design_ua)

    failed = [start for start in starts if start.failure]
    for start in failed:
        print(f"never after the {start.name}: {start.failure}")
    if failed:
        start_us = float(time[-1] - time[0]) * 1e6
    else:
        start_us = max(start.time for start in starts) * 1e6

    release = starts[1]
    begin = release.stop - SETTLED_S
    supply_ua = -window_mean(time, waves[SUPPLY], begin, release.stop) * 1e6
    power_down_ua = -window_mean(time, waves[SUPPLY], released - SETTLED_S, released - GUARD_S) * 1e6
    return {
        "start_us": start_us,
        "ramp_us": starts[0].time * 1e6 if starts[0].time is not None else float("nan"),
        "release_us": release.time * 1e6 if release.time is not None else float("nan"),
        "iout_ua": float(np.mean(release.settled_ua)) if release.settled_ua else float("nan"),
        "idd_ua": supply_ua,
        "ipd_na": power_down_ua * 1e3,
        "design_ua": design_ua,
    }


def main():
    def compute():
        figures = measure(run_folder())
        printed = {"start_us": figures["start_us"]}
        for name in ("ramp_us", "release_us", "iout_ua", "design_ua", "idd_ua", "ipd_na"):
            if np.isfinite(figures[name]):
                printed[name] = figures[name]
        return printed

    return print_figures("startup", compute)


if __name__ == "__main__":
    sys.exit(main())
