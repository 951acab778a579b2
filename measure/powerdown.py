"""Supply current of the converter in power-down, VDDA plus VDDD, once the header is off and the supplies have settled."""

import sys

import numpy as np

from measure.edges import crossings, window_mean
from measure.wave import MeasureError, load, record_main

WINDOW = 1e-6
SETTLE = 1.5e-6
STEADY = 0.1
STEADY_FLOOR = 10e-9
RAIL_DRIFT = 0.01
VECTORS = ["time", "v(pd)", "v(xdut.xpwr.hdr_g)", "v(xdut.vdds)", "i(vdda)", "i(vddd)"]


def measure(waves, vddd):
    time = waves["time"]
    half = vddd / 2
    stop = float(time[-1])
    start = stop - WINDOW

    requests = crossings(time, waves["v(pd)"], half, "rise")
    if requests.size == 0:
        raise MeasureError("PD never rose")
    request = float(requests[-1])
    if np.any(crossings(time, waves["v(pd)"], half, "fall") > request):
        raise MeasureError("PD falls after its last rise")

    gate = waves["v(xdut.xpwr.hdr_g)"]
    turn_off = crossings(time, gate, half, "rise")
    turn_off = turn_off[turn_off > request]
    if turn_off.size == 0:
        raise MeasureError("the header never turned off after PD rose")
    entry = float(turn_off[0])
    if np.any(crossings(time, gate, half, "fall") > entry):
        raise MeasureError("the header turned on again in power-down")
    if start - entry < SETTLE:
        raise MeasureError(f"the header turned off only {(start - entry) * 1e6:.2f} us before the window; "
                           f"{SETTLE * 1e6:g} us are needed")

    rail = waves["v(xdut.vdds)"]
    drift = float(np.interp(stop, time, rail) - np.interp(start, time, rail))
    if abs(drift) > RAIL_DRIFT * vddd:
        raise MeasureError(f"VDDS is still moving: {drift * 1e3:.3g} mV across the window")

    supply = -(waves["i(vdda)"] + waves["i(vddd)"])
    total = window_mean(time, supply, start, stop)
    middle = (start + stop) / 2
    early = window_mean(time, supply, start, middle)
    late = window_mean(time, supply, middle, stop)
    if abs(late - early) > max(STEADY * abs(total), STEADY_FLOOR):
        raise MeasureError(f"the current is still settling: {early * 1e6:.4g} uA then {late * 1e6:.4g} uA")

    return {
        "ipd_ua": total * 1e6,
        "ipd_vdda_ua": -window_mean(time, waves["i(vdda)"], start, stop) * 1e6,
        "ipd_vddd_ua": -window_mean(time, waves["i(vddd)"], start, stop) * 1e6,
        "entry_us": (entry - request) * 1e6,
        "vdds_v": float(np.interp(stop, time, waves["v(xdut.vdds)"])),
    }


def main(argv=None):
    return record_main("measure.powerdown", __doc__, "powerdown.txt", lambda record, vddd: measure(load(record, VECTORS), vddd), argv)


if __name__ == "__main__":
    sys.exit(main())
