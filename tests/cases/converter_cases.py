#!/usr/bin/env python3
"""Writes the synthetic records that tests/test_converter.py, tests/test_cvc.py and tests/test_powerdown.py read.

Every waveform is piecewise linear. The record holds its corners and a sample every 10 ns in its first microsecond, so the files stay
small and linear interpolation between samples is exact.
"""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
VDDD = 1.2
SLOT = 62.5e-9
CYCLE = 8 * SLOT
EDGE = 2e-9


class Wave:
    """A piecewise-linear waveform given by its corners."""

    def __init__(self, start=0.0):
        self.times = [0.0]
        self.values = [start]

    def step(self, at, value, width=EDGE):
        self.times += [at, at + width]
        self.values += [self.values[-1], value]
        return self

    def at(self, grid):
        return np.interp(grid, self.times, self.values)


def clock(stop):
    wave = Wave()
    rise = 0.0
    while rise + SLOT < stop:
        wave.step(rise, VDDD).step(rise + SLOT / 2, 0.0)
        rise += SLOT
    return wave


def write(name, stop, waves):
    corners = (t for wave in waves.values() for t in wave.times if t <= stop)
    grid = sorted({0.0, stop, *corners, *np.arange(0.0, min(stop, 1e-6), 10e-9)})
    grid = np.array(grid)
    columns = {"time": grid, **{key: wave.at(grid) for key, wave in waves.items()}}
    header = " ".join(f"{key:<18s}" for key in columns)
    rows = [" ".join(f"{value: .9e}" for value in row) for row in zip(*columns.values())]
    (HERE / name).write_text("\n".join([header, *rows]) + "\n")


def converter(name, counts, cx_pf=12.0, unit_pf=1.0, idd_ma=1.3, wake_ma=3.0, release=0.3e-6, wake_reset=4.0e-6):
    """FOUT toggling after ramps of the given cycle counts, the first ramp starting in the wake reset cycle."""
    fout, reset, vdda, vddd = Wave(), Wave(VDDD), Wave(-wake_ma * 1e-3), Wave(-0.05e-3)
    pd = Wave(VDDD).step(release, 0.0)
    reset.step(wake_reset + 2e-9, 0.0)
    start = wake_reset - 3 * SLOT
    level = 0.0
    edges = []
    for count in counts:
        edge = start + count * CYCLE
        level = VDDD - level
        fout.step(edge + 3e-9, level)
        reset.step(edge + 1e-9, VDDD).step(edge + 3 * SLOT + 2e-9, 0.0)
        edges.append(edge + 3e-9)
        start = edge
    vdda.step(edges[0], -(idd_ma - 0.05) * 1e-3, 0.5e-9)
    vdda.step(edges[1], -4e-3, 0.5e-9)
    unit = Wave().step(200e-9, 1.0, 100e-9)
    charge = Wave().step(199.95e-9, -unit_pf * 1e-12 / 100e-9, 0.1e-9).step(299.95e-9, 0.0, 0.1e-9)
    stop = edges[-1] + CYCLE
    waves = {
        "v(clk)": clock(stop), "v(pd)": pd, "v(fout)": fout, "v(xdut.d_int_rst)": reset,
        "i(vdda)": vdda, "i(vddd)": vddd, "v(unit_top)": unit, "i(vunit)": charge,
        "v(kcx)": Wave(cx_pf), "v(vr1s)": Wave(1.6), "v(vr2s)": Wave(2.1), "v(vcrs)": Wave(2.1),
    }
    write(name, stop, waves)


def cvc_offset(name, offset_mv, cycles=4):
    ck1, vc = Wave(), Wave(1.6)
    for cycle in range(cycles):
        begin = 200e-9 + cycle * CYCLE
        ck1.step(begin, VDDD).step(begin + 3 * SLOT, 0.0)
        vc.step(begin + 20e-9, 1.6 + (cycle + 1) * 1e-3, 20e-9).step(begin + 3 * SLOT + 20e-9, 1.9, 5e-9)
    vc.step(200e-9 + (cycles - 1) * CYCLE + 60e-9, 1.6 + offset_mv * 1e-3, 20e-9)
    write(name, 200e-9 + cycles * CYCLE, {"v(ck1)": ck1, "v(vc)": vc, "v(vr1)": Wave(1.6)})


def cvc_slope(name, slope_mv_per_pf, unit_pf=1.0, step=0.5, cycles=4, swap=False):
    ck1 = Wave()
    low, high = Wave(1.6), Wave(1.6)
    for cycle in range(cycles):
        begin = 200e-9 + cycle * CYCLE
        ck1.step(begin, VDDD).step(begin + 3 * SLOT, 0.0)
    last = 200e-9 + (cycles - 1) * CYCLE + 40e-9
    low.step(last, 1.6 + 0.05 + 8 * slope_mv_per_pf * 1e-3, 20e-9)
    high.step(last, 1.6 + 0.05 + 24 * slope_mv_per_pf * 1e-3, 20e-9)
    if swap:
        low, high = high, low
    unit = Wave().step(10e-9, 1.0, 100e-9)
    charge = Wave().step(9.95e-9, -unit_pf * 1e-12 / 100e-9, 0.1e-9).step(109.95e-9, 0.0, 0.1e-9)
    write(name, 200e-9 + cycles * CYCLE, {
        "v(ck1)": ck1, "v(vc8)": low, "v(vc24)": high, "v(vr1s)": Wave(1.6), "v(vr2s)": Wave(1.6 + step),
        "v(unit_top)": unit, "i(vunit)": charge,
    })


def powerdown(name, asleep_ua, analog_share=0.25, request=1.0e-6, stop=4.5e-6, awake_ma=1.4):
    pd = Wave().step(0.3e-6, 0.0).step(request, VDDD)
    vdda = Wave(-awake_ma * 1e-3).step(request + 0.3e-6, -analog_share * asleep_ua * 1e-6, 0.5e-6)
    vddd = Wave(-0.05e-3).step(request + 0.3e-6, -(1 - analog_share) * asleep_ua * 1e-6, 0.5e-6)
    write(name, stop, {"v(pd)": pd, "i(vdda)": vdda, "i(vddd)": vddd})


def main():
    converter("converter_12p.txt", [4, 4, 4])
    converter("converter_worst_second.txt", [4, 3, 4])
    converter("converter_worst_first.txt", [3, 4, 4])
    converter("converter_corner_unit.txt", [4, 4, 4], unit_pf=1.1)
    converter("converter_24p.txt", [2, 2, 2], cx_pf=24.0, idd_ma=1.5)
    converter("converter_two_trips.txt", [4, 4])
    write_garbled("converter_garbled.txt")
    cvc_offset("cvc_offset_positive.txt", 2.5)
    cvc_offset("cvc_offset_negative.txt", -4.0)
    cvc_slope("cvc_slope_exact.txt", 25.0)
    cvc_slope("cvc_slope_low.txt", 24.0, unit_pf=1.0)
    cvc_slope("cvc_slope_corner_unit.txt", 25.0 / 1.1, unit_pf=1.1)
    cvc_slope("cvc_slope_swapped.txt", 25.0, swap=True)
    powerdown("powerdown_leak.txt", 0.6)
    powerdown("powerdown_early_window.txt", 0.6, request=3.0e-6)


def write_garbled(name):
    (HERE / name).write_text("time v(clk) v(pd)\n0 0 1.2\n1e-9 0.6 abc\n")


if __name__ == "__main__":
    main()
