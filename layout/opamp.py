"""Layout of opamp: interleaved pair and mirror in guard rings, output stage, Miller capacitors beside them."""

import argparse
import pathlib

import gdstk

import kit

PAIR_DUMMY = ("dummy", "20u", "2u", 2, "VSS", "VSS", "VSS")
LOAD_DUMMY = ("dummy", "20u", "0.6u", 2, "VDDA", "VDDA", "VDDA")
SINK = ("xmsink", "92u", "2u", 23, "VSS", "OUT", "IB")
INP = ("xminp", "70u", "2u", 7, "tail", "stage1", "INP")
INN = ("xminn", "70u", "2u", 7, "tail", "mirror", "INN")
DIODE = ("xmdiode", "80u", "0.6u", 8, "VDDA", "mirror", "mirror")
LOAD = ("xmload", "80u", "0.6u", 8, "VDDA", "stage1", "mirror")
OUTPUT = ("xmout", "170u", "0.4u", 17, "VDDA", "OUT", "stage1")

# bottom row first; each schematic device is split into equal parallel parts, the pair and the
# mirror in ABBA order on one row and BAAB on the next so that both halves share a centroid
ROWS = [
    ("n", [SINK, SINK]),
    ("n", [SINK, SINK]),
    ("n", [("xmtail", "56u", "2u", 14, "VSS", "tail", "IB"), ("xmbias", "8u", "2u", 2, "VSS", "IB", "IB"),
           ("xmpdbias", "1u", "0.45u", 1, "VSS", "IB", "PD")]),
    ("n", [PAIR_DUMMY, INP, INN, INN, INP, PAIR_DUMMY]),
    ("n", [PAIR_DUMMY, INN, INP, INP, INN, PAIR_DUMMY]),
    ("p", [LOAD_DUMMY, DIODE, LOAD, LOAD, DIODE, LOAD_DUMMY,
           ("xmpdmirror", "1u", "0.4u", 1, "VDDA", "mirror", "PD_B"),
           ("xmpdstage1", "1u", "0.4u", 1, "VDDA", "stage1", "PD_B"),
           ("xmcc2", "20u", "0.4u", 2, "comp", "reset_plate", "RST_B"),
           ("xmcc2dummy", "10u", "0.4u", 1, "comp", "comp", "RST")]),
    ("p", [LOAD_DUMMY, LOAD, DIODE, DIODE, LOAD, LOAD_DUMMY]),
    ("p", [OUTPUT] * 5),
    ("p", [OUTPUT] * 5),
]

TRUNKS = ["tail", "mirror", "stage1", "comp", "reset_plate", "OUT", "INP", "INN", "IB", "PD", "PD_B",
          "RST", "RST_B", "VSS", "VDDA"]
PORTS = ["VDDA", "VSS", "INP", "INN", "OUT", "IB", "RST", "RST_B", "PD", "PD_B"]

CC = 46.0
CC2 = 73.0


def line(rows, net, y, x_end, width=1.0):
    """Metal4 line of a net from the trunks to x_end, across a row where no track runs."""
    box = (rows.trunk_right, y - width / 2, x_end, y + width / 2)
    rows.tracks.append((net, box))
    return box


def band(rows, k, share=0.5):
    """A height inside row k, clear of the tracks above and below it."""
    return kit.snap(rows.bottoms[k] - 0.5 + share * (rows.heights[k] + 0.2))


def top_plate(top, x_mim, y):
    """TopMetal1 tab from a capacitor's top plate out to a Metal5 island on its left, with the vias down."""
    kit.rect(top, "TopMetal1", x_mim - 4.0, y - 1.2, x_mim + 2.0, y + 1.2)
    kit.rect(top, "Metal5", x_mim - 4.0, y - 1.2, x_mim - 1.4, y + 1.2)
    kit.via_array(top, "TopVia1", x_mim - 3.5, y - 0.7, x_mim - 1.6, y + 0.7)
    kit.via_array(top, "Via4", x_mim - 3.8, y - 0.45, x_mim - 1.6, y + 0.45)
    return x_mim - 3.8


def build(out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("opamp")
    rows = kit.Rows(library, top, ROWS)

    # supplies onto the rings
    rows.supply("VSS", band(rows, 0))
    rows.supply("VDDA", band(rows, 7))

    # nulling resistor upright beside the pair rows, its ends on stage1 and comp
    x_res = rows.ring_right + 3.0
    y_stage1 = band(rows, 3, 0.1)
    resistor = kit.pcell(library, "rppd", w="1u", l="5u", b="0")
    kit.place(top, resistor, x_res, y_stage1 + 0.22)
    for net, y in (("stage1", y_stage1), ("comp", y_stage1 + 0.22 + 5.22)):
        kit.via(top, 1, 4, x_res + 0.05, y - 0.18, x_res + 0.95, y + 0.18)
        line(rows, net, y, x_res + 0.95, width=0.36)

    # Miller capacitors, bottom plates on OUT joined in Metal5
    x_cap = x_res + 9.0
    y_cc2 = band(rows, 1, 0.0)
    y_cc = kit.snap(rows.height - CC)
    if y_cc < y_cc2 + CC2 + 2.0:
        raise ValueError("the Miller capacitors overlap")
    kit.place(top, kit.pcell(library, "cmim", w=f"{CC2}u", l=f"{CC2}u"), x_cap, y_cc2)
    kit.place(top, kit.pcell(library, "cmim", w=f"{CC}u", l=f"{CC}u"), x_cap, y_cc)
    kit.rect(top, "Metal5", x_cap + 10.0, y_cc2 + CC2, x_cap + 30.0, y_cc)

    y_out = band(rows, 1)
    line(rows, "OUT", y_out, x_cap + 20.0)
    kit.via_array(top, "Via4", x_cap + 1.0, y_out - 0.45, x_cap + 20.0, y_out + 0.45)
    y_reset = band(rows, 4)
    line(rows, "reset_plate", y_reset, top_plate(top, x_cap, y_reset) + 2.2)
    y_comp = band(rows, 8)
    line(rows, "comp", y_comp, top_plate(top, x_cap, y_comp) + 2.2)

    rows.trunks(TRUNKS, PORTS)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/opamp.gds")
    build(parser.parse_args().out)
