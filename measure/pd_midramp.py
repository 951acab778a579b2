"""Checks of a PD assertion in the middle of a ramp and its release: phase overlap, FOUT in power-down, the first ramp after wake.

Reads pd_midramp.txt and prints its figures, then one line a check; exits 1 if a check fails.
"""

import argparse
import sys

import numpy as np

from measure.converter import RESET_SLOTS, SLOTS, ramp_cycles
from measure.edges import clock_slot, crossings
from measure.wave import MeasureError, add_record_arguments, load, print_figures, record_inputs

# FOUT is judged once its fall into power-down is over, against a tenth of VDDD
ASLEEP_SETTLE = 100e-9
ASLEEP_LOW = 0.1
VECTORS = ["time", "v(clk)", "v(pd)", "v(fout)", "v(xdut.d_int_rst)", "v(xdut.ck1)", "v(xdut.ck2)",
           "v(xdut.xpwr.hdr_g)"]


def overlap(time, first, second, level):
    """Total time for which both waveforms lie above level, and the least gap between one falling and the other rising."""
    both = (first > level) & (second > level)
    width = np.diff(time)
    shared = float(np.sum(width[both[:-1] & both[1:]]))
    gaps = []
    for falling, rising in ((first, second), (second, first)):
        falls = crossings(time, falling, level, "fall")
        rises = crossings(time, rising, level, "rise")
        for fall in falls:
            later = rises[rises > fall]
            if later.size:
                gaps.append(later[0] - fall)
    if not gaps:
        raise MeasureError("ck1 and ck2 never hand over to each other")
    return shared, min(gaps)


def measure(waves, vdd, vddd):
    time = waves["time"]
    half = vddd / 2

    slot = clock_slot(time, waves["v(clk)"], half)

    releases = crossings(time, waves["v(pd)"], half, "fall")
    requests = crossings(time, waves["v(pd)"], half, "rise")
    if releases.size != 2:
        raise MeasureError(f"expected two PD releases, found {releases.size}")
    requests = requests[(requests > releases[0]) & (requests < releases[1])]
    if requests.size != 1:
        raise MeasureError(f"expected one PD request between the releases, found {requests.size}")
    first, second = float(releases[0]), float(releases[1])
    request = float(requests[0])

    resets = crossings(time, waves["v(xdut.d_int_rst)"], half, "fall")
    edges = crossings(time, waves["v(fout)"], half, "both")
    awake = edges[(edges > first) & (edges < request)]
    if awake.size == 0:
        raise MeasureError("no FOUT edge between the first release and the request")
    after = edges[edges > second]
    if after.size == 0:
        raise MeasureError("no FOUT edge after the second release")

    before_cycles = ramp_cycles(float(awake[0]), resets, slot)
    after_cycles = ramp_cycles(float(after[0]), resets, slot)
    running = resets[resets < request]
    if running.size == 0:
        raise MeasureError("no integrator reset before the request")
    phase = (request - (running[-1] - RESET_SLOTS * slot)) / (SLOTS * slot)

    gate = waves["v(xdut.xpwr.hdr_g)"]
    turn_off = crossings(time, gate, half, "rise")
    turn_off = turn_off[(turn_off > request) & (turn_off < second)]
    if turn_off.size == 0:
        raise MeasureError("the header never turned off after the request")
    asleep = (time >= turn_off[0] + ASLEEP_SETTLE) & (time <= second)
    fout_asleep = float(np.max(waves["v(fout)"][asleep]))

    shared, gap = overlap(time, waves["v(xdut.ck1)"], waves["v(xdut.ck2)"], vdd / 2)

    figures = {
        "overlap_ns": shared * 1e9,
        "gap_ns": gap * 1e9,
        "fout_at_request_v": float(np.interp(request, time, waves["v(fout)"])),
        "fout_asleep_v": fout_asleep,
        "request_cycles": phase,
        "ramp_before_cycles": before_cycles,
        "ramp_after_cycles": after_cycles,
    }
    checks = {
        "no overlap of ck1 and ck2": shared == 0.0,
        "FOUT low in power-down": fout_asleep < ASLEEP_LOW * vddd,
        "first ramp after wake a full one": round(after_cycles) == round(before_cycles)
        and abs(after_cycles - round(after_cycles)) < 0.15,
    }
    return figures, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_record_arguments(parser, ("vdd", "vddd"))
    inputs = record_inputs("measure.pd_midramp", parser.parse_args(argv), "pd_midramp.txt", ("vdd", "vddd"))
    if inputs is None:
        return 2
    record, supplies = inputs
    checks = {}

    def compute():
        figures, found = measure(load(record, VECTORS), **supplies)
        checks.update(found)
        return figures

    if print_figures("measure.pd_midramp", compute):
        return 1
    for name, passed in checks.items():
        print(f"{'pass' if passed else 'FAIL'}: {name}")
    return 0 if all(checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
