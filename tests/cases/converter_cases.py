#!/usr/bin/env python3
"""Writes the synthetic records that tests/test_converter.py and tests/test_cvc.py read.

Every waveform is piecewise linear. The record holds its corners and a sample every 10 ns in its first microsecond, so the files stay
small and linear interpolation between samples is exact.
"""

import pathlib

import pwl
from pwl import Wave

HERE = pathlib.Path(__file__).resolve().parent
VDDD = 1.2
SLOT = 62.5e-9
CYCLE = 8 * SLOT
EDGE = pwl.EDGE


def clock(stop):
    wave = Wave()
    rise = 0.0
    while rise + SLOT < stop:
        wave.step(rise, VDDD).step(rise + SLOT / 2, 0.0)
        rise += SLOT
    return wave


def write(name, stop, waves):
    pwl.write(HERE / name, stop, waves, 10e-9, until=1e-6, key_width=18)


def converter(name, counts, cx_pf=12.0, unit_pf=1.0, idd_ma=1.3, wake_ma=3.0, release=0.5e-6, wake_reset=4.2e-6,
              early_fout=None):
    """FOUT toggling after ramps of the given cycle counts, the first ramp starting in the wake reset cycle.

    PD rises with VDDD over the first 50 ns, as the chip starts in power-down, and falls once at release
    (never, where release is None).
    """
    fout, reset, vdda, vddd = Wave(), Wave(VDDD), Wave(-wake_ma * 1e-3), Wave(-0.05e-3)
    pd = Wave().step(0.0, VDDD, 50e-9)
    if release is not None:
        pd.step(release, 0.0)
    if early_fout is not None:
        fout.step(early_fout, VDDD).step(early_fout + 20e-9, 0.0)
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
    if len(edges) > 1:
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


def main():
    converter("converter_12p.txt", [4, 4, 4])
    converter("converter_worst_second.txt", [4, 3, 4])
    converter("converter_worst_first.txt", [3, 4, 4])
    converter("converter_corner_unit.txt", [4, 4, 4], unit_pf=1.1)
    converter("converter_24p.txt", [2, 2, 2], cx_pf=24.0, idd_ma=1.5)
    converter("converter_two_trips.txt", [4, 3])
    converter("converter_one_trip.txt", [4])
    converter("converter_no_release.txt", [4, 4, 4], release=None)
    converter("converter_early_fout.txt", [4, 4, 4], early_fout=0.3e-6)
    write_garbled("converter_garbled.txt")
    cvc_offset("cvc_offset_positive.txt", 2.5)
    cvc_offset("cvc_offset_negative.txt", -4.0)
    cvc_slope("cvc_slope_exact.txt", 25.0)
    cvc_slope("cvc_slope_low.txt", 24.0, unit_pf=1.0)
    cvc_slope("cvc_slope_corner_unit.txt", 25.0 / 1.1, unit_pf=1.1)
    cvc_slope("cvc_slope_swapped.txt", 25.0, swap=True)


def write_garbled(name):
    (HERE / name).write_text("time v(clk) v(pd)\n0 0 1.2\n1e-9 0.6 abc\n")


if __name__ == "__main__":
    main()
