"""First integrator's switched-capacitor cell: unit and wrap array, Cs and Cf1, and the core."""

import gdstk

import math

from devices import METAL, SLOT, VIA, rect, cut, stack, snap, label
from int1_core import core
from int1_trim import RES_PITCH, trim

TM1, TM2 = METAL[6], METAL[7]
TV1, TV2 = VIA[5], VIA[6]

UNIT = 5.11            # cu 40 fF
PITCH_X = 10.91        # 6.31 um of Metal5 plate and a 4.6 um gap for eight bottom-plate tracks
PITCH_Y = 6.81         # 0.5 um between the plates of one column
GRID = 10              # eight active rows and columns inside a ring of dummies

# active columns, left to right: both sides interleaved, the wrap groups in the middle so
# that every group's centroid is the array's
COLUMNS = ["ap", "an", "wp", "wn", "wn", "wp", "an", "ap"]

# A wrap group's wiring couples its bottom plates to its top plates about 0.9 fF more than
# sixteen array units, and the carry cycles bring about 0.005 unit less than the group. One unit
# of each group is drawn short to take back the difference.
TRIM_L = 5.025
TRIMMED = ((6, 8), (5, 8))
TOP_NET = {"ap": "sump", "an": "sumn", "wp": "cwtp", "wn": "cwtn"}


def tv2(cell, x, y):
    rect(cell, TV2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def tv1(cell, x, y):
    rect(cell, TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def array(kit):
    """The 64 units and their dummy ring. Returns the cell and its pins:
    bottom: {net: [x]} Metal3 tracks ending at the cell's bottom edge (y = pins_y),
    buses: {net: (x0, x1, y)} TopMetal1 buses of the top plates."""
    cell = gdstk.Cell("int1_array")
    unit = kit.pcell("cmim", w=UNIT, l=UNIT)
    X = [g * PITCH_X for g in range(GRID)]
    Y = [r * PITCH_Y for r in range(GRID)]
    trimmed = kit.pcell("cmim", w=UNIT, l=TRIM_L)
    for g in range(GRID):
        for r in range(GRID):
            cell.add(gdstk.Reference(trimmed if (g, r) in TRIMMED else unit, (X[g], Y[r])))

    bottom = {}
    low = Y[0] - 11.0                      # below the two bottom buses
    index = {"ap": 0, "an": 0}
    for c, kind in enumerate(COLUMNS):
        g = c + 1
        x = X[g]
        right = c < 4                      # left half puts its tracks right of the column, right half left

        # top plates: one strip a column, out over the dummy row on TopMetal2
        rect(cell, TM1, x + 1.0, Y[1] + 0.035, x + 4.11, Y[8] + 5.075)
        if kind in ("wp", "wn"):
            tv2(cell, x + 2.555, Y[8] + 2.555)
        else:
            tv2(cell, x + 2.555, Y[1] + 2.555)

        if kind in ("ap", "an"):
            net = "abp" if kind == "ap" else "abn"
            for k in range(8):
                name = f"{net}{index[kind]}"
                index[kind] += 1
                y = Y[k + 1] + 0.9 + 0.5 * k
                vx = x + 5.41 if right else x - 0.3
                tx = x + 5.71 + 0.45 + 0.5 * k if right else x - 0.6 - 0.45 - 0.5 * k
                cut(cell, 4, vx, y)
                rect(cell, METAL[4], min(vx, tx) - 0.15, y - 0.12, max(vx, tx) + 0.15, y + 0.12)
                cut(cell, 3, tx, y)
                rect(cell, METAL[3], tx - 0.1, low, tx + 0.1, y + 0.145)
                bottom.setdefault(name, []).append(snap(tx))
        else:
            # wrap bottom plates: the column's plates joined at their edges on Metal4, clear of the
            # top-plate strip. Joins on Metal5 coupled 0.45 fF a side more into the top plates than
            # the array's units see, and that excess does not follow the cmim corner as the trim does.
            for k in range(1, 8):
                low_via, high_via = Y[k] + 5.41, Y[k + 1] - 0.3
                for jx in (x - 0.3, x + 5.41):
                    cut(cell, 4, jx, low_via)
                    cut(cell, 4, jx, high_via)
                    rect(cell, METAL[4], jx - 0.15, low_via - 0.15, jx + 0.15, high_via + 0.15)
            net = "cwbp" if kind == "wp" else "cwbn"
            if c == 4:
                # joined to its twin across the gap between them
                rect(cell, METAL[5], X[g - 1] + 5.0, Y[1] + 1.0, x + 1.0, Y[1] + 4.0)
                continue
            y = Y[1] + 0.9
            vx = x + 5.41 if right else x - 0.3
            tx = x + 5.71 + 0.45 if right else x - 0.6 - 0.45
            cut(cell, 4, vx, y)
            rect(cell, METAL[4], min(vx, tx) - 0.15, y - 0.12, max(vx, tx) + 0.15, y + 0.12)
            cut(cell, 3, tx, y)
            rect(cell, METAL[3], tx - 0.1, low, tx + 0.1, y + 0.145)
            bottom.setdefault(net, []).append(snap(tx))

    # top-plate buses on TopMetal1, reached over the dummy rows on TopMetal2
    top_inner = Y[9] + 7.8
    top_outer = top_inner + 3.85
    bottom_inner = Y[0] - 2.7
    bottom_outer = bottom_inner - 3.85
    level = {"wn": top_inner, "wp": top_outer, "an": bottom_inner, "ap": bottom_outer}
    buses = {}
    for kind, y in level.items():
        cols = [c for c, k in enumerate(COLUMNS) if k == kind]
        xs = [X[c + 1] + 2.555 for c in cols]
        for c, cx in zip(cols, xs):
            from_y = Y[8] + 2.555 if kind in ("wp", "wn") else Y[1] + 2.555
            rect(cell, TM2, cx - 1.0, min(from_y, y) - 1.0, cx + 1.0, max(from_y, y) + 1.0)
            tv2(cell, cx, y)
        buses[TOP_NET[kind]] = (min(xs) - 1.0, max(xs) + 1.0, y)
        rect(cell, TM1, min(xs) - 1.0, y - 1.0, max(xs) + 1.0, y + 1.0)

    # dummy ring: both plates joined all round and tied together
    ring = [(g, 0) for g in range(GRID)] + [(GRID - 1, r) for r in range(1, GRID)] + \
           [(g, GRID - 1) for g in range(GRID - 2, -1, -1)] + [(0, r) for r in range(GRID - 2, 0, -1)]
    for (g0, r0), (g1, r1) in zip(ring, ring[1:]):
        a, b = (X[g0], Y[r0]), (X[g1], Y[r1])
        if r0 == r1:
            x0, x1 = min(a[0], b[0]), max(a[0], b[0])
            rect(cell, METAL[5], x0 + 5.0, a[1] + 1.0, x1 + 0.1, a[1] + 4.11)
            rect(cell, TM1, x0 + 4.5, a[1] + 1.0, x1 + 0.6, a[1] + 4.11)
        else:
            y0, y1 = min(a[1], b[1]), max(a[1], b[1])
            rect(cell, METAL[5], a[0] + 1.0, y0 + 5.0, a[0] + 4.11, y1 + 0.1)
            rect(cell, TM1, a[0] + 1.0, y0 + 4.5, a[0] + 4.11, y1 + 0.6)
    # tie: plates of the corner dummy out to the left, TopVia1 clear of the MIM
    rect(cell, METAL[5], X[0] - 4.0, Y[0] + 1.0, X[0], Y[0] + 4.11)
    rect(cell, TM1, X[0] - 4.0, Y[0] + 1.0, X[0] + 1.0, Y[0] + 4.11)
    tv1(cell, X[0] - 3.0, Y[0] + 2.555)
    dummy_tie = (X[0] - 3.0, Y[0] + 2.555)
    return cell, {"bottom": bottom, "low": low, "buses": buses, "dummy": dummy_tie}


CS = 20.6              # cs 640 fF
TRIM_CAP = 1.35        # wrap trim, 2.9 fF
TRIM_EXITS = ["vdd", "vss", "vrefp", "vrefn", "tmid", "ttap"]
INNER = {"tmid", "ttap"}
CF = 14.55             # cf1 320 fF
JOG = 0.5              # Metal4 pitch of the channel between the core and the array
FAN = 1.5              # fan-out runs of the side wires, wide apart because they run side by side
SIDE = {"p": ("sump", "outp", "cstp", "csbp", "cwtp", "cwbp"), "n": ("sumn", "outn", "cstn", "csbn", "cwtn", "cwbn")}


def up_to_m5(cell, x, y, metal):
    """Carries a core pin that ends at y up to Metal5, 0.5 um above the edge."""
    rect(cell, METAL[metal], x - 0.1, y - 0.2, x + 0.1, y + 0.645)
    stack(cell, metal, 5, x, y + 0.5)
    return y + 0.5


def m5_line(cell, x, y0, y1):
    rect(cell, METAL[5], x - 0.15, min(y0, y1) - 0.2, x + 0.15, max(y0, y1) + 0.2)


def tm1_landing(cell, x, y):
    """TopVia1 from a Metal5 line up to TopMetal1."""
    rect(cell, METAL[5], x - 0.41, y - 0.41, x + 0.41, y + 0.41)
    tv1(cell, x, y)
    rect(cell, TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def m4_jog(cell, x0, x1, y, ends):
    """A Metal4 run at y from x0 to x1 with Via4 at the given ends."""
    rect(cell, METAL[4], min(x0, x1) - 0.2, y - 0.12, max(x0, x1) + 0.2, y + 0.12)
    for x in ends:
        cut(cell, 4, x, y)


def draw(kit):
    cell = gdstk.Cell("int1_sc")
    core_cell, pins = core(kit)
    (cx0, cy0), (cx1, cy1) = core_cell.bounding_box()
    cell.add(gdstk.Reference(core_cell))
    top, bottom = pins["top"], pins["bottom"]

    # every pin that goes up is carried to Metal5 just above the core
    lifted = {net: up_to_m5(cell, x, cy1, metal) for net, (x, metal) in top.items()}

    # unit array, centred over the slices, with room for the side wires on its left
    arr, apins = array(kit)
    units = [top[f"ab{s}{i}"][0] for s in "pn" for i in range(16)]
    jogged = [f"ab{s}{i}" for s in "pn" for i in range(16)] + ["cwbp", "cwbn"]
    jog0 = cy1 + 1.3
    jog_y = {net: snap(jog0 + JOG * k) for k, net in enumerate(jogged)}
    fan0 = snap(jog0 + JOG * len(jogged) + 0.5)
    oy = snap(fan0 + FAN * 7 - apins["low"])
    (ax0, _), (ax1, _) = arr.bounding_box()
    ox = snap((min(units) + max(units)) / 2 - (ax0 + ax1) / 2)
    cell.add(gdstk.Reference(arr, (ox, oy)))

    # channel from the array's bottom-plate tracks to the slices
    for net in jogged:
        y = jog_y[net]
        xs = [ox + x for x in apins["bottom"][net]]
        for x in xs:
            rect(cell, METAL[3], x - 0.1, y - 0.145, x + 0.1, oy + apins["low"] + 0.2)
            cut(cell, 3, x, y)
        px = top[net][0]
        m5_line(cell, px, cy1 + 0.5, y)
        m4_jog(cell, min(xs + [px]), max(xs + [px]), y, [px])

    # side wires: each pin rises to a fan-out run above the channel and moves to a lane 3 um from
    # its neighbours, because side wires 1.1 um apart coupled 5 fF from csbp into cwtp
    order = {"p": ["cwtp", "csbp", "cstp", "outp", "sump", "vss", "ctbp"],
             "n": ["cwtn", "csbn", "cstn", "outn", "sumn", "ctbn"]}
    lane, start = {}, {}
    for side, nets in order.items():
        for k, net in enumerate(nets):
            x = snap(ox + ax0 - 1.5 - 3.0 * k) if side == "p" else snap(ox + ax1 + 1.5 + 3.0 * k)
            y = snap(fan0 + FAN * k)
            px = top[net][0]
            m5_line(cell, px, lifted[net], y)
            m4_jog(cell, px, x, y, [px, x])
            lane[net], start[net] = x, y
    assert max(lane[n] for n in order["p"]) < ox + ax0 - 1.0 and min(lane[n] for n in order["p"]) > max(top[n][0] for n in order["p"]) + 1.0
    assert min(lane[n] for n in order["n"]) > ox + ax1 + 1.0 and max(lane[n] for n in order["n"]) < min(top[n][0] for n in order["n"]) - 1.0

    # Cs and Cf1 of each side, mirrored about the array's axis, outside the side wires
    cs_unit, cf_unit = kit.pcell("cmim", w=CS, l=CS), kit.pcell("cmim", w=CF, l=CF)
    for side, sign in (("p", -1), ("n", 1)):
        sum_net, out_net, cst_net, csb_net, cwt_net, _ = SIDE[side]
        bus = apins["buses"][sum_net]
        bus_y = oy + bus[2]
        xs = [top[net][0] for net in SIDE[side][:5]] + [lane[net] for net in order[side]]
        if side == "p":
            edge = min(xs + [top["vss"][0]]) - 4.0
            cap_x = {"cf": edge - CF, "cs": edge - CS}
            near = edge                                   # cap edge that faces the wires
        else:
            edge = max(xs) + 4.0
            cap_x = {"cf": edge, "cs": edge}
            near = edge
        cf_y = snap(bus_y + 3.0)
        cs_y = snap(cf_y + CF + 3.0)
        cell.add(gdstk.Reference(cf_unit, (snap(cap_x["cf"]), cf_y)))
        cell.add(gdstk.Reference(cs_unit, (snap(cap_x["cs"]), cs_y)))
        toward = -sign                                    # from the caps toward the wires
        margin = near + toward * 0.3                      # in the plates' Metal5 margin

        # summing node: the array's bus runs out under cf1, which it joins on TopMetal1
        far = cap_x["cf"] + (1.0 if side == "p" else CF - 1.0)
        rect(cell, TM1, far, bus_y - 1.0, ox + (bus[0] if side == "p" else bus[1]), bus_y + 1.0)
        rect(cell, TM1, far, bus_y, far - sign * 4.0, cf_y + 3.0)
        px = lane[sum_net]
        m5_line(cell, px, start[sum_net], bus_y)
        tm1_landing(cell, px, bus_y)

        # cf1 bottom plate to the output
        y = cf_y + 4.0
        m4_jog(cell, margin, lane[out_net], y, [margin, lane[out_net]])
        m5_line(cell, lane[out_net], start[out_net], y)

        # cs bottom plate
        y = cs_y + 4.0
        m4_jog(cell, margin, lane[csb_net], y, [margin, lane[csb_net]])
        m5_line(cell, lane[csb_net], start[csb_net], y)

        # cs top plate, out over the bottom plate's margin to a TopVia1
        y = cs_y + 13.5
        landing = near + toward * 2.2
        rect(cell, TM1, near - toward * 2.0, y - 1.5, landing + toward * 0.82, y + 1.5)
        tm1_landing(cell, landing, y)
        m4_jog(cell, landing, lane[cst_net], y, [landing, lane[cst_net]])
        m5_line(cell, lane[cst_net], start[cst_net], y)

        # wrap top plates: the bus above the array runs out to the side wire
        wbus = apins["buses"][cwt_net]
        wy = oy + wbus[2]
        px = lane[cwt_net]
        rect(cell, TM1, px, wy - 1.0, ox + (wbus[0] if side == "p" else wbus[1]), wy + 1.0)
        m5_line(cell, px, start[cwt_net], wy)
        tm1_landing(cell, px, wy)

        # trim capacitor under the run, carried on out over its own lane's Metal5; TopMetal1 is
        # at least 1.64 um wide, more than the capacitor, so the run covers it
        ctb_net = "ctb" + side
        tx = lane[ctb_net]
        cell.add(gdstk.Reference(kit.pcell("cmim", w=TRIM_CAP, l=TRIM_CAP), (tx - TRIM_CAP / 2, wy - TRIM_CAP / 2)))
        rect(cell, TM1, min(tx, px) - 1.0, wy - 1.0, max(tx, px) + 1.0, wy + 1.0)
        m5_line(cell, tx, start[ctb_net], wy)

    # dummy ring to the left vss pin
    tx, ty = ox + apins["dummy"][0], oy + apins["dummy"][1]
    px = lane["vss"]
    m5_line(cell, px, start["vss"], ty)
    m4_jog(cell, px, tx, ty, [px, tx])

    # wrap trim below the core, each shared net straight up into the core's own pin
    exits = {net: bottom[net][0] for net in TRIM_EXITS}
    bx = round(SLOT * math.floor((min(exits.values()) - 19 * RES_PITCH) / SLOT), 3)
    trim_cell, up, inputs = trim(kit, {net: round(x - bx, 3) for net, x in exits.items()})
    by = snap(cy0 - 2.0 - max(y for _, y in up.values()))
    cell.add(gdstk.Reference(trim_cell, (bx, by)))
    for net, (x, y) in up.items():
        rect(cell, METAL[3], bx + x - 0.1, by + y - 0.2, bx + x + 0.1, cy0 + 0.2)

    # ports
    for net, (x, metal) in bottom.items():
        if net not in INNER:
            label(cell, metal, net, x, cy0 + 0.15)
    for net, (x, y) in inputs.items():
        label(cell, 4, net, bx + x, by + y)
    for net in ("sump", "sumn", "outp", "outn"):
        label(cell, 5, net, lane[net], start[net] + 1.0)
    return cell
