#!/usr/bin/env python3
"""Writes the synthetic records that tests/test_pd_midramp.py reads.

Every waveform is piecewise linear and sampled at its corners and every 100 ns, so linear
interpolation between samples is exact.
"""

import pathlib

import pwl
from pwl import Wave

HERE = pathlib.Path(__file__).resolve().parent
VDD = 3.3
VDDD = 1.2
SLOT = 62.5e-9
CYCLE = 8 * SLOT
EDGE = pwl.EDGE
FIRST_RAMP = 3.8e-6
SECOND_RAMP = 14.0e-6


def write(name, stop, waves):
    pwl.write(HERE / name, stop, waves, 100e-9)


def record(name, ramp_before=2, ramp_after=2, fout_falls=True, fout_asleep=0.0, second_release=True, ck2_early=0.0, ck1_gap=SLOT, ck2_gap=SLOT):
    release = 0.3e-6
    clock = Wave()
    rise = 0.2e-6
    while rise < 2.2e-6:
        clock.step(rise, VDDD).step(rise + SLOT / 2, 0.0)
        rise += SLOT

    fout, reset = Wave(), Wave(VDDD)
    edge = FIRST_RAMP + ramp_before * CYCLE
    reset.step(FIRST_RAMP + 3 * SLOT, 0.0).step(edge + 1e-9, VDDD).step(edge + 3 * SLOT + 2e-9, 0.0)
    fout.step(edge + 3e-9, VDDD)
    request = edge + CYCLE
    entry = request + 0.6e-6
    if fout_falls:
        fout.step(entry - 50e-9, fout_asleep)
    reset.step(entry - 50e-9, VDDD)
    again = request + 5e-6
    reset.step(SECOND_RAMP + 3 * SLOT, 0.0)
    after = SECOND_RAMP + ramp_after * CYCLE
    fout.step(after + 3e-9, VDDD if fout_falls else fout_asleep)
    stop = after + CYCLE

    pd = Wave().step(50e-9, VDDD, 10e-9).step(release, 0.0).step(request, VDDD)
    if second_release:
        pd.step(again, 0.0)
    gate = Wave(VDDD).step(release + 3e-9, 0.0, 10e-9).step(entry, VDDD, 10e-9)
    if second_release:
        gate.step(again + 3e-9, 0.0, 10e-9)

    ck1, ck2 = Wave(), Wave(VDD)
    starts = [FIRST_RAMP + n * CYCLE for n in range(4)]
    for number, start in enumerate(starts):
        gap_in = ck2_gap if number == 0 else SLOT
        gap_out = ck1_gap if number == 0 else SLOT
        early = ck2_early if number == 0 else 0.0
        ck2.step(start - gap_in, 0.0)
        ck1.step(start, VDD).step(start + 3 * SLOT, 0.0)
        ck2.step(start + 3 * SLOT + gap_out - early, VDD)

    write(name, stop, {
        "v(clk)": clock, "v(pd)": pd, "v(fout)": fout, "v(xdut.d_int_rst)": reset,
        "v(xdut.ck1)": ck1, "v(xdut.ck2)": ck2, "v(xdut.xpwr.hdr_g)": gate,
    })


def main():
    record("pd_midramp_nominal.txt")
    record("pd_midramp_overlap.txt", ck2_early=SLOT + 20e-9)
    record("pd_midramp_fout_high.txt", fout_falls=False)
    record("pd_midramp_fout_half_low.txt", fout_asleep=0.4)
    record("pd_midramp_partial_ramp.txt", ramp_after=1)
    record("pd_midramp_short_gap_ck1_first.txt", ck1_gap=40e-9)
    record("pd_midramp_short_gap_ck2_first.txt", ck2_gap=30e-9)
    record("pd_midramp_one_release.txt", second_release=False)
    (HERE / "pd_midramp_garbled.txt").write_text("time v(clk) v(pd) v(fout)\n0 0 1.2 0\n1e-9 0.6 x 0\n")


if __name__ == "__main__":
    main()
