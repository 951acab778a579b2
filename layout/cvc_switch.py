"""Layout of cvc_switch: transmission gates in an nmos row and a pmos row, wired through Metal4 tracks."""

import argparse
import pathlib

import gdstk

import kit

# n and p halves of each column: name, w, ng, source, drain, gate
COLUMNS = [
    (("XMDRV2N", "16u", 4, "VR2", "CX_DRV", "CK2"), ("XMDRV2P", "64u", 8, "CX_DRV", "VR2", "CK2_B")),
    (("XMDRV1N", "32u", 8, "VR1", "CX_DRV", "CK1"), ("XMDRV1P", "16u", 4, "CX_DRV", "VR1", "CK1_B")),
    (("XMCR1N", "12u", 2, "VR1", "CR_FAR", "CK2"), ("XMCR1P", "6u", 2, "CR_FAR", "VR1", "CK2_B")),
    (("XMCR2N", "8u", 2, "VR2", "CR_FAR", "CK1"), ("XMCR2P", "24u", 4, "CR_FAR", "VR2", "CK1_B")),
    (("XMCF1N", "24u", 4, "VR1", "CF_FAR", "CK2"), ("XMCF1P", "12u", 2, "CF_FAR", "VR1", "CK2_B")),
    (("XMCFON", "40u", 8, "OUT", "CF_FAR", "CK1"), ("XMCFOP", "80u", 16, "CF_FAR", "OUT", "CK1_B")),
    (("XM5", "56u", 8, "OUT", "X", "CK2A"), None),
    (("XMC5", "28u", 4, "X", "X", "CK2A_B"), None),
]

# Metal4 tracks of each channel, bottom to top
CHANNELS = {
    "bottom": ["CK2A_B", "CK2A", "CK2", "CK1", "X", "OUT", "VR2", "VR1"],
    "middle_n": ["CX_DRV", "CR_FAR", "CF_FAR", "X"],
    "middle_p": ["CX_DRV", "CR_FAR", "CF_FAR", "CK1_B", "CK2_B"],
    "top": ["VR1", "VR2", "OUT"],
}
TRUNKS = ["VSS", "VDDA", "VR1", "VR2", "OUT", "X", "CX_DRV", "CR_FAR", "CF_FAR",
          "CK1", "CK1_B", "CK2", "CK2_B", "CK2A", "CK2A_B"]

PITCH = 1.2
TRACK = 0.6
GAP = 1.6


def build(out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("cvc_switch")

    # rows
    n_bottom, p_bottom = 0.0, 23.1
    x = 0.0
    devices = []
    for n_half, p_half in COLUMNS:
        placed = []
        for half, kind, y in ((n_half, "n", n_bottom), (p_half, "p", p_bottom)):
            if half is None:
                continue
            name, w, ng, source, drain, gate = half
            mos = kit.Mos(library, top, kind, w, "0.45u" if kind == "n" else "0.4u", ng, x, y)
            mos.straps_default()
            placed.append(mos)
            devices.append((kind, mos, source, drain, gate))
        x = max(mos.x1 for mos in placed) + GAP
    right = x - GAP

    # channels
    levels = {"bottom": -3.4 - PITCH * (len(CHANNELS["bottom"]) - 1), "middle_n": 9.6,
              "middle_p": 9.6 + PITCH * len(CHANNELS["middle_n"]), "top": 34.4}
    left = -2.6 - PITCH * len(TRUNKS)
    tracks = {}
    for channel, nets in CHANNELS.items():
        for i, net in enumerate(nets):
            y = levels[channel] + i * PITCH
            tracks[(channel, net)] = kit.rect(top, "Metal4", left, y - TRACK / 2, right + 0.6, y + TRACK / 2)

    # risers: source and gate down, drain up
    for kind, mos, source, drain, gate in devices:
        below, above = ("bottom", "middle_n") if kind == "n" else ("middle_p", "top")
        s, d, g = mos.straps["s"], mos.straps["d"], mos.straps["g"]
        kit.drop(top, s[0] + 0.25, s, tracks[(below, source)])
        kit.drop(top, g[2] - 0.25, g, tracks[(below, gate)])
        kit.drop(top, (d[0] + d[2]) / 2, d, tracks[(above, drain)])

    # guard rings: substrate ties round the nmos row, well ties round the pmos row
    ring_left = -1.8
    ptap = kit.ring(library, top, "ptap1", ring_left, -2.3, right + 1.8, 8.8)
    kit.rect(top, "NWell", ring_left - 0.8, 20.0, right + 2.6, 33.7)
    ntap = kit.ring(library, top, "ntap1", ring_left, 20.8, right + 1.8, 32.9)
    kit.rect(top, "pSD", -0.4, p_bottom - 0.9, right + 0.4, p_bottom + 8.4)
    kit.rect(top, "ThickGateOx", ring_left - 1.2, -2.9, right + 3.0, 34.1)

    # trunks, one a net, joined to every track of the net; supplies to the rings in Metal2
    trunks = {}
    for i, net in enumerate(TRUNKS):
        xc = left + 0.6 + i * PITCH
        ys = [box for (channel, name), box in tracks.items() if name == net]
        if net == "VSS":
            ys = [(0, 3.0, 0, 4.0)]
        elif net == "VDDA":
            ys = [(0, 26.5, 0, 27.5)]
        y0 = min(box[1] for box in ys)
        y1 = max(box[3] for box in ys)
        trunk = kit.rect(top, "Metal3", xc - TRACK / 2, y0, xc + TRACK / 2, y1)
        trunks[net] = trunk
        for (channel, name), box in tracks.items():
            if name == net:
                kit.join(top, trunk, box)
        kit.label(top, "Metal3", net, *trunk)
    for net, side, (y0, y1) in (("VSS", ptap[2], (3.0, 4.0)), ("VDDA", ntap[2], (26.5, 27.5))):
        trunk = trunks[net]
        kit.rect(top, "Metal2", trunk[0], y0, side[2] - 0.1, y1)
        kit.via_array(top, "Via1", side[0] + 0.15, y0 + 0.05, side[2] - 0.15, y1 - 0.05)
        kit.via_array(top, "Via2", trunk[0] + 0.05, y0 + 0.05, trunk[2] - 0.05, y1 - 0.05)

    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cvc_switch.gds")
    build(parser.parse_args().out)
