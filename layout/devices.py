"""Kit devices, vias and the row-and-bus wiring used by every drawn cell.

Transistors and MIM capacitors are the kit's own PCells (library SG13_dev), made one at a
time through the klayout module and read into gdstk. Everything else is rectangles.

A row is a line of transistors of one type with their active areas on one baseline. Each
transistor gets three horizontal Metal2 bars: the even source/drain strips joined above the
active area (A), the odd strips below it (B) and the gate fingers, joined by a poly bar with
contacts further below (G). Each bar drops on its own slot to the net's Metal4 track in the
bus beside the row: nmos rows drop on Metal3, pmos rows on Metal5, so the drops of the two
rows never meet. Slots lie on one 0.56 um grid, so drops and via pads keep their spacing.
Units are micrometres.
"""

import os
import sys
from pathlib import Path

import gdstk

# GDS layers of SG13G2 (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
PIN = {n: (layer, 2) for n, (layer, _) in METAL.items()}

SLOT = 0.56      # drop pitch: 0.30 um via pads with 0.26 um between them
TRACK = 0.50     # Metal4 track pitch: 0.24 um tracks with 0.26 um between them
TRACK_W = 0.24
DROP_W = 0.20    # Metal3 and Metal5 drops, the minimum width
VIA_A = 0.19     # Via1 to Via4 are 0.19 um squares


GRID = 0.005     # every edge on the kit's 5 nm drawing grid


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def pad(cell, metal, x, y):
    """A via pad on an intermediate metal: Metal1 needs 0.09 um2, Metal2 to Metal5 0.144 um2."""
    ex, ey = (0.145, 0.17) if metal == 1 else (0.16, 0.23)
    rect(cell, METAL[metal], x - ex, y - ey, x + ex, y + ey)


def cut(cell, n, x, y):
    """Via n (between Metal n and Metal n+1), centred on the grid; the wires around it enclose it."""
    x, y, h = snap(x), snap(y), VIA_A / 2
    rect(cell, VIA[n], x - h, y - h, x + h, y + h)


def stack(cell, lo, hi, x, y):
    """Vias from Metal lo up to Metal hi at one point, with pads on the metals in between."""
    for n in range(lo, hi):
        cut(cell, n, x, y)
        if n > lo:
            pad(cell, n, x, y)


def label(cell, metal, name, x, y, box=0.1):
    """A port: a pin shape and its text on the metal's pin layer, in the top cell."""
    layer = PIN[metal]
    rect(cell, layer, x - box, y - box, x + box, y + box)
    cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))


class Kit:
    """The kit's PCells, each made once through KLayout and kept as GDS in a cache folder."""

    def __init__(self, cache):
        self.cache = Path(cache)
        self.cache.mkdir(parents=True, exist_ok=True)
        self.cells = {}
        self._layout = None

    def _klayout(self):
        if self._layout is None:
            import klayout.db as db
            sys.modules["pya"] = db
            root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
            sys.path += [root, root + "/pycell4klayout-api/source/python"]
            import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
            self._db = db
            self._layout = db.Layout()
            self._layout.dbu = 0.001
        return self._layout

    def pcell(self, kind, **params):
        key = kind + "_" + "_".join(f"{k}{v:g}" for k, v in sorted(params.items())).replace(".", "p").replace("-", "m")
        if key not in self.cells:
            path = self.cache / f"{key}.gds"
            if not path.exists():
                layout = self._klayout()
                made = layout.create_cell(kind, "SG13_dev", {k: v * 1e-6 if k in ("w", "l") else v for k, v in params.items()})
                if made is None:
                    raise RuntimeError(f"the kit has no PCell {kind}")
                one = self._db.Layout()
                one.dbu = 0.001
                top = one.create_cell(key)
                top.copy_tree(made)
                one.write(str(path))
            cells = gdstk.read_gds(str(path)).top_level()
            if len(cells) != 1:
                raise RuntimeError(f"{path} has {len(cells)} top cells")
            cell = cells[0]
            cell.name = key
            self.cells[key] = cell
        return self.cells[key]


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


class Mos:
    """One transistor of a row: a kit PCell and its three nets (d on the even strips)."""

    def __init__(self, name, w, l, ng=1, d="", g="", s=""):
        self.name, self.w, self.l, self.ng = name, w, l, ng
        self.nets = {"A": d, "G": g, "B": s}


class Row:
    """Transistors of one type on a baseline at y; bus on the side 'up' or 'down'."""

    def __init__(self, kit, kind, y, gap=0.7):
        self.kit, self.kind, self.y, self.gap = kit, kind, snap(y), gap
        self.items = []          # (Mos, x origin of the PCell, pcell)
        self.x = 0.0
        self.drops = []          # (net, x, y where it starts, metal it starts on)
        self.taps = []           # (net, x0, x1, slots, above) tap strips, drawn after the devices
        self.top = 0.0           # highest point of the row above y

    def slot(self, x):
        """First slot at or right of x."""
        import math
        return math.ceil(round(x / SLOT, 6)) * SLOT

    def skip(self, dx):
        self.x += dx

    def add(self, mos):
        pc = self.kit.pcell(self.kind + "mos", w=mos.w, l=mos.l, ng=mos.ng)
        strips = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in shapes(pc, METAL[1])})
        fingers = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in shapes(pc, GATPOLY)})
        ws = round(mos.w / mos.ng, 3)
        left = pc.bounding_box()[0][0]
        x0 = self.slot(self.x) - left + 0.35      # PCell origin; its outline starts 0.35 right of the slot
        width = pc.bounding_box()[1][0] - left
        slots = [self.slot(self.x) + SLOT * (k + 1) for k in range(3)]
        span_end = max(x0 + width, slots[-1] + SLOT / 2)
        self.items.append((mos, x0, pc, strips, fingers, ws, slots, span_end))
        self.x = span_end + self.gap
        self.top = max(self.top, ws + 0.60)
        return self

    def tap(self, net, x0, x1, slots, above=None):
        """A substrate (nmos row) or well (pmos row) tie, joined to net's track by drops at the
        given slots. It lies below an nmos row and above a pmos row, unless 'above' says
        otherwise; a second substrate tie above an nmos row keeps every part of a tall active
        area within 20 um of a tie (LU.b)."""
        self.taps.append((net, x0, x1, slots, self.kind == "p" if above is None else above))

    def draw_taps(self, cell):
        for net, x0, x1, slots, above in self.taps:
            if not above:
                yb = self.y - 2.05
            elif self.kind == "p":
                yb = self.y + self.top + 0.55
            else:
                # 0.37 um of Metal1 clear of the tallest device's strips, 0.31 um of Metal2 from its bars
                yb = self.y + self.top + 0.25
            rect(cell, ACTIV, x0, yb, x1, yb + 0.5)
            if self.kind == "n":
                rect(cell, PSD, x0 - 0.1, yb - 0.1, x1 + 0.1, yb + 0.6)
            n = int((x1 - x0 - 0.3) // 0.5) + 1
            for k in range(n):
                c = x0 + 0.15 + 0.08 + k * 0.5
                if c + 0.08 <= x1 - 0.15:
                    rect(cell, CONT, c - 0.08, yb + 0.17, c + 0.08, yb + 0.33)
            rect(cell, METAL[1], x0 + 0.05, yb + 0.12, x1 - 0.05, yb + 0.38)
            for sx in slots:
                self.drops.append((net, sx, yb + 0.25, 1))
        return

    def draw(self, cell):
        y = self.y
        for mos, x0, pc, strips, fingers, ws, slots, span_end in self.items:
            cell.add(gdstk.Reference(pc, (x0, y)))
            cx = [x0 + (a + b) / 2 for a, b in strips]
            xa, xb = slots[0] - 0.25, span_end - 0.1     # bars reach every slot of the device
            # A: even strips, up
            for c in cx[0::2]:
                rect(cell, METAL[1], c - 0.08, y + ws, c + 0.08, y + ws + 0.60)
                rect(cell, METAL[1], c - 0.145, y + ws + 0.27, c + 0.145, y + ws + 0.60)
                rect(cell, VIA[1], c - 0.095, y + ws + 0.35, c + 0.095, y + ws + 0.54)
            rect(cell, METAL[2], min(xa, cx[0] - 0.15), y + ws + 0.33, max(xb, cx[-2 if len(cx) % 2 == 0 else -1] + 0.15), y + ws + 0.56)
            # B: odd strips, down
            for c in cx[1::2]:
                rect(cell, METAL[1], c - 0.08, y - 0.60, c + 0.08, y)
                rect(cell, METAL[1], c - 0.145, y - 0.60, c + 0.145, y - 0.27)
                rect(cell, VIA[1], c - 0.095, y - 0.54, c + 0.095, y - 0.35)
            rect(cell, METAL[2], min(xa, cx[1] - 0.15), y - 0.56, max(xb, cx[-1] + 0.15), y - 0.33)
            # G: fingers down to a poly bar, contacts every 1.5 um, Metal1 and Metal2 bars
            fx = [(x0 + a, x0 + b) for a, b in fingers]
            for a, b in fx:
                rect(cell, GATPOLY, a, y - 0.84, b, y - 0.17)
            p0, p1 = fx[0][0], fx[-1][1]
            n = max(1, int((p1 - p0) // 1.5) + 1)
            contacts = [snap(p0 + (p1 - p0) * (k + 0.5) / n) for k in range(n)]
            rect(cell, GATPOLY, min(p0, contacts[0] - 0.15), y - 1.20, max(p1, contacts[-1] + 0.15), y - 0.84)
            for c in contacts:
                rect(cell, CONT, c - 0.08, y - 1.10, c + 0.08, y - 0.94)
            g0, g1 = min(p0, contacts[0] - 0.15, xa), max(p1, contacts[-1] + 0.15, xb)
            rect(cell, METAL[1], g0, y - 1.15, g1, y - 0.89)
            rect(cell, METAL[2], g0, y - 1.135, g1, y - 0.905)
            vias = [(contacts[k] + contacts[k + 1]) / 2 for k in range(len(contacts) - 1)] + [slots[2]]
            vias = [c for c in vias if min(abs(c - k) for k in contacts) > 0.3] or [g1 - 0.15]
            vias = [c for k, c in enumerate(sorted(vias)) if k == 0 or c - sorted(vias)[k - 1] > 0.45]
            for c in map(snap, vias):
                rect(cell, VIA[1], c - 0.095, y - 1.115, c + 0.095, y - 0.925)
            for part, sx in zip("ABG", slots):
                by = {"A": y + ws + 0.445, "B": y - 0.445, "G": y - 1.02}[part]
                if mos.nets[part]:
                    self.drops.append((mos.nets[part], sx, by, 2))
        self.draw_taps(cell)


class Bus:
    """Metal4 tracks, one a net, between an nmos row below and a pmos row above."""

    def __init__(self, y0, nets):
        self.y0 = y0 = snap(y0)
        self.tracks = {net: y0 + TRACK * k for k, net in enumerate(nets)}
        self.y1 = y0 + TRACK * (len(nets) - 1)

    def wire(self, cell, rows, extra=()):
        """extra: (net, x, y where the drop starts, metal it starts on, metal of the drop)."""
        reach = {}
        for row in rows:
            for net, x, by, start in row.drops:
                self._drop(cell, net, x, by, start, 3 if row.kind == "n" else 5)
                reach.setdefault(net, []).append(x)
        for net, x, by, start, metal in extra:
            self._drop(cell, net, x, by, start, metal)
            reach.setdefault(net, []).append(x)
        for net, xs in reach.items():
            ty = self.tracks[net]
            # a net with one drop still gets 1 um of track, since 0.5 um is under Metal4's area rule (M4.d)
            x1 = max(max(xs) + 0.25, min(xs) + 0.75)
            rect(cell, METAL[4], min(xs) - 0.25, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
        return reach

    def _drop(self, cell, net, x, by, start, metal):
        ty = self.tracks[net]
        h = 0.145
        rect(cell, METAL[metal], x - DROP_W / 2, min(by, ty) - h, x + DROP_W / 2, max(by, ty) + h)
        stack(cell, start, metal, x, by)
        cut(cell, metal if metal == 3 else 4, x, ty)
