"""The wrap trim's ladder, its end drivers, the code inverses and the tap mux, below the core."""

import gdstk

from devices import METAL, SLOT, Row, cut, rect, snap, stack
from int1_core import CELLS, fill, free_slots, hook, mos, netlist, packed_bus, points, riser, subckt_devices, well

RES_PITCH = 4 * SLOT
RES_W = 0.5
ROW_GAP = 3.0            # from the tallest resistor to the nmos row's substrate tie


def resistors(path, subckt):
    return [(name, nets[0], nets[1], float(params["l"][:-1]))
            for name, nets, params in subckt_devices(path, subckt, ("XR",))]


def ladder(kit, cell):
    """The string in one row, end b on the left. Returns the tap risers {net: (x, y where it starts)}
    and the height of the row."""
    string = resistors(CELLS / "int1_sc.spice", "int1_sc")
    names = [f"Rtb{k}" for k in range(2)] + [f"Rt{k}" for k in range(16)]
    by_name = {name: (a, b, length) for name, a, b, length in string}
    if sorted(by_name) != sorted(names):
        raise RuntimeError(f"the ladder in the schematic is not the drawn one: {sorted(by_name)}")
    chain = [by_name[name] for name in names]
    centre = [(k + 0.5) * RES_PITCH for k in range(len(chain))]
    for x, (_, _, length) in zip(centre, chain):
        cell.add(gdstk.Reference(kit.pcell("rppd", w=RES_W, l=length, b=0), (x - RES_W / 2, 0)))

    # links between neighbours alternate between the heads' top and bottom contacts; each
    # is the net the two resistors share
    bottom_y = -0.28
    taps = {}
    top_of = lambda k: chain[k][2] + 0.28
    at_top = True
    for k in range(len(chain) - 1):
        shared = set(chain[k][:2]) & set(chain[k + 1][:2])
        if len(shared) != 1:
            raise RuntimeError(f"{names[k]} and {names[k + 1]} share no net")
        net = shared.pop()
        y = min(top_of(k), top_of(k + 1)) if at_top else bottom_y
        if at_top and top_of(k) != top_of(k + 1):
            raise RuntimeError(f"{names[k]} and {names[k + 1]} differ in length at a top link")
        rect(cell, METAL[1], centre[k] - 0.23, y - 0.15, centre[k + 1] + 0.23, y + 0.15)
        if net != "tbm":
            taps[net] = ((k + 1) * RES_PITCH, y)
        at_top = not at_top
    for end, k, x in (("trb", 0, 0.0), ("tra", len(chain) - 1, len(chain) * RES_PITCH)):
        y = bottom_y if end == "trb" else (top_of(k) if at_top else bottom_y)
        rect(cell, METAL[1], min(x, centre[k]) - 0.23, y - 0.15, max(x, centre[k]) + 0.23, y + 0.15)
        taps[end] = (x, y)
    for net, (x, y) in taps.items():
        stack(cell, 1, 3, x, y)
    return taps, max(length for _, _, length in chain) + 0.61


def trim(kit, columns):
    """The block and its pins. columns: {net: x} where a net leaves the block upward on Metal3,
    in the block's frame. Returns the cell, {net: (x, y)} of those exits at the block's top
    edge, and {net: (x, y)} of a point on each code input's track."""
    cell = gdstk.Cell("int1_trim")
    dev = netlist(CELLS / "int1_sc.spice", "int1_sc")
    taps, height = ladder(kit, cell)
    clash = [net for net, x in columns.items() for _, (tx, _) in taps.items() if abs(tx - x) < 2 * SLOT - 1e-6]
    if clash:
        raise RuntimeError(f"exits {clash} fall on the ladder's tap risers")
    keep = [x for x, _ in taps.values()] + list(columns.values())

    names = {name[1:] for name in dev if name.startswith("Mt") and not name.startswith(("Mtp", "Mtn"))}
    inverses = [f"ti{bit}" for bit in range(5)]
    tree = sorted({name[:-2] for name in names if name.startswith("tm")})
    order = inverses + tree + ["ta", "tb"]
    drawn = {f"{name}{half}{kind}" for name in tree for half in "ab" for kind in "np"}
    drawn |= {f"{name}{kind}" for name in inverses + ["ta", "tb"] for kind in "np"}
    if names != drawn:
        raise RuntimeError(f"the trim devices in the schematic are not the drawn ones: {sorted(names ^ drawn)}")

    def parts(kind):
        out = []
        for name in order:
            if name.startswith("tm"):
                out += [mos(dev, f"M{name}a{kind}"), mos(dev, f"M{name}b{kind}")]
            else:
                out.append(mos(dev, f"M{name}{kind}"))
        return out

    nrow = Row(kit, "n", snap(height + ROW_GAP), gap=0)
    fill(nrow, parts("n"), keep)
    prow = Row(kit, "p", 0, gap=0)
    fill(prow, parts("p"), keep)
    span = max(nrow.x, prow.x)
    ties = free_slots(nrow, 0.3, span - 0.3, keep)
    nrow.tap("vss", 0.0, span, [ties[0], ties[len(ties) // 2], ties[-1]])
    ties = free_slots(prow, 0.55, span - 0.25, keep)
    prow.tap("vdd", 0.3, span, [ties[0], ties[len(ties) // 2], ties[-1]])

    links = [(net, x) for net, (x, _) in taps.items()] + list(columns.items())
    bus = packed_bus(nrow.y + nrow.top + 1.0, points(nrow) + points(prow) + links)
    prow.y = snap(bus.y1 + 2.0)
    nrow.draw(cell)
    prow.draw(cell)
    reach = bus.wire(cell, [nrow, prow], [hook(bus, net, x) for net, x in links])
    well(cell, prow, 0.0, span + 0.3)

    for net, (x, y) in taps.items():
        riser(cell, x, y - 0.145, bus.tracks[net] + 0.145)
    top = snap(prow.y + prow.top + 1.35)
    exits = {}
    for net, x in columns.items():
        riser(cell, x, bus.tracks[net] - 0.145, top)
        exits[net] = (x, top)
    inputs = {f"trim{bit}": (min(reach[f"trim{bit}"]), bus.tracks[f"trim{bit}"]) for bit in range(5)}
    return cell, exits, inputs
