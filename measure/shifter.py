"""Delay, skew, edges and supply current of the level shifter into its switch-gate load."""

import pathlib
import sys

import numpy as np

from measure.edges import crossings, first_crossing, window_mean
from measure.wave import MeasureError, load, print_figures, run_folder

WAVE_FILE = "level_shifter.txt"
VECTORS = ["v(in)", "v(out)", "v(out_b)", "v(vdda)", "v(vddd)", "i(vvdda)", "i(vvddd)"]

OPPOSITE = {"rise": "fall", "fall": "rise"}


def levels(waves):
    vdda = float(np.median(waves["v(vdda)"]))
    vddd = float(np.median(waves["v(vddd)"]))
    if not 2.5 < vdda < 4.0 or not 0.9 < vddd < 1.5:
        raise MeasureError(f"supplies of {vdda:g} V and {vddd:g} V are outside the corners")
    return vdda, vddd


def response(time, value, level, direction, start, stop, name):
    """The one crossing of value between two input edges, which must go the given way."""
    found = {way: crossings(time, value, level, way) for way in ("rise", "fall")}
    found = {way: times[(times > start) & (times < stop)] for way, times in found.items()}
    if found[OPPOSITE[direction]].size:
        raise MeasureError(f"{name} goes the wrong way after the input edge at {start * 1e9:.4g} ns")
    if found[direction].size != 1:
        raise MeasureError(f"{name} crosses {level:g} V {found[direction].size} times"
                           f" between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(found[direction][0])


def transition(time, value, vdda, direction, start):
    """10% to 90% time of the edge that follows start."""
    low, high = 0.1 * vdda, 0.9 * vdda
    if direction == "rise":
        begin = first_crossing(time, value, low, "rise", after=start)
        end = first_crossing(time, value, high, "rise", after=begin)
    else:
        begin = first_crossing(time, value, high, "fall", after=start)
        end = first_crossing(time, value, low, "fall", after=begin)
    return end - begin


def measure(folder):
    waves = load(pathlib.Path(folder) / WAVE_FILE, VECTORS)
    time = waves["time"]
    vdda, vddd = levels(waves)

    rises = crossings(time, waves["v(in)"], vddd / 2, "rise")
    falls = crossings(time, waves["v(in)"], vddd / 2, "fall")
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("the input needs a rising and a falling edge")
    events = sorted([(float(t), "rise") for t in rises] + [(float(t), "fall") for t in falls])

    delays, skews, edges = [], [], []
    for number, (start, direction) in enumerate(events):
        stop = events[number + 1][0] if number + 1 < len(events) else float(time[-1])
        out = response(time, waves["v(out)"], vdda / 2, direction, start, stop, "OUT")
        out_b = response(time, waves["v(out_b)"], vdda / 2, OPPOSITE[direction], start, stop, "OUT_B")
        delays += [out - start, out_b - start]
        skews.append(abs(out - out_b))
        edges.append(transition(time, waves["v(out)"], vdda, direction, start))
        edges.append(transition(time, waves["v(out_b)"], vdda, OPPOSITE[direction], start))

    # supply current over whole input periods
    if rises.size < 2:
        raise MeasureError("the supply current needs two rising input edges")
    supply = -(waves["i(vvdda)"] + waves["i(vvddd)"])
    idd = window_mean(time, supply, rises[0], rises[-1])

    return {
        "delay_ns": max(delays) * 1e9,
        "skew_ns": max(skews) * 1e9,
        "edge_ns": max(edges) * 1e9,
        "idd_ua": idd * 1e6,
    }


def main():
    return print_figures("shifter", lambda: measure(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
