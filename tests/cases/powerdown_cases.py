#!/usr/bin/env python3
"""Writes the synthetic power-down records that tests/test_powerdown.py reads.

Every waveform is piecewise linear and sampled at its corners and every 50 ns, so linear
interpolation between samples is exact.
"""

import pathlib

import pwl
from pwl import Wave

HERE = pathlib.Path(__file__).resolve().parent
VDDD = 1.2
EDGE = pwl.EDGE


def write(name, stop, waves):
    pwl.write(HERE / name, stop, waves, 50e-9)


def powerdown(name, analog_ua=0.3, logic_ua=0.45, request=0.7e-6, entry=1.05e-6, stop=3.8e-6,
              returns=None, drift_ua=0.0, with_gate=True, rail_fall=0.5e-6):
    """Awake at 1.4 mA and 50 uA, then PD rises, the header turns off at entry and the supplies settle in 0.2 us."""
    pd = Wave().step(0.3e-6, 0.0).step(request, VDDD)
    gate = Wave(VDDD).step(0.3e-6, 0.0, 10e-9)
    vdds = Wave(0.4).step(0.3e-6, VDDD, 10e-9)
    if entry is not None:
        gate.step(entry, VDDD, 10e-9)
        vdds.step(entry + 10e-9, 0.05, rail_fall)
    if returns is not None:
        gate.step(returns, 0.0, 10e-9)
    settle = (entry if entry is not None else request) + 0.2e-6
    vdda = Wave(-1.4e-3).step(settle, -analog_ua * 1e-6, 10e-9)
    vddd = Wave(-50e-6).step(settle, -(logic_ua + drift_ua) * 1e-6, 10e-9).step(stop - 1e-6, -logic_ua * 1e-6, 1e-6 - 1e-9)
    waves = {"v(pd)": pd, "v(xdut.xpwr.hdr_g)": gate, "v(xdut.vdds)": vdds, "i(vdda)": vdda, "i(vddd)": vddd}
    if not with_gate:
        del waves["v(xdut.xpwr.hdr_g)"]
    write(name, stop, waves)


def main():
    powerdown("powerdown_settled.txt")
    powerdown("powerdown_logic_heavy.txt", analog_ua=0.12, logic_ua=0.64)
    powerdown("powerdown_early_entry.txt", entry=3.0e-6)
    powerdown("powerdown_still_settling.txt", drift_ua=1.5)
    powerdown("powerdown_rail_falling.txt", rail_fall=4e-6)
    powerdown("powerdown_header_stays_on.txt", entry=None)
    powerdown("powerdown_header_returns.txt", returns=3.5e-6)
    powerdown("powerdown_no_gate.txt", with_gate=False)
    (HERE / "powerdown_garbled.txt").write_text("time v(pd) v(xdut.xpwr.hdr_g) v(xdut.vdds) i(vdda) i(vddd)\n"
                                                "0 0 1.2 0.4 -1e-3 -5e-5\n1e-9 1.2 abc 0.4 -1e-3\n")


if __name__ == "__main__":
    main()
