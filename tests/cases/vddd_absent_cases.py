#!/usr/bin/env python3
"""Writes the synthetic records that tests/test_vddd_absent.py reads.

Every waveform is piecewise linear and sampled at its corners and every 50 ns, so linear
interpolation between samples is exact.
"""

import pathlib

import pwl
from pwl import Wave

HERE = pathlib.Path(__file__).resolve().parent
VDD = 3.3
STOP = 4e-6


def write(name, waves):
    pwl.write(HERE / name, STOP, waves, 50e-9)


def record(name, vdda_ua=0.09, vr1_ua=0.04, vr2_ua=-0.02, vcr_ua=0.0003, vddd=0.0, clock=0.0, vdda_level=VDD,
           drift_ua=0.0):
    """VDDA and the references ramp from 50 to 250 ns with a charging spike, then draw the given currents."""
    def supply(settled, drift=0.0):
        return (Wave().step(50e-9, -60e-6, 10e-9).step(0.3e-6, -settled * 1e-6, 0.2e-6)
                .step(STOP - 0.5e-6, -(settled + drift) * 1e-6, 1e-9))

    waves = {
        "v(vddd)": Wave(vddd),
        "v(vdda)": Wave().step(50e-9, vdda_level, 200e-9),
        "v(clk)": Wave(clock),
        "i(vdda)": supply(vdda_ua, drift_ua),
        "i(vr1s)": supply(vr1_ua),
        "i(vr2s)": supply(vr2_ua),
        "i(vcrs)": supply(vcr_ua),
    }
    write(name, waves)


def main():
    record("vddd_absent_settled.txt")
    record("vddd_absent_reference_short.txt", vr1_ua=-1760.0, vr2_ua=1760.0, vdda_ua=194.0)
    record("vddd_absent_vddd_up.txt", vddd=1.2)
    record("vddd_absent_clock_running.txt", clock=0.6)
    record("vddd_absent_vdda_low.txt", vdda_level=2.0)
    record("vddd_absent_still_settling.txt", drift_ua=0.5)
    (HERE / "vddd_absent_garbled.txt").write_text("time v(vddd) v(vdda) v(clk) i(vdda) i(vr1s) i(vr2s) i(vcrs)\n"
                                                  "0 0 0 0 0 0 0 0\n1e-9 0 0.1 x 0 0 0 0\n")


if __name__ == "__main__":
    main()
