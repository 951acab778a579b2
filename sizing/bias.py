#!/usr/bin/env python3
"""Sizing of the beta-multiplier bias from the gm/ID tables and the kit's rppd.

The PMOS pair carries the resistor, so the degenerated device has its well on
its own source and the tables (taken at zero source-bulk voltage) hold for it.
The NMOS mirror is cascoded, so both branches carry the same current and the
design equation is VSG(I/W3) - VSG(I/(K W3)) = I R.
"""

import argparse
import csv
import pathlib
import re

import numpy as np

from kit import CORNERS, header, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent

PMOS_L_UM = 2.0
UNIT_W_UM = 7.5
RATIO = 4
OUTPUT_UNITS = 4
RESISTOR = "w=1u l=49u b=3"
NMOS_L_UM = 2.0
NMOS_W_UM = 1.5
NMOS_CASCODE = (3.0, 1.0)
CASCODE_GATE_W_UM = 1.0
CASCODE_L_UM = 1.0
CASCODE_W_UM = 15.0
TARGET_UA = 10.0


def read_table(folder, corner):
    path = folder / f"gmid_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no gm/ID table, run gmid.py first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def curve(rows, device, length):
    picked = [row for row in rows if row["device"] == device and float(row["l_um"]) == length]
    if not picked:
        raise SystemExit(f"no {device} at l={length} um in the gm/ID table")
    vgs = np.array([float(row["vgs"]) for row in picked])
    density = np.array([float(row["id_ua_per_um"]) for row in picked])
    gm_id = np.array([float(row["gm_id"]) for row in picked])
    return vgs, density, gm_id


def vgs_at(table, density):
    vgs, per_um, _ = table
    return float(np.interp(np.log(density), np.log(per_um), vgs))


def gm_id_at(table, density):
    _, per_um, gm_id = table
    return float(np.interp(np.log(density), np.log(per_um), gm_id))


def resistance(corner, folder):
    """Resistance of the bias resistor at the corner, from one operating point."""
    deck = f"""rppd of the bias at {corner}
{header(corner)}
vtest top 0 1
xr top 0 0 rppd {RESISTOR}
.control
op
print -1/i(vtest)
.endc
.end
"""
    log = ngspice(deck, folder, "rppd")
    found = re.search(r"-1/i\(vtest\)\s*=\s*(\S+)", log)
    if not found:
        raise SystemExit(f"no resistance in {folder / 'rppd.log'}")
    return float(found.group(1))


def core_current(pmos, ohms):
    """Solve the beta-multiplier equation for the branch current in uA."""
    low, high = 1e-3, 100.0
    for _ in range(80):
        current = (low + high) / 2
        excess = vgs_at(pmos, current / UNIT_W_UM) - vgs_at(pmos, current / (RATIO * UNIT_W_UM)) - current * 1e-6 * ohms
        if excess > 0:
            low = current
        else:
            high = current
    return current


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default=str(ROOT / "build" / "sizing"))
    args = parser.parse_args()
    tables = pathlib.Path(args.tables)

    print("corner  r_kohm  core_ua  out_ua  vs_target  gmid_m3  gmid_m4  vsg_m3  gmid_n  gmid_nc  gmid_c  vsd_out")
    for corner in CORNERS:
        rows = read_table(tables, corner)
        pmos = curve(rows, "pmos", PMOS_L_UM)
        nmos = curve(rows, "nmos", NMOS_L_UM)
        nmos_cascode = curve(rows, "nmos", NMOS_CASCODE[1])
        cascode = curve(rows, "pmos", CASCODE_L_UM)
        ohms = resistance(corner, tables / "runs" / f"bias_rppd_{corner}")
        core = core_current(pmos, ohms)
        out = OUTPUT_UNITS * core

        # headroom of the output mirror under its cascode
        gate = vgs_at(pmos, core / CASCODE_GATE_W_UM)
        vsd_out = gate - vgs_at(cascode, out / CASCODE_W_UM)

        print(f"{corner:6s} {ohms / 1e3:7.2f} {core:8.3f} {out:7.2f} {100 * (out / TARGET_UA - 1):+9.1f}%"
              f" {gm_id_at(pmos, core / UNIT_W_UM):8.1f} {gm_id_at(pmos, core / (RATIO * UNIT_W_UM)):8.1f}"
              f" {vgs_at(pmos, core / UNIT_W_UM):7.3f} {gm_id_at(nmos, core / NMOS_W_UM):7.1f}"
              f" {gm_id_at(nmos_cascode, core / NMOS_CASCODE[0]):8.1f} {gm_id_at(cascode, out / CASCODE_W_UM):7.1f}"
              f" {vsd_out:8.3f}")


if __name__ == "__main__":
    main()
