import gdstk

from devices import METAL, NWELL, VIA, Bus, Mos, Row, label, rect, snap

PORTS = ["inp", "inn", "outp", "outn", "cmsp", "cmsn", "vcm", "vbp", "vbcp", "vdd", "vss"]

# p-side nets below vcm and n-side nets above it, in mirror order
TRACKS = [
    "vss", "replicasense", "replicafold", "replicaboost", "cmfb", "sense",
    "boostp", "foldp", "loadp", "outp", "cmsp", "vcm", "cmsn", "outn", "loadn", "foldn", "boostn",
    "vbcp", "vbp", "inp", "tail", "inn", "replicaload", "replicatail", "vdd",
]

WELL_SPACE = 2.0     # NW.b1 asks 1.8 um of pwell between wells of different nets
WELL_MARGIN = 0.4    # well past pmos active (NW.c 0.31) and past its tie (NW.e 0.24)
MIM_PLATE = 5.2      # Metal5 bottom plate of a 4u x 4u cmim


def matched(row, order, a, b):
    """Unit instances of two devices in the given order, 'A' and 'B' naming the halves."""
    for k, side in enumerate(order.replace(" ", "")):
        name, w, l, ng, d, g, s = a if side == "A" else b
        row.add(Mos(f"{name}_{k}", w, l, ng, d=d, g=g, s=s))


def reserve(row):
    """A free slot for a tie's drop, with the next device starting past it."""
    slot = row.slot(row.x)
    row.skip(slot - row.x + 0.1)
    return slot


def active_span(row, first):
    spans = []
    for _, x0, pc, *_ in row.items[first:]:
        (bx0, _), (bx1, _) = pc.bounding_box()
        inset = 0.31 if row.kind == "p" else 0.0
        spans.append((x0 + bx0 + inset, x0 + bx1 - inset))
    return min(s[0] for s in spans), max(s[1] for s in spans)


def island(row, net, place):
    """A well of its own: a tie slot, the devices, and the tie strip over them."""
    slot = reserve(row)
    first = len(row.items)
    place(row)
    x0, x1 = active_span(row, first)
    x0 = min(x0, slot - 0.4)
    row.tap(net, x0, x1, [slot])
    row.skip(WELL_SPACE + 2 * WELL_MARGIN)
    return x0 - WELL_MARGIN, x1 + WELL_MARGIN


def nmos_row(kit, y):
    row = Row(kit, "n", y)
    ties = [reserve(row)]

    # cmfb replica, sinks and sense at 1/24
    row.add(Mos("XM26", 8, 0.3, 1, d="replicasense", g="vcm", s="vss"))
    row.add(Mos("XM24", 30, 0.5, 3, d="replicafold", g="cmfb", s="replicasense"))
    row.add(Mos("XM25", 10, 0.5, 1, d="replicafold", g="cmfb", s="vss"))
    row.add(Mos("XM27", 19.2, 0.4, 4, d="cmfb", g="replicaboost", s="replicafold"))
    row.add(Mos("XM28", 40, 0.5, 2, d="replicaboost", g="replicafold", s="vss"))
    ties.append(reserve(row))

    # common-mode sense
    matched(row, "ABBA", ("XM8", 24, 0.3, 3, "sense", "cmsp", "vss"), ("XM9", 24, 0.3, 3, "sense", "cmsn", "vss"))
    ties.append(reserve(row))

    # folding sinks, fixed and steered parts
    matched(row, "ABBA", ("XM5", 30, 0.5, 3, "foldp", "cmfb", "vss"), ("XM7", 30, 0.5, 3, "foldn", "cmfb", "vss"))
    matched(row, "ABBA", ("XM4", 90, 0.5, 9, "foldp", "cmfb", "sense"), ("XM6", 90, 0.5, 9, "foldn", "cmfb", "sense"))
    ties.append(reserve(row))

    # cascodes and their boosters
    matched(row, "ABBA", ("XM10", 24, 0.4, 5, "outp", "boostp", "foldp"), ("XM11", 24, 0.4, 5, "outn", "boostn", "foldn"))
    matched(row, "ABBA", ("XM12", 80, 0.5, 4, "boostp", "foldp", "vss"), ("XM13", 80, 0.5, 4, "boostn", "foldn", "vss"))
    ties.append(reserve(row))

    # substrate ties below the row and above it: the 20 um fingers of XM28, XM12 and XM13 reach
    # 21.55 um from the lower tie alone, past LU.b's 20 um
    row.tap("vss", ties[0] - 0.4, ties[-1] + 0.4, ties)
    row.tap("vss", ties[0] - 0.4, ties[-1] + 0.4, ties, above=True)
    return row


def pmos_row(kit, y):
    row = Row(kit, "p", y)
    wells = []

    def replica(row):
        row.add(Mos("XM29", 20, 0.5, 2, d="replicaboost", g="vbp", s="vdd"))
        row.add(Mos("XM20", 40, 0.5, 4, d="replicaload", g="vbp", s="vdd"))
        row.add(Mos("XM21", 24, 0.4, 4, d="cmfb", g="vbcp", s="replicaload"))
        row.add(Mos("XM22", 40.4, 0.5, 4, d="replicatail", g="vbp", s="vdd"))

    def replica_input(row):
        row.add(Mos("XM23", 20, 0.13, 2, d="cmfb", g="vbcp", s="replicatail"))

    def tail(row):
        row.add(Mos("XM1a", 340, 0.5, 34, d="tail", g="vbp", s="vdd"))

    # shorted dummies close both ends, gate on the tail as well
    def input_pair(row):
        row.add(Mos("dummy_left", 10, 0.13, 1, d="tail", g="tail", s="tail"))
        matched(row, "ABBA ABBA", ("XM2", 40, 0.13, 4, "foldn", "inp", "tail"), ("XM3", 40, 0.13, 4, "foldp", "inn", "tail"))
        row.add(Mos("dummy_right", 10, 0.13, 1, d="tail", g="tail", s="tail"))

    def output(row):
        row.add(Mos("XM1b", 340, 0.5, 34, d="tail", g="vbp", s="vdd"))
        matched(row, "ABBA", ("XM16", 70, 0.5, 7, "loadp", "vbp", "vdd"), ("XM17", 70, 0.5, 7, "loadn", "vbp", "vdd"))
        matched(row, "ABBA", ("XM18", 42, 0.4, 7, "outp", "vbcp", "loadp"), ("XM19", 42, 0.4, 7, "outn", "vbcp", "loadn"))
        matched(row, "ABBA", ("XM14", 40, 0.5, 4, "boostp", "vbp", "vdd"), ("XM15", 40, 0.5, 4, "boostn", "vbp", "vdd"))

    for net, place in [("vdd", replica), ("replicatail", replica_input), ("vdd", tail), ("tail", input_pair), ("vdd", output)]:
        wells.append(island(row, net, place))
    return row, wells


def capacitor(cell, kit, x, y, plate, flip):
    """A cmim with its top plate brought out on TopMetal1 to a Metal5 landing above it.
    Returns the drops: (net, x, y, metal) for the top plate and for the bottom plate."""
    cap = kit.pcell("cmim", w=4, l=4)
    cell.add(gdstk.Reference(cap, (x + 0.6, y + 0.6)))
    side = -1 if flip else 1
    mid = x + MIM_PLATE / 2
    top_x = snap(mid + side * 1.0)
    bottom_x = snap(mid - side * 1.6)
    land_y = y + MIM_PLATE + 0.8
    rect(cell, METAL[6], top_x - 0.82, y + 3.0, top_x + 0.82, land_y + 0.82)
    rect(cell, METAL[5], top_x - 0.4, land_y - 0.4, top_x + 0.4, land_y + 0.4)
    rect(cell, VIA[5], top_x - 0.21, land_y - 0.21, top_x + 0.21, land_y + 0.21)
    return [("cmfb", top_x, land_y, 5, 5), (plate, bottom_x, y + MIM_PLATE - 0.3, 5, 5)]


def draw(kit):
    cell = gdstk.Cell("ota")

    nrow = nmos_row(kit, 0.0)
    bus = Bus(nrow.top + 1.0, TRACKS)
    prow, wells = pmos_row(kit, bus.y1 + 2.0)
    nrow.draw(cell)
    prow.draw(cell)

    for x0, x1 in wells:
        rect(cell, NWELL, x0, prow.y - WELL_MARGIN, x1, prow.y + prow.top + 0.55 + 0.5 + WELL_MARGIN)

    # feed-forward capacitors, mirrored about the gap between them
    gap = 2.0
    right = -2.0
    extra = capacitor(cell, kit, right - MIM_PLATE, 0.0, "cmsn", True)
    extra += capacitor(cell, kit, right - 2 * MIM_PLATE - gap, 0.0, "cmsp", False)

    reach = bus.wire(cell, [nrow, prow], extra)

    for net in PORTS:
        label(cell, 4, net, min(reach[net]), bus.tracks[net])
    return cell
