"""Offset, decision delay, clear and supply current from the comparator testbench."""

import sys

import numpy as np

from measure.edges import crossings, first_crossing, window_mean
from measure.wave import MeasureError, load, print_figures, run_folder

WAVE_FILE = "comparator.txt"
VECTORS = ["v(clk)", "v(inp)", "v(inn)", "v(trip)", "v(clr)", "v(vdda)", "v(vddd)", "i(vvdda)", "i(vvddd)"]

# the logic samples TRIP 62.5 ns after CLK rises, less up to 10 ns of level shifter delay
CAPTURE_S = 52.5e-9
# the input is read just before CLK rises, ahead of the clock's kick through the preamplifier
QUIET_S = 5e-9
CLEAR_LEAD_S = 2e-9
CLEAR_SETTLE_S = 20e-9

RAMP_STEP_MV = 1.0
RAMP_LEAST = 10
# the 2 mV steps straddle the trip point by at least 0.5 mV only for an offset inside this
STRADDLE_MV = 1.5


class Evaluation:
    def __init__(self, edge, overdrive_mv, before, after):
        self.edge = edge
        self.overdrive_mv = overdrive_mv
        self.before = before
        self.after = after
        self.delay = None


def levels(waves):
    vdda = float(np.median(waves["v(vdda)"]))
    vddd = float(np.median(waves["v(vddd)"]))
    if not 2.5 < vdda < 4.0 or not 0.9 < vddd < 1.5:
        raise MeasureError(f"supplies of {vdda:g} V and {vddd:g} V are outside the corners")
    return vdda, vddd


def clear_windows(time, clr, vdda):
    """Intervals with CLR above VDDA/2, the last one closed at the end of the record."""
    rises = list(crossings(time, clr, vdda / 2, "rise"))
    falls = list(crossings(time, clr, vdda / 2, "fall"))
    if clr[0] > vdda / 2:
        rises.insert(0, time[0])
    windows = []
    for start in rises:
        later = [stop for stop in falls if stop > start]
        windows.append((start, later[0] if later else time[-1]))
    return windows


def evaluations(waves, vdda, vddd):
    time = waves["time"]
    trip = waves["v(trip)"]
    overdrive = (waves["v(inp)"] - waves["v(inn)"]) * 1e3
    windows = clear_windows(time, waves["v(clr)"], vdda)

    found = []
    for edge in crossings(time, waves["v(clk)"], vdda / 2, "rise"):
        capture = edge + CAPTURE_S
        if capture > time[-1]:
            break
        if any(start - CAPTURE_S <= edge <= stop for start, stop in windows):
            continue
        before = np.interp(edge, time, trip) > vddd / 2
        after = np.interp(capture, time, trip) > vddd / 2
        evaluation = Evaluation(edge, float(np.interp(edge - QUIET_S, time, overdrive)), bool(before), bool(after))
        if after != before:
            direction = "rise" if after else "fall"
            evaluation.delay = first_crossing(time, trip, vddd / 2, direction, after=edge) - edge
        found.append(evaluation)
    if len(found) < 2 * RAMP_LEAST:
        raise MeasureError(f"only {len(found)} evaluations outside CLR; the record is too short")
    return found


def worst_delay(found, target_mv, tolerance_mv):
    """Worse of the rising and falling decision delays at the given overdrive, in seconds."""
    rising, falling = [], []
    for evaluation in found:
        if evaluation.delay is None or abs(abs(evaluation.overdrive_mv) - target_mv) > tolerance_mv:
            continue
        if evaluation.after != (evaluation.overdrive_mv > 0):
            raise MeasureError(
                f"TRIP went {'high' if evaluation.after else 'low'} at {evaluation.overdrive_mv:+.2f} mV "
                f"(evaluation at {evaluation.edge * 1e6:.4f} us)")
        (rising if evaluation.after else falling).append(evaluation.delay)
    if not rising or not falling:
        missing = "rising" if not rising else "falling"
        raise MeasureError(f"no {missing} decision at {target_mv:g} mV overdrive")
    return max(max(rising), max(falling))


def ramps(found):
    """Longest runs of evaluations whose overdrive climbs and falls in small steps."""
    steps = np.diff([evaluation.overdrive_mv for evaluation in found])
    runs = {}
    for sense, inside in (("rising", (steps > 0) & (steps < RAMP_STEP_MV)),
                          ("falling", (steps < 0) & (steps > -RAMP_STEP_MV))):
        best, start = (0, 0), None
        for index, flag in enumerate(list(inside) + [False]):
            if flag and start is None:
                start = index
            elif not flag and start is not None:
                if index - start > best[1] - best[0]:
                    best = (start, index)
                start = None
        run = found[best[0]:best[1] + 1]
        if len(run) < RAMP_LEAST:
            raise MeasureError(f"no {sense} ramp of at least {RAMP_LEAST} evaluations in steps under {RAMP_STEP_MV:g} mV")
        runs[sense] = run
    return runs["rising"], runs["falling"]


def trip_point(run, sense):
    """The ramp's one decision change, and the overdrive midway between the evaluations either side of it."""
    decisions = [evaluation.after for evaluation in run]
    changes = [index for index in range(1, len(run)) if decisions[index] != decisions[index - 1]]
    span = f"{run[0].overdrive_mv:+.2f} to {run[-1].overdrive_mv:+.2f} mV"
    if not changes:
        raise MeasureError(f"TRIP never changed on the {sense} ramp from {span}")
    if len(changes) > 1:
        raise MeasureError(f"TRIP changed {len(changes)} times on the {sense} ramp from {span}")
    index = changes[0]
    if decisions[index] != (sense == "rising"):
        raise MeasureError(f"TRIP went {'high' if decisions[index] else 'low'} on the {sense} ramp")
    return run[index], (run[index - 1].overdrive_mv + run[index].overdrive_mv) / 2


def clear_level(waves, vdda, vddd):
    """Highest TRIP while CLR is held, checked on at least one clear that met TRIP high."""
    time, trip = waves["time"], waves["v(trip)"]
    highest, tested = -np.inf, False
    for start, stop in clear_windows(time, waves["v(clr)"], vdda):
        inside = (time >= start + CLEAR_SETTLE_S) & (time <= stop)
        if not np.any(inside):
            continue
        highest = max(highest, float(np.max(trip[inside])))
        if np.interp(start - CLEAR_LEAD_S, time, trip) > vddd / 2:
            tested = True
    if not tested:
        raise MeasureError("no CLR pulse arrived while TRIP was high")
    return highest


def supply_current(waves, start, stop):
    current = -(waves["i(vvdda)"] + waves["i(vvddd)"])
    return window_mean(waves["time"], current, start, stop)


def measure(waves):
    vdda, vddd = levels(waves)
    found = evaluations(waves, vdda, vddd)
    figures = {}

    rising, falling = ramps(found)
    upper_change, upper = trip_point(rising, "rising")
    lower_change, lower = trip_point(falling, "falling")
    # round off float noise far below the ramp step, so a symmetric circuit reads 0
    figures["offset_mv"] = round((upper + lower) / 2, 4) + 0.0
    figures["hysteresis_mv"] = round(upper - lower, 4) + 0.0

    # ramp decisions sit at the trip point, so their delays belong to no overdrive
    stepped = [evaluation for evaluation in found if evaluation not in rising + falling]
    figures["delay_ns"] = worst_delay(stepped, 10.0, 1.0) * 1e9
    if abs(figures["offset_mv"]) < STRADDLE_MV:
        figures["delay_2mv_ns"] = worst_delay(stepped, 2.0, 0.5) * 1e9
    else:
        print(f"comparator: delay_2mv_ns not taken, because the 2 mV steps do not straddle "
              f"a trip point {figures['offset_mv']:+.2f} mV from INN", file=sys.stderr)
    figures["delay_trip_ns"] = max(upper_change.delay, lower_change.delay) * 1e9

    figures["trip_clr_mv"] = clear_level(waves, vdda, vddd) * 1e3

    first = min(rising[0].edge, falling[0].edge)
    last = max(rising[-1].edge, falling[-1].edge)
    figures["idd_ua"] = supply_current(waves, first, last) * 1e6

    edges = crossings(waves["time"], waves["v(clk)"], vdda / 2, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two CLK edges")
    start, stop = edges[-2], edges[-1]
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.min(waves["v(clr)"][inside]) < vdda / 2:
        raise MeasureError("CLR is not held over the last whole cycle, so no power-down current can be taken")
    figures["ipd_na"] = supply_current(waves, start, stop) * 1e9
    return figures


def main():
    return print_figures("comparator", lambda: measure(load(run_folder() / WAVE_FILE, VECTORS)))


if __name__ == "__main__":
    sys.exit(main())
