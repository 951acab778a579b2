"""Supply current of the converter in power-down, VDDA plus VDDD, over the last microsecond of the record."""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure.edges import crossings, window_mean
from measure.wave import MeasureError, figure, load

WINDOW = 1e-6
SETTLE = 1.5e-6
VECTORS = ["time", "v(pd)", "i(vdda)", "i(vddd)"]


def measure(waves, vddd):
    time = waves["time"]
    stop = float(time[-1])
    start = stop - WINDOW
    requests = crossings(time, waves["v(pd)"], vddd / 2, "rise")
    requests = requests[requests < start]
    if requests.size == 0:
        raise MeasureError("PD never rose before the averaging window")
    if start - requests[-1] < SETTLE:
        raise MeasureError(f"PD rose only {(start - requests[-1]) * 1e6:.2f} us before the window; {SETTLE * 1e6:g} us are needed")
    inside = (time >= start) & (time <= stop)
    if np.any(waves["v(pd)"][inside] < vddd / 2):
        raise MeasureError("PD falls inside the averaging window")
    supply = -(waves["i(vdda)"] + waves["i(vddd)"])
    analog = -window_mean(time, waves["i(vdda)"], start, stop)
    logic = -window_mean(time, waves["i(vddd)"], start, stop)
    return {
        "ipd_ua": window_mean(time, supply, start, stop) * 1e6,
        "ipd_vdda_ua": analog * 1e6,
        "ipd_vddd_ua": logic * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?")
    parser.add_argument("--vddd", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        record = args.record or pathlib.Path(os.environ["SIGNOFF_DIR"]) / "powerdown.txt"
        vddd = args.vddd if args.vddd is not None else float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        print(f"measure.powerdown: {missing} is not set and no value was given", file=sys.stderr)
        return 2
    try:
        for key, value in measure(load(record, VECTORS), vddd).items():
            figure(key, value)
    except MeasureError as error:
        print(f"measure.powerdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
