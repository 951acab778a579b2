#!/usr/bin/env python3
"""Write the synthetic comparator testbench records used by tests/test_comparator.py."""

import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).parent
PERIOD = 500e-9
FIRST_EDGE = 437.5e-9
HIGH = 62.5e-9
EDGE = 2e-9
REFERENCE = 2.1
CYCLES = 78

# overdrive in mV at each evaluation ahead of the ramps, as in the testbench
STEPS_MV = [-10, 10, -10, 2, -2, 350, -2, -550, 2, 10, 10, 10]
CLEARS = [(0.0, 200e-9), (5.3e-6, 5.6e-6), (36.6e-6, CYCLES * PERIOD + 1e-6)]
RAMP_START = 6.3125e-6
RAMP_HALF = 15e-6
RAMP_MV = 3.0
POWER_DOWN = 37e-6
OTHER_DELAYS_NS = (1.5, 1.5)


def edges():
    return FIRST_EDGE + PERIOD * np.arange(CYCLES)


def input_points():
    points = [(0.0, STEPS_MV[0])]
    for index, overdrive in enumerate(STEPS_MV[1:], start=1):
        change = index * PERIOD + 125e-9
        points += [(change, points[-1][1]), (change + 10e-9, overdrive)]
    points += [(RAMP_START - 10e-9, points[-1][1]), (RAMP_START, -RAMP_MV),
               (RAMP_START + RAMP_HALF, RAMP_MV), (RAMP_START + 2 * RAMP_HALF, -RAMP_MV)]
    return points


def overdrive_at(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def clear_start(time):
    for start, stop in CLEARS:
        if start <= time <= stop:
            return start
    return None


def record(offset_mv=0.0, hysteresis_mv=0.0, delays_ns=None, ramp_delays_ns=OTHER_DELAYS_NS, vdda=3.3,
           vddd=1.2, inverted=False, clear_works=True, stuck=False, idd_ua=(40.0, 1.0), ipd_na=(2.0, 0.5)):
    """Breakpoints of every vector of a behavioural comparator run through the testbench schedule."""
    delays_ns = delays_ns or {10: (1.0, 1.0), 2: (1.0, 1.0)}
    points = input_points()
    trip = [(0.0, 0.0)]
    state = False
    for index, edge in enumerate(edges()):
        start = clear_start(edge)
        if start is not None:
            if state and clear_works:
                trip += [(start + 4e-9, vddd), (start + 5e-9, 0.0)]
                state = False
            continue
        overdrive = overdrive_at(edge - 5e-9, points)
        threshold = offset_mv + (-hysteresis_mv if state else hysteresis_mv) / 2
        decision = overdrive > threshold
        if inverted:
            decision = not decision
        if stuck or decision == state:
            continue
        rise, fall = ramp_delays_ns
        if index < len(STEPS_MV):
            rise, fall = delays_ns.get(round(abs(overdrive)), OTHER_DELAYS_NS)
        middle = edge + (rise if decision else fall) * 1e-9
        trip += [(middle - 0.1e-9, trip[-1][1]), (middle + 0.1e-9, vddd if decision else 0.0)]
        state = decision

    clock = []
    for edge in edges():
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdda),
                  (edge + HIGH - EDGE / 2, vdda), (edge + HIGH + EDGE / 2, 0.0)]
    clear = [(0.0, vdda)]
    for start, stop in CLEARS[1:]:
        clear += [(start, 0.0), (start + EDGE, vdda), (stop, vdda), (stop + EDGE, 0.0)]
    clear.insert(1, (CLEARS[0][1], vdda))
    clear.insert(2, (CLEARS[0][1] + EDGE, 0.0))

    end = CYCLES * PERIOD
    times = sorted({round(t, 15) for series in (points, trip, clock, clear) for t, _ in series} | {end})
    times = np.array([t for t in times if t <= end])

    def sampled(series):
        series_times, values = zip(*series)
        return np.interp(times, series_times, values)

    analog, logic = (np.where(times < POWER_DOWN, normal * 1e-6, down * 1e-9)
                     for normal, down in zip(idd_ua, ipd_na))
    return {
        "time": times,
        "v(clk)": sampled(clock),
        "v(inp)": REFERENCE + sampled(points) * 1e-3,
        "v(inn)": np.full(times.shape, REFERENCE),
        "v(trip)": sampled(trip),
        "v(clr)": sampled(clear),
        "v(vdda)": np.full(times.shape, vdda),
        "v(vddd)": np.full(times.shape, vddd),
        "i(vvdda)": -analog,
        "i(vvddd)": -logic,
    }


def write(name, waves):
    names = list(waves)
    rows = np.column_stack([waves[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def main():
    write("comparator_nominal.txt", record(
        offset_mv=1.3, hysteresis_mv=0.6, delays_ns={10: (3.0, 7.0), 2: (12.0, 5.0)}, ramp_delays_ns=(2.5, 4.0)))
    write("comparator_slow_rise.txt", record(
        offset_mv=-0.7, delays_ns={10: (7.0, 3.0), 2: (5.0, 12.0)}, ramp_delays_ns=(4.0, 2.5), vdda=3.0, vddd=1.08))
    write("comparator_far_offset.txt", record(offset_mv=-2.5))
    write("comparator_inverted.txt", record(inverted=True))
    write("comparator_stuck_clear.txt", record(clear_works=False))
    write("comparator_stuck_low.txt", record(stuck=True))
    (FOLDER / "comparator_garbled.txt").write_text(
        "time v(clk) v(inp)\n0 0 2.1\n1e-9 1.65 two\n")


if __name__ == "__main__":
    main()
