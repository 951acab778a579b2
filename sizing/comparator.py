#!/usr/bin/env python3
"""Comparator sizes from the gm/ID tables, with the preamplifier gain and the Pelgrom offset estimate."""

import argparse
import csv
import math
import pathlib

import numpy as np

CORNERS = {
    "tt": {"temp": 27, "rsh": 260.0},
    "slow": {"temp": -40, "rsh": 286.0},
    "fast": {"temp": 125, "rsh": 234.0},
}

# kit constants: sg13_hv threshold and current-factor mismatch a device, rppd model
AVT_NMOS_MV_UM = 7.0
ABETA_NMOS_PCT_UM = 0.5
RPPD_MISMATCH_PCT_UM = 1.5
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_WIDTH_BIAS_UM = 0.006

IB_UA = 10.0
TAIL_UNITS = 4
MIRROR_L_UM = 2.0
MIRROR_GM_ID = 8.0

PAIR_L_UM = 1.0
PAIR_SIGMA_MV = 1.1
LOAD_DROP_V = 0.7
LOAD_W_UM = 1.0

LATCH_PAIR = (16.0, 0.6)
OFFSET_LIMIT_MV = 5.0


def table(folder, corner):
    with open(folder / f"gmid_{corner}.csv", newline="") as handle:
        return [row for row in csv.DictReader(handle)]


def curve(rows, device, length):
    picked = [row for row in rows if row["device"] == device and math.isclose(float(row["l_um"]), length)]
    if not picked:
        raise SystemExit(f"no {device} rows at l = {length} um")
    density = np.array([float(row["id_ua_per_um"]) for row in picked])
    gm_id = np.array([float(row["gm_id"]) for row in picked])
    vgs = np.array([float(row["vgs"]) for row in picked])
    order = np.argsort(density)
    return density[order], gm_id[order], vgs[order]


def at_density(rows, device, length, density):
    table_density, gm_id, vgs = curve(rows, device, length)
    return float(np.interp(density, table_density, gm_id)), float(np.interp(density, table_density, vgs))


def density_for(rows, device, length, target_gm_id):
    table_density, gm_id, _ = curve(rows, device, length)
    strong = table_density > 0.05
    return float(np.interp(target_gm_id, gm_id[strong][::-1], table_density[strong][::-1]))


def rppd_ohm(length_um, width_um, rsh, temp):
    delta = temp - 27
    return rsh * length_um / (width_um + RPPD_WIDTH_BIAS_UM) * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="../build/sizing")
    args = parser.parse_args()
    folder = pathlib.Path(args.tables)
    rows = {corner: table(folder, corner) for corner in CORNERS}

    # bias mirror
    density = density_for(rows["tt"], "nmos", MIRROR_L_UM, MIRROR_GM_ID)
    mirror_w = math.floor(IB_UA / density)
    print(f"mirror unit: w = {mirror_w} um, l = {MIRROR_L_UM} um, {IB_UA:g} uA, {TAIL_UNITS} units in the tail")
    for corner in CORNERS:
        gm_id, vgs = at_density(rows[corner], "nmos", MIRROR_L_UM, IB_UA / mirror_w)
        print(f"  {corner}: gm/id {gm_id:.1f}, vgs {vgs:.2f} V, vdsat about {2 / gm_id:.2f} V")

    # input pair from its own offset
    area = 2 * (AVT_NMOS_MV_UM / PAIR_SIGMA_MV) ** 2
    pair_w = 10 * math.ceil(area / PAIR_L_UM / 10)
    branch_ua = IB_UA * TAIL_UNITS / 2
    print(f"input pair: w = {pair_w} um, l = {PAIR_L_UM} um, {branch_ua:g} uA a side (area {area:.0f} um2 wanted)")

    # load from the drop at tt
    load_ohm = LOAD_DROP_V / (branch_ua * 1e-6)
    load_l = round(load_ohm / CORNERS["tt"]["rsh"] * (LOAD_W_UM + RPPD_WIDTH_BIAS_UM))
    print(f"load: rppd w = {LOAD_W_UM} um, l = {load_l} um")

    gains = {}
    for corner, settings in CORNERS.items():
        gm_id, vgs = at_density(rows[corner], "nmos", PAIR_L_UM, branch_ua / pair_w)
        resistance = rppd_ohm(load_l, LOAD_W_UM, settings["rsh"], settings["temp"])
        gains[corner] = gm_id * branch_ua * 1e-6 * resistance
        print(f"  {corner}: gm/id {gm_id:.1f}, vgs {vgs:.2f} V, load {resistance / 1e3:.1f} kohm, "
              f"drop {branch_ua * 1e-6 * resistance:.2f} V, gain {gains[corner]:.1f}")

    # pelgrom estimate, input referred, at the corner of least gain
    corner = min(gains, key=gains.get)
    gm_id, _ = at_density(rows[corner], "nmos", PAIR_L_UM, branch_ua / pair_w)
    pair = math.sqrt(2) * AVT_NMOS_MV_UM / math.sqrt(pair_w * PAIR_L_UM)
    beta = math.sqrt(2) * ABETA_NMOS_PCT_UM / 100 / math.sqrt(pair_w * PAIR_L_UM) / gm_id * 1e3
    load = math.sqrt(2) * RPPD_MISMATCH_PCT_UM / 100 / math.sqrt(load_l * LOAD_W_UM) / gm_id * 1e3
    latch_w, latch_l = LATCH_PAIR
    latch = math.sqrt(2) * AVT_NMOS_MV_UM / math.sqrt(latch_w * latch_l) / gains[corner]
    total = math.sqrt(pair ** 2 + beta ** 2 + load ** 2 + latch ** 2)
    print(f"offset sigma at {corner}: pair {pair:.2f}, current factor {beta:.2f}, load {load:.2f}, "
          f"latch pair over the gain {latch:.2f}, total {total:.2f} mV")
    print(f"  3 sigma {3 * total:.2f} mV against {OFFSET_LIMIT_MV:g} mV")

    # down-shift drive at the lowest logic supply
    density, _, vgs = curve(rows["slow"], "pmos", 0.4)
    print(f"down-shift pmos at slow, vgs 1.08 V: {np.interp(1.08, vgs, density):.1f} uA/um")


if __name__ == "__main__":
    main()
