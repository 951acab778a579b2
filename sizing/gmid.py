#!/usr/bin/env python3
"""Write gm/ID tables of the kit's sg13_hv MOS into build/sizing/, one CSV a corner."""

import argparse
import csv
import pathlib

import numpy as np

from kit import CORNERS, header, ngspice

WIDTH_UM = 10.0
LENGTHS_UM = {"nmos": [0.45, 0.6, 1.0, 2.0], "pmos": [0.4, 0.6, 1.0, 2.0]}
VDS = 1.0
STEP = 0.01


def sweep(corner, device, length, folder):
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm1.nsg13_hv_{device}"
    deck = f"""gm/ID sweep of sg13_hv_{device} l={length}u at {corner}
{header(corner)}
vg g 0 0
vd d 0 {sign * VDS}
xm1 d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length}u ng=2
.control
save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
dc vg 0 {sign * 3.3} {sign * STEP}
wrdata sweep.txt @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
.endc
.end
"""
    ngspice(deck, folder, "sweep")
    raw = np.loadtxt(folder / "sweep.txt")
    vgs = np.abs(raw[:, 0])
    ids, gm, gds, cgg, vth = (np.abs(raw[:, 2 * k + 1]) for k in range(5))
    keep = ids > 1e-9
    return [
        {
            "corner": corner, "device": device, "l_um": length, "vgs": round(v, 4),
            "id_ua_per_um": i * 1e6 / WIDTH_UM, "gm_id": g / i, "gm_gds": g / d,
            "ft_mhz": g / (2 * np.pi * c) / 1e6, "vth": t,
        }
        for v, i, g, d, c, t in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep], vth[keep])
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)

    for corner in args.corners:
        rows = []
        for device, lengths in LENGTHS_UM.items():
            for length in lengths:
                rows += sweep(corner, device, length, out / "runs" / f"{corner}_{device}_{length}")
        path = out / f"gmid_{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"wrote {path} ({len(rows)} points)")


if __name__ == "__main__":
    main()
