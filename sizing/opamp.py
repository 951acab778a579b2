#!/usr/bin/env python3
"""Sizes of the two-stage Miller op-amp from the gm/ID tables in build/sizing/."""

import argparse
import csv
import math
import pathlib

CORNERS = ("tt", "slow", "fast")
CAP_SCALE = {"tt": 1.0, "slow": 1.1, "fast": 0.9}
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_EDGE_F_PER_UM = 40e-18
RPPD_OHM_PER_SQUARE = 260.0
RPPD_END_OHM = 27.0

# currents, in units of the 10 uA bias
BIAS_UA = 10.0
TAIL_RATIO = 6
SECOND_RATIO = 46
UNIT_WIDTH_UM = 8.0

# kit mismatch, per device: threshold in mV um and length in um
VT_SIGMA = {"nmos": 7.0, "pmos": 4.5}
LENGTH_SIGMA_UM = 0.003

# targets
UGBW_TARGET_MHZ = 26.0
GM2_MIN_FAST_MS = 6.0
GM2_MARGIN = 1.03
PAIR_VT_SIGMA_MV = 0.46
# wider mirrors close the vsg step to the output stage but pull the mirror pole down
MIRROR_WIDTH_UM = 320
ZERO_OVER_UGBW = 1.6
SECOND_MILLER_RATIO = 2.5


def load_tables(folder):
    tables = {}
    for corner in CORNERS:
        with (folder / f"gmid_{corner}.csv").open() as handle:
            for row in csv.DictReader(handle):
                key = (corner, row["device"], float(row["l_um"]))
                tables.setdefault(key, []).append({name: float(row[name]) for name in row if name not in ("corner", "device")})
    for rows in tables.values():
        rows.sort(key=lambda row: row["id_ua_per_um"])
    return tables


def at_density(tables, corner, device, length, density):
    """Table columns interpolated in log current density."""
    rows = tables[(corner, device, length)]
    x = math.log(density)
    for low, high in zip(rows, rows[1:]):
        a, b = math.log(low["id_ua_per_um"]), math.log(high["id_ua_per_um"])
        if a <= x <= b:
            share = (x - a) / (b - a) if b > a else 0.0
            return {name: low[name] + share * (high[name] - low[name]) for name in low}
    raise ValueError(f"{density} uA/um lies outside the {device} l={length} table at {corner}")


def density_for(tables, corner, device, length, column, value):
    """Current density at which a monotonic table column reaches value."""
    rows = tables[(corner, device, length)]
    for low, high in zip(rows, rows[1:]):
        if (low[column] - value) * (high[column] - value) <= 0 and low[column] != high[column]:
            share = (value - low[column]) / (high[column] - low[column])
            return math.exp(math.log(low["id_ua_per_um"]) + share * (math.log(high["id_ua_per_um"]) - math.log(low["id_ua_per_um"])))
    raise ValueError(f"{column} = {value} not reached for {device} l={length} at {corner}")


def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing")
    args = parser.parse_args()
    tables = load_tables(pathlib.Path(args.tables))

    tail_ua = TAIL_RATIO * BIAS_UA
    side_ua = tail_ua / 2
    second_ua = SECOND_RATIO * BIAS_UA

    # second stage, gm2 held at the fast corner
    gm_id_fast = GM2_MIN_FAST_MS * GM2_MARGIN * 1e3 / second_ua
    w6 = round_up(second_ua / density_for(tables, "fast", "pmos", 0.4, "gm_id", gm_id_fast), 100)

    # input pair area from its share of op-amp B's offset
    area1 = 2 * (VT_SIGMA["nmos"] / PAIR_VT_SIGMA_MV) ** 2
    w1 = round_up(area1 / 2.0, 10)
    w3 = MIRROR_WIDTH_UM

    # compensation
    gm1_tt = at_density(tables, "tt", "nmos", 2.0, side_ua / w1)["gm_id"] * side_ua * 1e-6
    gm2_tt = at_density(tables, "tt", "pmos", 0.4, second_ua / w6)["gm_id"] * second_ua * 1e-6
    cc = gm1_tt / (2 * math.pi * UGBW_TARGET_MHZ * 1e6)
    side_cc = round(cap_side(cc))
    side_cc2 = round(cap_side(SECOND_MILLER_RATIO * cap_value(side_cc)))
    rz = 1 / gm2_tt + 1 / (2 * math.pi * ZERO_OVER_UGBW * UGBW_TARGET_MHZ * 1e6 * cap_value(side_cc))
    rz_length = round((rz - 2 * RPPD_END_OHM) / RPPD_OHM_PER_SQUARE)

    print("device      type  l_um   w_um   id_ua")
    print(f"bias        nmos   2.0  {UNIT_WIDTH_UM:5.0f}  {BIAS_UA:6.0f}")
    print(f"tail        nmos   2.0  {TAIL_RATIO * UNIT_WIDTH_UM:5.0f}  {tail_ua:6.0f}")
    print(f"input pair  nmos   2.0  {w1:5.0f}  {side_ua:6.0f}")
    print(f"mirror      pmos   0.6  {w3:5.0f}  {side_ua:6.0f}")
    print(f"output      pmos   0.4  {w6:5.0f}  {second_ua:6.0f}")
    print(f"sink        nmos   2.0  {SECOND_RATIO * UNIT_WIDTH_UM:5.0f}  {second_ua:6.0f}")
    print(f"cc {side_cc} x {side_cc} um ({cap_value(side_cc) * 1e12:.2f} pF), "
          f"second cc {side_cc2} x {side_cc2} um ({cap_value(side_cc2) * 1e12:.2f} pF)")
    print(f"rz {rz:.0f} ohm, rppd w=1u l={rz_length}u")
    print(f"supply {tail_ua + second_ua:.0f} uA, {BIAS_UA + tail_ua + second_ua:.0f} uA with the bias branch")
    print()

    print("corner  gm1_ms  gm2_ms  gm/id1  gm/id3  gm/id6  gain_db  ugbw_mhz  vsg3-vsg6_mv  vos_sys_mv  vos_sigma_mv")
    for corner in CORNERS:
        one = at_density(tables, corner, "nmos", 2.0, side_ua / w1)
        three = at_density(tables, corner, "pmos", 0.6, side_ua / w3)
        six = at_density(tables, corner, "pmos", 0.4, second_ua / w6)
        sink = at_density(tables, corner, "nmos", 2.0, BIAS_UA / UNIT_WIDTH_UM)
        gm1 = one["gm_id"] * side_ua * 1e-3
        gm2 = six["gm_id"] * second_ua * 1e-3
        first = 1 / (1 / one["gm_gds"] + three["gm_id"] / one["gm_id"] / three["gm_gds"])
        second = 1 / (1 / six["gm_gds"] + sink["gm_id"] / six["gm_id"] / sink["gm_gds"])
        ugbw = gm1 * 1e-3 / (2 * math.pi * cap_value(side_cc) * CAP_SCALE[corner]) / 1e6
        vsg_step = three["vgs"] - six["vgs"]
        # threshold and length terms only, which reads about 20% under a seeded mismatch run
        sigma = math.sqrt(2) * math.hypot(
            math.hypot(VT_SIGMA["nmos"] / math.sqrt(w1 * 2.0), LENGTH_SIGMA_UM / 2.0 / one["gm_id"] * 1e3),
            math.hypot(VT_SIGMA["pmos"] / math.sqrt(w3 * 0.6) * three["gm_id"] / one["gm_id"],
                       LENGTH_SIGMA_UM / 0.6 / one["gm_id"] * 1e3))
        print(f"{corner:6s}  {gm1:6.3f}  {gm2:6.2f}  {one['gm_id']:6.1f}  {three['gm_id']:6.1f}  {six['gm_id']:6.1f}  "
              f"{20 * math.log10(first * second):7.1f}  {ugbw:8.1f}  {vsg_step * 1e3:12.0f}  "
              f"{vsg_step / first * 1e3:10.2f}  {sigma:12.2f}")


def cap_value(side):
    """Capacitance of a square cap_cmim of the given side in um."""
    return CAP_AREA_F_PER_UM2 * side * side + CAP_EDGE_F_PER_UM * 4 * side


def cap_side(capacitance):
    """Side of a square cap_cmim of the given capacitance."""
    a, b, c = CAP_AREA_F_PER_UM2, 4 * CAP_EDGE_F_PER_UM, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


if __name__ == "__main__":
    main()
