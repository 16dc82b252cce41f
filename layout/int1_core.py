import math
from pathlib import Path

import gdstk

from devices import METAL, NWELL, SLOT, TRACK, VIA, Bus, Mos, Row, cut, rect, snap

CELLS = Path(__file__).resolve().parent.parent / "cells"
UNITS = 16
PITCH = 17 * SLOT
WELL_GAP = 2.0           # NW.b1 asks 1.8 um of PWell between wells of different nets
PIN_PITCH = 2 * SLOT
SHARED = ["vdd", "ph1dd", "ph1db", "vrefp", "vrefn"]
# pin order from the vss pin outward: the wrap top plate beside vss and the summing node, never
# beside a plate that moves
SIDE = ["cwtp", "sump", "cstp", "outp", "csbp", "cwbp", "ctbp"]
QUIET = {"vss", "vdd", "vcm", "vcmi"}
SENSITIVE = {"sump", "sumn", "cstp", "cstn", "cwtp", "cwtn", "csm"}
BOTTOM = ["vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "ph1", "ph1d", "ph2", "ph2e", "rst",
          "wlev", "wcar", "vdd", "vss", "tmid", "ttap"]


def subckt_devices(path, subckt, kinds):
    """Each device line of a subcircuit whose name starts with one of kinds: (name, nets, params)."""
    inside = False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == subckt
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(kinds):
            params = dict(word.split("=") for word in words if "=" in word)
            yield words[0][1:], [word for word in words[1:] if "=" not in word], params


def netlist(path, subckt):
    devices = {}
    for name, nets, params in subckt_devices(path, subckt, ("XM", "XC")):
        devices[name] = (nets[:-1], float(params["w"][:-1]), float(params["l"][:-1]), int(params.get("ng", 1)))
    return devices


def mos(devices, name, nets=None, prefix=""):
    (d, g, s, _), w, l, ng = devices[name]
    nets = nets or {}
    pick = lambda net: nets.get(net, prefix + net if prefix and net not in ("vdd", "vss") else net)
    return Mos(prefix + name, w, l, ng, d=pick(d), g=pick(g), s=pick(s))


def fill(row, parts, keep, wells=None):
    """Place devices left to right so that none of their drop slots lands on a kept column.
    A string starts a new well island of that net."""
    for part in parts:
        if isinstance(part, str):
            if wells:
                row.x = wells[-1][2] + 0.3 + WELL_GAP
            wells.append([part, row.x, row.x])
            row.x += SLOT
            continue
        # a switched-capacitor node's drop keeps one slot clear of any kept riser: a sel riser
        # beside a sumn drop coupled 1.4 fF, which weighted its unit 4 % low
        reach_of = [(k + 1) * SLOT for k in range(3)]
        wide = [SLOT * 1.5 if part.nets[p] in SENSITIVE else 0.3 for p in "ABG"]
        while True:
            s = row.slot(row.x)
            hit = [r for r in keep for off, w in zip(reach_of, wide) if abs(r - (s + off)) < w]
            if not hit:
                break
            row.x = snap(row.x + SLOT)
        row.add(part)
        if wells is not None:
            wells[-1][2] = row.items[-1][7]


def reach(kit, kind, parts, keep, x, wells):
    trial = Row(kit, kind, 0, gap=0)
    trial.x = x
    fill(trial, parts, keep, [list(w) for w in wells] if wells is not None else None)
    return trial.x


def arrange(kit, row, left, middle, right, keep, end, wells=None):
    """Left group from the row's start, right group ending at end, middle group centred
    between them."""
    fill(row, left, keep, wells)
    x = end
    while reach(kit, row.kind, right, keep, x, wells) > end:
        x = snap(x - max(SLOT, reach(kit, row.kind, right, keep, x, wells) - end))
    width = reach(kit, row.kind, middle, keep, row.x, wells) - row.x
    centred = max(row.x, snap((row.x + x - width) / 2))
    while centred > row.x and reach(kit, row.kind, middle, keep, centred, wells) > x:
        centred = max(row.x, snap(centred - SLOT))
    if reach(kit, row.kind, middle, keep, centred, wells) > x:
        raise RuntimeError(f"the middle of the {row.kind} row does not fit between {row.x:.2f} and {x:.2f}, width {width:.2f}")
    row.x = centred
    fill(row, middle, keep, wells)
    row.x = x
    fill(row, right, keep, wells)


def used(row):
    xs = {round(x, 3) for item in row.items for x in item[6]}
    return xs | {round(x, 3) for tap in row.taps for x in tap[3]}


def points(row):
    out = [(item[0].nets[part], x) for item in row.items for part, x in zip("ABG", item[6]) if item[0].nets[part]]
    return out + [(tap[0], x) for tap in row.taps for x in tap[3]]


def free_slots(row, x0, x1, keep):
    taken = used(row) | {round(x, 3) for x in keep}
    start = math.ceil(round(x0 / SLOT, 6))
    return [round(k * SLOT, 3) for k in range(start, int(x1 / SLOT) + 1) if round(k * SLOT, 3) not in taken]


def twin(net):
    for p, n in (("bootp.", "bootn."), ("shortp.", "shortn.")):
        if net.startswith(p):
            return n + net[len(p):]
    return net[:-1] + "n" if net in SIDE + ["vinp"] else None


def packed_bus(y0, drops, fixed=()):
    """Tracks shared by nets whose spans do not overlap. A p-side net and its n-side twin take
    one track, so both halves see the same neighbours, and a sensitive net gets only quiet
    neighbours where their spans overlap."""
    spans = {}
    for net, x in list(drops) + [(net, x) for net, lo, hi in fixed for x in (lo, hi)]:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    groups, taken = [], set()
    for net in sorted(spans, key=lambda n: twin(n) is None):
        other = twin(net)
        if net in taken:
            continue
        if other in spans and (spans[other][0] - spans[net][1] >= 1.0 or spans[net][0] - spans[other][1] >= 1.0):
            groups.append([net, other])
        else:
            groups.append([net])
        taken.update(groups[-1])

    def fits(k, net):
        lo, hi = spans[net]
        if k < len(lines) and any(lo - 1.0 < h and l - 1.0 < hi for l, h, _ in lines[k]):
            return False
        for j in (k - 1, k + 1):
            for l, h, other in lines[j] if 0 <= j < len(lines) else []:
                loud = (net in SENSITIVE and other not in QUIET) or (other in SENSITIVE and net not in QUIET)
                if loud and lo < h and l < hi:
                    return False
        return True

    lines, tracks = [], {}
    for group in sorted(groups, key=lambda g: min(spans[n] for n in g)):
        k = next(k for k in range(len(lines) + 2) if all(fits(k, net) for net in group))
        lines += [[] for _ in range(k + 1 - len(lines))]
        for net in group:
            lines[k].append(spans[net] + (net,))
            tracks[net] = snap(y0 + TRACK * k)
    bus = Bus(y0, [])
    bus.tracks = tracks
    bus.y1 = snap(y0 + TRACK * (len(lines) - 1))
    return bus


def riser(cell, x, y0, y1):
    y0, y1 = sorted((y0, y1))
    rect(cell, METAL[3], x - 0.1, y0, x + 0.1, y1)


def hook(bus, net, x):
    return (net, x, bus.tracks[net], 3, 3)


def well(cell, row, x0, x1):
    rect(cell, NWELL, x0, row.y - 0.31, x1, row.y + row.top + 1.35)


def capacitor(kit, cell, size, cx, cy, side, top_y, bottom_y):
    """A cmim with a Metal5 tab on its bottom plate and a TopMetal1 tab on its top plate, both
    brought down to Via4 on one side (+1 right, -1 left). Returns the x of the two Via4."""
    cell.add(gdstk.Reference(kit.pcell("cmim", w=size, l=size), (cx, cy)))
    edge = cx + size if side > 0 else cx
    at = lambda d: edge + side * d
    rect(cell, METAL[5], at(0.5), bottom_y - 0.3, at(1.6), bottom_y + 0.3)
    cut(cell, 4, at(1.25), bottom_y)
    rect(cell, METAL[6], at(-1.0), top_y - 0.85, at(4.6), top_y + 0.85)
    rect(cell, VIA[5], at(3.39), top_y - 0.21, at(3.81), top_y + 0.21)
    rect(cell, METAL[5], at(3.2), top_y - 0.31, at(4.6), top_y + 0.31)
    cut(cell, 4, at(4.3), top_y)
    return at(4.3), at(1.25)


def strap(cell, x0, x1, y):
    rect(cell, METAL[4], min(x0, x1) - 0.25, y - 0.15, max(x0, x1) + 0.25, y + 0.15)


def int1_slice(kit):
    """One unit's latch and drivers in two row pairs, PITCH wide, abutting its neighbours."""
    cell = gdstk.Cell("int1_slice")
    dev = netlist(CELLS / "int1_sc.spice", "int1_slice")
    # columns
    sel, lq, lqb, abp, abn, tap = 4 * SLOT, 8 * SLOT, 12 * SLOT, 4 * SLOT, 13 * SLOT, 16 * SLOT
    shared = {"A": ["ph1dd", "ph1db", "vdd", "vss"], "B": ["vrefp", "vrefn", "vdd", "vss"]}


    # two row pairs
    # the ties run 0.05 um past both edges so that neighbouring slices join them into one
    # strip; Row insets their Metal1 by 0.05 um, which would leave a 0.1 um gap
    bands, y = {}, 2.15
    for band, nmos, pmos, keep in (("A", "bn ln mn kn", "bp lp mp kp", [sel]), ("B", "jn apn ann", "jp app anp", [lq, lqb])):
        lower = Row(kit, "n", y, gap=0)
        fill(lower, [mos(dev, "M" + name) for name in nmos.split()], keep)
        lower.tap("vss", -0.05, PITCH + 0.05, [tap])
        upper = Row(kit, "p", 0, gap=0)
        fill(upper, [mos(dev, "M" + name) for name in pmos.split()], [lq, lqb] if band == "A" else [abp, abn])
        upper.tap("vdd", -0.05, PITCH + 0.05, [tap])
        fixed = [(net, 0.25, PITCH - 0.25) for net in shared[band]]
        risers = {"A": [("sel", sel), ("lq", lq), ("lqb", lqb)], "B": [("lq", lq), ("lqb", lqb), ("abp", abp), ("abn", abn)]}[band]
        bus = packed_bus(y + lower.top + 1.0, points(lower) + points(upper) + risers, fixed)
        upper.y = snap(bus.y1 + 2.0)
        lower.draw(cell)
        upper.draw(cell)
        bus.wire(cell, [lower, upper], [hook(bus, net, x) for net, x in risers])
        for net in shared[band]:
            rect(cell, METAL[4], 0, bus.tracks[net] - 0.12, PITCH, bus.tracks[net] + 0.12)
        well(cell, upper, -0.35, PITCH + 0.35)
        bands[band] = bus
        y = snap(upper.y + upper.top + 1.35 + 0.6 + 2.15)

    # risers
    top = snap(upper.y + upper.top + 1.35)
    riser(cell, sel, 0, bands["A"].tracks["sel"] + 0.145)
    for net, x in (("lq", lq), ("lqb", lqb)):
        riser(cell, x, bands["A"].tracks[net] - 0.145, bands["B"].tracks[net] + 0.145)
    for net, x in (("abp", abp), ("abn", abn)):
        riser(cell, x, bands["B"].tracks[net] - 0.145, top)
    tracks = {(band, net): bands[band].tracks[net] for band in bands for net in shared[band]}
    return cell, {"sel": sel, "abp": abp, "abn": abn, "top": top, "tracks": tracks}


def bootsw(dev, name, nets):
    """Nmos, pmos on the boosted well and pmos on vdd of one bootstrapped switch."""
    make = lambda key: mos(dev, key, nets, name + ".")
    return [make(k) for k in ("Ms", "Min", "Mbot", "Moffc", "Moff", "Mctln")], [make("Mtop"), make("Mon")], [make("Mctlp")]


def core(kit):
    """The cell and its pins, {edge: {net: (x, metal)}} for the edges "top" and "bottom"; the
    right-hand vss pin at the top edge is in "top_extra"."""
    cell = gdstk.Cell("int1_core")
    unit, info = int1_slice(kit)
    dev = netlist(CELLS / "int1_sc.spice", "int1_sc")
    boot = netlist(CELLS / "bootsw.spice", "bootsw")
    switches = {
        "bootp": {"in": "vinp", "out": "csbp", "clk": "ph2", "clkb": "ph2b"},
        "shortp": {"in": "csbp", "out": "csm", "clk": "ph1dd", "clkb": "ph1db"},
        "shortn": {"in": "csbn", "out": "csm", "clk": "ph1dd", "clkb": "ph1db"},
        "bootn": {"in": "vinn", "out": "csbn", "clk": "ph2", "clkb": "ph2b"},
    }
    parts = {name: bootsw(boot, name, nets) for name, nets in switches.items()}
    get = lambda names: [mos(dev, "M" + name) for name in names.split()]

    # columns
    lanes_left = [round((36 + k) * SLOT, 3) for k in range(6)]
    start = lanes_left[-1] + 2 * SLOT
    x0 = start + 30 * SLOT
    x1 = round(x0 + UNITS * PITCH, 3)
    shared_left = {net: round(x0 - SLOT * (k + 1), 3) for k, net in enumerate(SHARED)}
    side_left = {net: round(x0 - SLOT * (len(SHARED) + 1) - PIN_PITCH * (len(SIDE) - 1 - k), 3) for k, net in enumerate(SIDE)}
    side_left["vss"] = round(min(side_left.values()) - PIN_PITCH, 3)
    shared_right = {net: round(x1 + SLOT * (k + 1), 3) for k, net in enumerate(SHARED)}
    mirror = {net: net[:-1] + "n" for net in SIDE}
    side_right = {mirror[net]: round(x1 + SLOT * (len(SHARED) + 1) + PIN_PITCH * (len(SIDE) - 1 - k), 3) for k, net in enumerate(SIDE)}
    side_right["vss"] = round(max(side_right.values()) + PIN_PITCH, 3)
    end = max(max(side_right.values()) + 2 * SLOT, round(x0 + x1 - start, 3))
    lanes_right = [round(end + SLOT * (k + 2), 3) for k in range(6)]
    sels = [round(x0 + k * PITCH + info["sel"], 3) for k in range(UNITS)]
    columns = list(shared_left.values()) + list(side_left.values()) + list(shared_right.values()) + list(side_right.values())
    keep = sels + columns

    # lower rows, the n side mirroring the p side about the slices' centre
    nrow = Row(kit, "n", 2.15, gap=0)
    nrow.x = start
    # the wrap drivers sit beside the latch: wq and wqb first ran 60 fF of wiring out to them,
    # which held the wrap plates 0.3 ns behind the array at ss_cold
    arrange(kit, nrow, parts["bootp"][0] + parts["shortp"][0] + get("stip stsp rsp wtip wtsp ropn"),
            get("i2n i1dn i1fn irn wcn wvn wtn wq2n wqcn wqhn wqan wqbn wq1n tpmn tptn wdpn wk1n wk2n wdnn tnmn tntn wqb2n wqbcn wqbhn wqban wqbbn wqb1n"),
            get("ronn wtsn wtin rsn stsn stin") + parts["shortn"][0] + parts["bootn"][0], keep, x0 + x1 - start)
    nend = nrow.x
    prow = Row(kit, "p", 0, gap=0)
    prow.x = x0 - 2 * SLOT
    wells = []
    arrange(kit, prow, ["bootp.top"] + parts["bootp"][1] + ["shortp.top"] + parts["shortp"][1]
            + ["vdd"] + parts["bootp"][2] + parts["shortp"][2] + get("ropp"),
            get("i2p i1dp i1fp irp wcp wvp wtp wq2p wqcp wqhp wqap wqbp wq1p tpmp tptp wdpp wk1p wk2p wdnp tnmp tntp wqb2p wqbcp wqbhp wqbap wqbbp wqb1p"),
            get("ronp") + parts["shortn"][2] + parts["bootn"][2]
            + ["shortn.top"] + parts["shortn"][1] + ["bootn.top"] + parts["bootn"][1], keep, x1 + 2 * SLOT - 0.3, wells)
    span = max(nend, wells[-1][2] + 0.3)
    if span > lanes_right[0] - SLOT:
        raise RuntimeError(f"lower rows reach {span:.2f}, past the right lanes at {lanes_right[0]:.2f}")

    ties = free_slots(nrow, start, span - 0.3, keep)
    nrow.tap("vss", start - 0.3, span, [ties[0], ties[len(ties) // 2], ties[-1]])
    for net, a, b in wells:
        slots = free_slots(prow, a + 0.55, b - 0.25, keep)
        prow.tap(net, a + 0.3, b, [slots[0]] if net != "vdd" else [slots[0], slots[len(slots) // 2], slots[-1]])

    # bottom pins
    bottom = {}
    candidates = free_slots(nrow, start, span, keep)
    drops = points(nrow) + points(prow)
    for net in BOTTOM:
        xs = [x for n, x in drops if n == net]
        centre = x0 + x1 - bottom["vinp"] if net == "vinn" else sum(xs) / len(xs)
        taken = sels + list(bottom.values())
        x = min((c for c in candidates if all(abs(c - t) >= PIN_PITCH - 1e-6 for t in taken)), key=lambda c: abs(c - centre))
        bottom[net] = x

    # capacitors and their lanes
    column = {"bootp": (-1, 0), "shortp": (-1, 1), "qp": (-1, 2), "bootn": (1, 0), "shortn": (1, 1), "qn": (1, 2)}
    plates = {name: [name + "." + net for net in boot["Cb"][0]] for name in switches}
    plates.update(qp=dev["Cqp"][0], qn=dev["Cqn"][0])
    sizes = {name: boot["Cb"][1] if name in switches else dev["Cqp"][1] for name in column}
    lanes = {}
    for name, (side, k) in column.items():
        pool = lanes_left if side < 0 else lanes_right[::-1]
        for net, x in zip(plates[name], pool[2 * k:2 * k + 2]):
            lanes.setdefault(net, []).append((x, name))

    links = [(net, x) for net, x in bottom.items()]
    links += [(net, x) for net, x in list(shared_left.items()) + list(shared_right.items())]
    links += [(net, x) for net, x in list(side_left.items()) + list(side_right.items())]
    links += [(net, x) for net, entries in lanes.items() for x, _ in entries]

    bus = packed_bus(nrow.y + nrow.top + 1.0, drops + links)
    prow.y = snap(bus.y1 + 2.0)
    nrow.draw(cell)
    prow.draw(cell)
    bus.wire(cell, [nrow, prow], [hook(bus, net, x) for net, x in links])
    for net, a, b in wells:
        well(cell, prow, a, b + 0.3)

    # the lower capacitors sit below the bus, the upper ones reach above it for their tabs
    big = boot["Cb"][1]
    heights = [0.6, max(0.6 + big + 2.0, bus.y1 + 5.0 - big)]
    heights.append(heights[1] + big + 2.0)
    for name, (side, k) in column.items():
        size, cy = sizes[name], heights[k]
        cx = 0.6 if side < 0 else lanes_right[-1] + 2 * SLOT + 4.6
        spots = [cy + 1.0 + 0.5 * k for k in range(int((size - 2.0) / 0.5) + 1)]
        spots = [y for y in spots if not bus.y0 - 1.5 < y < bus.y1 + 1.5]
        if not spots or spots[-1] - spots[0] < 2.5:
            raise RuntimeError(f"the bus leaves no room for the tabs of {name}")
        bottom_y, top_y = spots[0], spots[-1]
        via_top, via_bottom = capacitor(kit, cell, size, cx, cy, -side, top_y, bottom_y)
        for net, y, via in ((plates[name][0], top_y, via_top), (plates[name][1], bottom_y, via_bottom)):
            x = next(x for x, owner in lanes[net] if owner == name)
            strap(cell, via, x, y)
            cut(cell, 3, x, y)
            ends = sorted((y, bus.tracks[net]))
            riser(cell, x, ends[0] - 0.145, ends[1] + 0.145)

    # slices
    base = snap(prow.y + prow.top + 1.35 + 0.6)
    for k in range(UNITS):
        cell.add(gdstk.Reference(unit, (round(x0 + k * PITCH, 3), base)))
    top = snap(base + info["top"])

    left = {**side_left, **shared_left}
    right = {**side_right, **shared_right}
    for (band, net), y in info["tracks"].items():
        ty = base + y
        rect(cell, METAL[4], left[net] - 0.25, ty - 0.12, x0 + 0.3, ty + 0.12)
        rect(cell, METAL[4], x1 - 0.3, ty - 0.12, right[net] + 0.25, ty + 0.12)
        for x in (left[net], right[net]):
            cut(cell, 3, x, ty)
            rect(cell, METAL[3], x - 0.1, ty - 0.145, x + 0.1, ty + 0.145)
    for group in (shared_left, shared_right):
        for net, x in group.items():
            highest = max(base + y for (band, n), y in info["tracks"].items() if n == net)
            riser(cell, x, bus.tracks[net] - 0.145, highest + 0.145)

    # pins
    (_, floor), (_, ceiling) = cell.bounding_box()
    if abs(ceiling - top) > 1e-6:
        raise RuntimeError(f"something reaches above the slices: {ceiling} > {top}")
    for net, x in bottom.items():
        riser(cell, x, floor, bus.tracks[net] + 0.145)
    for x in sels:
        riser(cell, x, floor, base + 0.3)
    for group in (side_left, side_right):
        for net, x in group.items():
            riser(cell, x, bus.tracks[net] - 0.145, top)

    pins = {"top": {}, "bottom": {net: (x, 3) for net, x in bottom.items()}}
    pins["bottom"].update({f"sel{k}": (x, 3) for k, x in enumerate(sels)})
    pins["top"].update({net: (x, 3) for net, x in side_left.items() if net != "vss"})
    for k in range(UNITS):
        pins["top"][f"abp{k}"] = (round(x0 + k * PITCH + info["abp"], 3), 3)
        pins["top"][f"abn{k}"] = (round(x0 + k * PITCH + info["abn"], 3), 3)
    pins["top"].update({net: (x, 3) for net, x in side_right.items() if net != "vss"})
    pins["top"]["vss"] = (side_left["vss"], 3)
    pins["top_extra"] = {"vss": (side_right["vss"], 3)}
    return cell, pins
