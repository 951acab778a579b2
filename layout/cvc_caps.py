"""Layout of cvc_caps: the C_R and C_F units in the common-centroid map of circuits/cvc_caps.spice."""

import argparse
import pathlib

import gdstk

import kit

SCHEMATIC = kit.ROOT / "circuits" / "cvc_caps.spice"
UNIT = "25.77u"
SIDE = 25.77
PITCH = 30.0
NETS = {"R": "CR_FAR", "F": "CF_FAR", "d": "VSS"}

# Metal4 tracks under each row of units, as offsets from the row's bottom
TRACKS = {"VSS": (3.0, 6.0), "CF_FAR": (11.0, 14.0), "CR_FAR": (19.0, 22.0)}
TRUNK_WIDTH = 3.0


def unit_map(path=SCHEMATIC):
    """The letter map from the schematic's comment, top row first."""
    rows, inside = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        if "array order" in line:
            inside = True
            continue
        letters = line.lstrip("*").split()
        if inside and letters and all(letter in NETS for letter in letters):
            rows.append(letters)
        elif inside and rows:
            break
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError(f"no rectangular unit map in {path}")
    return rows


def build(out):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("cvc_caps")
    unit = kit.pcell(library, "cmim", w=UNIT, l=UNIT)
    rows = unit_map()
    size = len(rows)

    # units, map row 0 at the top
    letters = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            x, y = c * PITCH, (size - 1 - r) * PITCH
            kit.place(top, unit, x, y)
            letters[(r, c)] = letter

    def is_x(r, c):
        return letters.get((r, c), "d") != "d"

    # summing node X on TopMetal1: bridges along the rows, and down the columns that hold no dummy inside the ring
    for (r, c), letter in letters.items():
        x, y = c * PITCH, (size - 1 - r) * PITCH
        if is_x(r, c) and is_x(r, c + 1):
            kit.rect(top, "TopMetal1", x + SIDE - 0.5, y + 10.0, x + PITCH + 0.5, y + 16.0)
        full_column = all(is_x(k, c) for k in range(1, size - 1))
        if full_column and is_x(r, c) and is_x(r + 1, c):
            kit.rect(top, "TopMetal1", x + 10.0, y - PITCH + SIDE - 0.5, x + 16.0, y + 0.5)

    # dummies: top plate tied to the bottom plate through TopVia1 on a widened Metal5 edge
    for (r, c), letter in letters.items():
        if letter != "d":
            continue
        x, y = c * PITCH, (size - 1 - r) * PITCH
        kit.rect(top, "Metal5", x + SIDE, y - 0.6, x + SIDE + 2.6, y + SIDE + 0.6)
        kit.rect(top, "TopMetal1", x + SIDE - 0.5, y + 10.0, x + SIDE + 2.4, y + 16.0)
        kit.via_array(top, "TopVia1", x + SIDE + 0.9, y + 10.6, x + SIDE + 1.9, y + 15.4)

    # far plates: Via4 from each plate onto its net's Metal4 track, tracks to Metal3 trunks on the left
    left = -0.6 - 2.0 - 3 * (TRUNK_WIDTH + 1.0)
    tracks = {net: [] for net in TRACKS}
    for r in range(size):
        y = (size - 1 - r) * PITCH
        for net, (a, b) in TRACKS.items():
            columns = [c for c in range(size) if NETS[letters[(r, c)]] == net]
            if not columns:
                continue
            end = max(columns) * PITCH + SIDE + 0.6
            tracks[net].append(kit.rect(top, "Metal4", left, y + a, end, y + b))
        for c in range(size):
            a, b = TRACKS[NETS[letters[(r, c)]]]
            x = c * PITCH
            kit.via_array(top, "Via4", x + 1.0, y + a + 0.3, x + SIDE - 1.0, y + b - 0.3)

    for i, net in enumerate(("VSS", "CF_FAR", "CR_FAR")):
        x0 = left + i * (TRUNK_WIDTH + 1.0)
        y0 = min(box[1] for box in tracks[net])
        y1 = max(box[3] for box in tracks[net])
        trunk = kit.rect(top, "Metal3", x0, y0, x0 + TRUNK_WIDTH, y1)
        for track in tracks[net]:
            kit.join(top, trunk, track)
        kit.label(top, "Metal3", net, *trunk)

    # summing node port on the bridge into the centre unit's row
    centre = (size // 2) * PITCH
    kit.label(top, "TopMetal1", "X", centre - PITCH + SIDE - 0.5, centre + 10.0, centre + 0.5, centre + 16.0)

    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cvc_caps.gds")
    build(parser.parse_args().out)
