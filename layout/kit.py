"""Kit layers, PCells and hand-drawn wiring shared by the CVC core layouts."""

import atexit
import hashlib
import os
import pathlib
import subprocess
import sys
import tempfile

if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is unset: set it to the folder that holds the ihp-sg13g2 kit")

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELL_DIR = ROOT / "build" / "gds" / "pcells"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via between metal i and i+1: name, size, space, lower enclosure, upper enclosure
VIAS = [
    ("Via1", 0.19, 0.22, 0.05, 0.05),
    ("Via2", 0.19, 0.22, 0.05, 0.05),
    ("Via3", 0.19, 0.22, 0.05, 0.05),
    ("Via4", 0.19, 0.22, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
]

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# PCells, made by one KLayout for each layout script and read back with gdstk

_klayout = None


def _klayout_server():
    """The KLayout that makes this script's PCells, started on the first that is not cached.

    KLayout takes about 2 s to start and load the kit's PCell library, and a cell needs up to 20
    PCells, so one process serves them all over its standard input. It has a temporary folder of its
    own, because the kit's PCell library writes its preprocessed modules there under fixed names and
    the cells' scripts run at once."""
    global _klayout
    if _klayout is None:
        private = tempfile.TemporaryDirectory()
        environment = dict(os.environ, KLAYOUT_PATH=str(pathlib.Path(os.environ["PDK_ROOT"])
                                                        / "ihp-sg13g2" / "libs.tech" / "klayout"),
                           PCELL_SERVER="1", TMPDIR=private.name)
        process = subprocess.Popen(["klayout", "-zz", "-r", str(pathlib.Path(__file__).resolve())],
                                   env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
        _klayout = (process, private)
        atexit.register(_stop_klayout)
    return _klayout[0]


def _stop_klayout():
    process, private = _klayout
    process.stdin.close()
    process.wait(timeout=60)
    private.cleanup()


def pcell(library, name, **params):
    """A reference-ready copy of one of the kit's SG13_dev PCells, cached under build/gds/pcells."""
    import gdstk
    text = ",".join(f"{key}={params[key]}" for key in sorted(params))
    key = hashlib.sha1(f"{name}:{text}".encode()).hexdigest()[:10]
    cell_name = f"{name}_{key}"
    for cell in library.cells:
        if cell.name == cell_name:
            return cell
    path = PCELL_DIR / f"{cell_name}.gds"
    if not path.exists():
        PCELL_DIR.mkdir(parents=True, exist_ok=True)
        # written under a name of this process and then renamed, since the cells' scripts run at once
        # and may ask for the same PCell
        scratch = path.with_name(f"{path.stem}.{os.getpid()}.tmp.gds")
        server = _klayout_server()
        server.stdin.write(f"{name}\t{text}\t{scratch}\n")
        server.stdin.flush()
        # the kit's library may print lines of its own; the answer is the first line that starts so
        while True:
            answer = server.stdout.readline()
            if not answer:
                raise RuntimeError(f"KLayout ended while making {name} {text}")
            if answer.startswith("pcell: "):
                break
        if answer.strip() != "pcell: written" or not scratch.exists():
            raise RuntimeError(f"KLayout wrote no {path.name} for {name} {text}: {answer.strip()}")
        os.replace(scratch, path)
    source = gdstk.read_gds(str(path))
    cells = [cell for cell in source.cells if cell.name == name]
    if len(cells) != 1:
        raise RuntimeError(f"{path.name} holds no single cell {name}")
    cell = cells[0].copy(cell_name)
    # the kit's labels (sub!, well) would name nets inside the block, so only geometry is kept
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


def serve_pcells_in_klayout():
    """Inside KLayout: one line NAME<tab>PARAMETERS<tab>OUT a PCell, answered by 'pcell: written'."""
    import pya
    for line in sys.stdin:
        name, text, out = line.rstrip("\n").split("\t")
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        params = dict(item.split("=", 1) for item in text.split(",") if item)
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            print(f"pcell: no PCell {name} in SG13_dev", flush=True)
            continue
        # a library proxy is written only below a cell of the layout's own
        holder = layout.create_cell("holder")
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        layout.write(out)
        print("pcell: written", flush=True)


def bbox(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, as (x0, y0, x1, y1)."""
    number, datatype = LAYERS[layer]
    boxes = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return boxes


# drawing

def rect(cell, layer, x0, y0, x1, y1):
    import gdstk
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def via_array(cell, name, x0, y0, x1, y1):
    """As many cuts of one via layer as fit in the box, centred."""
    size, space = {via[0]: via[1:3] for via in VIAS}[name]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    across = pitch
    if columns > 3 and rows > 3 and name.startswith("Via"):
        # arrays over 3 x 3 need 0.29 um between cuts in one direction (V1.b1 to V4.b1)
        across = size + 0.29
        columns = max(1, int((x1 - x0 - size) / across + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * across - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            rect(cell, name, left + i * across, bottom + j * pitch, left + i * across + size, bottom + j * pitch + size)


def via(cell, lower, upper, x0, y0, x1, y1):
    """Via stack from metal index lower to upper (1 = Metal1) over a box, with enclosing pads on every level."""
    for level in range(lower, upper):
        name, size, _, below, above = VIAS[level - 1]
        margin = max(below, above)
        inner = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        if inner[2] - inner[0] < size or inner[3] - inner[1] < size:
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            inner = (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        via_array(cell, name, *inner)
        for metal, enclosure in ((level, below), (level + 1, above)):
            rect(cell, METALS[metal - 1], min(x0, inner[0] - enclosure), min(y0, inner[1] - enclosure),
                 max(x1, inner[2] + enclosure), max(y1, inner[3] + enclosure))


def label(cell, metal, text, x0, y0, x1, y1):
    """Port label in the top cell: pin shape and text on the metal's pin purpose."""
    import gdstk
    number = LAYERS[metal][0]
    rect(cell, metal, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=2))
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=2))


def place(top, cell, x, y):
    import gdstk
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))


# transistors

class Mos:
    """One sg13_hv PCell with its gate strapped below the channel and its source and drain brought to Metal2.

    Strips are numbered from the left; even strips are the source, odd ones the drain.
    """

    def __init__(self, library, top, kind, w, l, ng, x, y):
        self.top = top
        self.cell = pcell(library, "nmosHV" if kind == "n" else "pmosHV", w=w, l=l, ng=str(ng))
        place(top, self.cell, x, y)
        self.x, self.y = x, y
        active = bbox(self.cell, "Activ")
        self.x0 = x + min(box[0] for box in active)
        self.x1 = x + max(box[2] for box in active)
        self.y0 = y + min(box[1] for box in active)
        self.y1 = y + max(box[3] for box in active)
        self.strips = sorted((x + (box[0] + box[2]) / 2) for box in bbox(self.cell, "Metal1"))
        self.fingers = sorted((x + box[0], x + box[2]) for box in bbox(self.cell, "GatPoly"))
        self.width = self.y1 - self.y0
        self.straps = {}

    def gate(self):
        """Poly bar under the fingers, contacted to a Metal1 bar and a Metal2 strap."""
        top, y = self.top, self.y0
        left, right = self.fingers[0][0], self.fingers[-1][1]
        rect(top, "GatPoly", left, y - 0.50, right, y - 0.14)
        contacts = []
        for a, b in self.fingers:
            count = max(1, int((b - a - 0.14 - 0.16) / 0.34) + 1)
            start = (a + b) / 2 - ((count - 1) * 0.34 + 0.16) / 2
            for i in range(count):
                cx = start + i * 0.34
                rect(top, "Cont", cx, y - 0.40, cx + 0.16, y - 0.24)
                contacts.append(cx)
        m1_left, m1_right = contacts[0] - 0.05, contacts[-1] + 0.21
        if m1_right - m1_left < 0.6:
            # one contact: the bar is lengthened for the Metal1 area and the via's end cover
            middle = (m1_left + m1_right) / 2
            m1_left, m1_right = middle - 0.3, middle + 0.3
        rect(top, "Metal1", m1_left, y - 0.45, m1_right, y - 0.19)
        via_array(top, "Via1", m1_left + 0.05, y - 0.415, m1_right - 0.05, y - 0.225)
        self.straps["g"] = rect(top, "Metal2", m1_left, y - 0.47, m1_right, y - 0.17)
        return self.straps["g"]

    def risers(self, below, above, nets):
        """Source and gate down to the tracks below, drain up to the track above; returns the rightmost metal.

        nets is (source, drain, gate); below and above map a net to its Metal4 track.
        """
        self.straps_default()
        s, d, g = self.straps["s"], self.straps["d"], self.straps["g"]
        source, drain, gate = nets
        s_x = s[0] + 0.25
        g_x = max(g[2] - 0.25, s_x + 1.5)
        if g_x + 0.25 > g[2]:
            # too narrow for two risers side by side: the gate strap runs on past the drain
            g = self.straps["g"] = rect(self.top, "Metal2", g[0], g[1], g_x + 0.3, g[3])
        drop(self.top, s_x, s, below[source])
        drop(self.top, g_x, g, below[gate])
        drop(self.top, (d[0] + d[2]) / 2, d, above[drain])
        return max(self.x1, g[2], d[2])

    def strap(self, terminal, bottom, top_):
        """Metal2 strap across the device from y0 + bottom to y0 + top_, on the source (s) or drain (d) strips."""
        parity = 0 if terminal == "s" else 1
        xs = self.strips[parity::2]
        y0, y1 = self.y0 + bottom, self.y0 + top_
        for cx in xs:
            rect(self.top, "Metal1", cx - 0.105, y0, cx + 0.105, y1)
            via_array(self.top, "Via1", cx - 0.095, y0 + 0.05, cx + 0.095, y1 - 0.05)
        reach = 0.25 if len(self.strips) == 2 else 0.3
        self.straps[terminal] = rect(self.top, "Metal2", xs[0] - reach, y0, xs[-1] + reach, y1)
        return self.straps[terminal]

    def straps_default(self):
        """Source strap on the lower half, drain strap on the upper half, gate below.

        A single finger has one strip a side, so both straps then run its whole width.
        """
        if len(self.strips) == 2:
            self.strap("s", 0.1, self.width - 0.1)
            self.strap("d", 0.1, self.width - 0.1)
        else:
            half = self.width / 2
            self.strap("s", 0.1, half - 0.2)
            self.strap("d", half + 0.2, self.width - 0.1)
        self.gate()
        return self.straps


def drop(cell, x, strap, track, width=0.5):
    """Metal3 riser at x from a Metal2 strap to a Metal4 track, with its vias."""
    x0, x1 = x - width / 2, x + width / 2
    if x0 < strap[0] or x1 > strap[2] or x0 < track[0] or x1 > track[2]:
        raise ValueError(f"riser at {x} misses its strap {strap} or track {track}")
    rect(cell, "Metal3", x0, min(strap[1], track[1]), x1, max(strap[3], track[3]))
    via_array(cell, "Via2", x0 + 0.05, strap[1] + 0.05, x1 - 0.05, strap[3] - 0.05)
    via_array(cell, "Via3", x0 + 0.05, track[1] + 0.05, x1 - 0.05, track[3] - 0.05)


def join(cell, trunk, track):
    """Via3 where a Metal3 trunk crosses a Metal4 track."""
    x0, x1 = max(trunk[0], track[0]), min(trunk[2], track[2])
    y0, y1 = max(trunk[1], track[1]), min(trunk[3], track[3])
    if x1 - x0 < 0.29 or y1 - y0 < 0.29:
        raise ValueError(f"trunk {trunk} and track {track} do not cross")
    via_array(cell, "Via3", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)


def ring(library, top, tap, x0, y0, x1, y1, width=1.0):
    """Guard ring of ptap1 or ntap1 PCells on the box's inside edge, closed with Activ and Metal1 at the corners.

    Returns the Metal1 of the four sides.
    """
    gap = 0.4
    across = f"{snap(x1 - x0)}u"
    up = f"{snap(y1 - y0 - 2 * width - 2 * gap)}u"
    one = f"{width}u"
    bottom = pcell(library, tap, w=across, l=one)
    side = pcell(library, tap, w=one, l=up)
    place(top, bottom, x0, y0)
    place(top, bottom, x0, y1 - width)
    place(top, side, x0, y0 + width + gap)
    place(top, side, x1 - width, y0 + width + gap)
    for x in (x0, x1 - width):
        for a, b in ((y0 + width - 0.2, y0 + width + gap + 0.2), (y1 - width - gap - 0.2, y1 - width + 0.2)):
            rect(top, "Activ", x, a, x + width, b)
            rect(top, "Metal1", x + 0.08, a, x + width - 0.08, b)
            if tap == "ptap1":
                rect(top, "pSD", x - 0.03, a, x + width + 0.03, b)
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


# rows of transistors with Metal4 tracks between them

PITCH = 1.2
TRACK = 0.6


def micron(text):
    return float(text.rstrip("u"))


def unique(items):
    return list(dict.fromkeys(items))


class Rows:
    """Rows of transistors, bottom row first, each a list of (name, w, l, ng, source, drain, gate).

    Consecutive rows of one kind share a guard ring, with a tie strip in every channel between them.
    Sources and gates rise down to tracks in the channel below a row, drains up to the channel above.
    Every track reaches left to a Metal3 trunk of its net.
    """

    def __init__(self, library, top, rows, gap=3.2):
        self.library, self.top = library, top
        self.tracks = []
        kinds = [kind for kind, _ in rows]
        below = [unique([d[4] for d in devices] + [d[6] for d in devices]) for _, devices in rows]
        above = [unique([d[5] for d in devices]) for _, devices in rows]
        heights = [max(micron(d[1]) / d[3] for d in devices) for _, devices in rows]

        # vertical plan
        y = 0.0
        bottoms, regions, strips, channels = [], [], [], []
        start = None
        for k, kind in enumerate(kinds):
            lower = {}
            if k > 0:
                y = bottoms[-1] + heights[k - 1] + 0.8
                for net in above[k - 1]:
                    lower[net] = y
                    y += PITCH
            if k == 0 or kind != kinds[k - 1]:
                if k > 0:
                    y += 0.2
                    regions.append((kinds[k - 1], start, y + 1.0))
                    y += 1.0 + 2.4
                start = y + (0.8 if kind == "p" else 0.0)
                y = start + 1.0 + 0.8
            else:
                strips.append((kind, y + 0.2))
                y += 0.2 + 1.0 + 1.0
            upper = {}
            for net in below[k]:
                upper[net] = y
                y += PITCH
            channels.append((lower, upper))
            bottoms.append(y + 0.6)
        y = bottoms[-1] + heights[-1] + 0.8
        last = {}
        for net in above[-1]:
            last[net] = y
            y += PITCH
        regions.append((kinds[-1], start, y + 0.2 + 1.0))
        self.bottoms, self.heights = bottoms, heights
        self.height = y + 0.2 + 1.0 + (0.8 if kinds[-1] == "p" else 0.0)

        # devices, placed left to right
        self.right = 0.0
        plan = []
        for k, (kind, devices) in enumerate(rows):
            x = 0.0
            for _, w, l, ng, source, drain, gate in devices:
                mos = Mos(library, top, kind, w, l, ng, x, bottoms[k])
                plan.append((k, mos, (source, drain, gate)))
                x = mos.x1 + gap
            self.right = max(self.right, x)
        self.ring_left, self.ring_right = -2.0, self.right + 0.4
        self.trunk_right = self.ring_left - 1.2
        track_right = self.right

        # tracks
        boxes = {}
        for k, (lower, upper) in enumerate(channels):
            for side, nets in (("above", lower), ("below", upper)):
                row = k - 1 if side == "above" else k
                for net, level in nets.items():
                    boxes[(row, side, net)] = self.track(net, level, track_right)
        for net, level in last.items():
            boxes[(len(rows) - 1, "above", net)] = self.track(net, level, track_right)

        # risers
        for k, mos, nets in plan:
            below_row = {net: boxes[(k, "below", net)] for net in below[k]}
            above_row = {net: boxes[(k, "above", net)] for net in above[k]}
            mos.risers(below_row, above_row, nets)

        # rings, strips, wells, implants and thick oxide
        for kind, y0, y1 in regions:
            tap = "ptap1" if kind == "n" else "ntap1"
            ring(library, top, tap, self.ring_left, y0, self.ring_right, y1)
            if kind == "p":
                rect(top, "NWell", self.ring_left - 0.8, y0 - 0.8, self.ring_right + 0.8, y1 + 0.8)
        for kind, y0 in strips:
            tap = "ptap1" if kind == "n" else "ntap1"
            self.strip(tap, y0)
        for k, (kind, devices) in enumerate(rows):
            if kind == "p":
                row = [mos for index, mos, _ in plan if index == k]
                rect(top, "pSD", row[0].x0 - 0.4, bottoms[k] - 0.9, row[-1].x1 + 0.4, bottoms[k] + heights[k] + 0.4)
        rect(top, "ThickGateOx", self.ring_left - 1.2, -0.6, self.ring_right + 1.2, self.height + 0.6)

    def track(self, net, level, right):
        """A Metal4 track, drawn by trunks() once its trunk is placed."""
        box = (self.trunk_right, snap(level - TRACK / 2), snap(right), snap(level + TRACK / 2))
        self.tracks.append((net, box))
        return box

    def strip(self, tap, y0):
        """Tie strip across the ring, joined to its sides."""
        inner0, inner1 = self.ring_left + 1.0, self.ring_right - 1.0
        place(self.top, pcell(self.library, tap, w=f"{snap(inner1 - inner0)}u", l="1.0u"), inner0, y0)
        rect(self.top, "Metal1", inner0 - 0.3, y0 + 0.08, inner1 + 0.3, y0 + 0.92)

    def supply(self, net, y):
        """Ties the ring's left side to a Metal4 line of the supply at height y."""
        box = (self.ring_left + 0.1, y - 0.5, self.ring_left + 0.9, y + 0.5)
        via(self.top, 1, 4, *box)
        self.tracks.append((net, (self.trunk_right, y - 0.5, self.ring_left + 0.9, y + 0.5)))

    def trunks(self, order, ports):
        """One Metal3 trunk a net, right to left in the given order, joined to the net's tracks and lines."""
        left_end = self.trunk_right
        for i, net in enumerate(order):
            x1 = self.trunk_right - i * PITCH
            boxes = [box for name, box in self.tracks if name == net]
            if not boxes:
                raise ValueError(f"net {net} has no track")
            trunk = rect(self.top, "Metal3", x1 - TRACK, min(b[1] for b in boxes), x1, max(b[3] for b in boxes))
            for box in boxes:
                join(self.top, trunk, rect(self.top, "Metal4", x1 - TRACK, box[1], box[2], box[3]))
            if net in ports:
                label(self.top, "Metal3", net, *trunk)
            left_end = x1 - TRACK
        missing = {name for name, _ in self.tracks} - set(order)
        if missing:
            raise ValueError(f"no trunk for {sorted(missing)}")
        return left_end


if __name__ == "__main__" and "PCELL_SERVER" in os.environ:
    serve_pcells_in_klayout()
elif __name__ == "__main__":
    sys.exit("kit.py is imported by the layout scripts, or run by KLayout to make their PCells")
