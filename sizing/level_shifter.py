#!/usr/bin/env python3
"""Pull-down strength, first-stage trip point and driver edges of the level shifter."""

import argparse
import csv
import pathlib

import numpy as np

from kit import CORNERS, header, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# pull-down and cross-coupled pmos of the kit's sg13g2_LevelUp cell (sg13g2_io), um
KIT_PULL_DOWN = (1.9, 0.45)
KIT_LOAD = (0.3, 0.45)

PULL_DOWN = (7.6, 0.45)
LOAD = (0.3, 0.45)
FIRST_STAGE = {"nmos": (1.0, 0.45), "pmos": (0.3, 0.4)}
DRIVER_NMOS_WIDTHS = [1.0, 2.0, 4.0, 8.0]
DRIVER_RATIO = 2.5
LOAD_PF = 0.5


def read_table(folder, corner):
    path = folder / f"gmid_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no gm/ID table, run gmid.py first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def density(rows, device, length, vgs):
    """Drain current in uA per um at |Vds| = 1 V, interpolated in 1/L between the table's lengths."""
    lengths = sorted({float(row["l_um"]) for row in rows if row["device"] == device})
    below = max([l for l in lengths if l <= length], default=lengths[0])
    above = min([l for l in lengths if l >= length], default=lengths[-1])
    values = []
    for table_length in (below, above):
        picked = [row for row in rows if row["device"] == device and float(row["l_um"]) == table_length]
        volts = np.array([float(row["vgs"]) for row in picked])
        current = np.array([float(row["id_ua_per_um"]) for row in picked])
        values.append(float(np.interp(vgs, volts, current, left=0.0)))
    if above == below:
        return values[0]
    share = (1 / length - 1 / below) / (1 / above - 1 / below)
    return values[0] + share * (values[1] - values[0])


def trip_point(rows, vdda):
    nmos_w, nmos_l = FIRST_STAGE["nmos"]
    pmos_w, pmos_l = FIRST_STAGE["pmos"]
    low, high = 0.0, vdda
    for _ in range(60):
        middle = (low + high) / 2
        pull_down = nmos_w * density(rows, "nmos", nmos_l, middle)
        pull_up = pmos_w * density(rows, "pmos", pmos_l, vdda - middle)
        if pull_down > pull_up:
            high = middle
        else:
            low = middle
    return middle


def driver_edges(corner, width, folder):
    """10% to 90% rise and fall of one driver inverter into the switch-gate load, in ns."""
    vdd = CORNERS[corner]["vdd"]
    deck = f"""driver edge at {corner}
{header(corner)}
vsupply vdda 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 0.5n 0.5n 20n 40n)
xn out in 0 0 sg13_hv_nmos w={width}u l=0.45u ng=2
xp out in vdda vdda sg13_hv_pmos w={width * DRIVER_RATIO}u l=0.4u ng=2
cload out 0 {LOAD_PF}p
.control
tran 10p 42n
meas tran fall trig v(out) val={0.9 * vdd} fall=1 targ v(out) val={0.1 * vdd} fall=1
meas tran rise trig v(out) val={0.1 * vdd} rise=1 targ v(out) val={0.9 * vdd} rise=1
.endc
.end
"""
    log = ngspice(deck, folder, "driver")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("rise", "fall") and words[1] == "=":
            found[words[0]] = float(words[2]) * 1e9
    if set(found) != {"rise", "fall"}:
        raise SystemExit(f"no edge measured in {folder / 'driver.log'}")
    return found["rise"], found["fall"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "sizing"))
    args = parser.parse_args()
    tables = pathlib.Path(args.tables)

    kit_ratio = (KIT_PULL_DOWN[0] / KIT_PULL_DOWN[1]) / (KIT_LOAD[0] / KIT_LOAD[1])
    ratio = (PULL_DOWN[0] / PULL_DOWN[1]) / (LOAD[0] / LOAD[1])
    print(f"pull-down to pmos w/l: kit level-up {kit_ratio:.2f}, this cell {ratio:.2f} ({ratio / kit_ratio:.1f}x)")

    print("corner  pull_down_ua  pmos_ua  current_ratio  kit_ratio  trip_v")
    for corner, setting in CORNERS.items():
        rows = read_table(tables, corner)
        pull_down = PULL_DOWN[0] * density(rows, "nmos", PULL_DOWN[1], setting["vddd"])
        load = LOAD[0] * density(rows, "pmos", LOAD[1], setting["vdd"])
        kit = KIT_PULL_DOWN[0] * density(rows, "nmos", KIT_PULL_DOWN[1], setting["vddd"])
        kit_load = KIT_LOAD[0] * density(rows, "pmos", KIT_LOAD[1], setting["vdd"])
        print(f"{corner:6s} {pull_down:13.1f} {load:8.1f} {pull_down / load:14.2f} {kit / kit_load:10.2f}"
              f" {trip_point(rows, setting['vdd']):7.2f}")

    print(f"driver into {LOAD_PF} pF, pmos {DRIVER_RATIO}x the nmos width, 10% to 90% in ns")
    print("corner  nmos_w_um  rise_ns  fall_ns")
    for corner in CORNERS:
        for width in DRIVER_NMOS_WIDTHS:
            rise, fall = driver_edges(corner, width, tables / "runs" / f"driver_{corner}_{width:g}")
            print(f"{corner:6s} {width:10.1f} {rise:8.2f} {fall:8.2f}")


if __name__ == "__main__":
    main()
