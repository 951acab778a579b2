#!/usr/bin/env python3
"""On-resistance of sg13_hv transmission gates at the reference levels, per um of width."""

import argparse
import math
import pathlib

from kit import CORNERS, header, ngspice

LEVELS = (1.6, 2.1, 2.45)
WIDTH_UM = 10.0
OFF_OHM = 1e10


def resistance(corner, device, level, folder):
    vdd = CORNERS[corner]["vdd"]
    if device == "nmos":
        body, gate, model, length = "0", vdd, "sg13_hv_nmos", 0.45
    else:
        body, gate, model, length = "vdd", 0, "sg13_hv_pmos", 0.4
    deck = f"""switch on-resistance at {corner}
{header(corner)}
vdd vdd 0 {vdd}
vg g 0 {gate}
va a 0 {level}
vb b 0 {level - 0.01}
xm1 a g b {body} {model} w={WIDTH_UM}u l={length}u ng=2
.control
op
print 0.01/i(vb)
.endc
.end
"""
    log = ngspice(deck, folder, "ron")
    for line in log.splitlines():
        if "0.01/i(vb)" in line and "=" in line:
            value = float(line.split("=")[1])
            # under 1 pA for the 10 mV across it the device is off, and leakage may take either sign
            if abs(value) > OFF_OHM:
                return math.inf
            # a conducting switch passes current from a to b, so anything else is a broken deck
            if not value > 0:
                raise RuntimeError(f"resistance {value} ohm in {folder} is not positive")
            return value
    raise RuntimeError(f"no resistance in {folder}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    lines = ["corner,level_v,nmos_ohm_um,pmos_ohm_um,gate_ohm_um"]
    for corner in CORNERS:
        for level in LEVELS:
            rn = resistance(corner, "nmos", level, out / "runs" / f"ron_{corner}_n_{level}") * WIDTH_UM
            rp = resistance(corner, "pmos", level, out / "runs" / f"ron_{corner}_p_{level}") * WIDTH_UM
            gate = 1 / (1 / rn + 1 / rp)
            lines.append(f"{corner},{level},{rn:.0f},{rp:.0f},{gate:.0f}")
    path = out / "switch_ron.csv"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
