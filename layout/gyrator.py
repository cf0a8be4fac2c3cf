import os
import sys
from pathlib import Path

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path[:0] = [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402,F401  the PCell library needs it
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))
from gyrator import netlist  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "NWell": (31, 0), "Metal4.label": (50, 25)}
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

PITCH = 0.6       # Metal3 tracks and Metal4 spines
CAP_PITCH = 1.5   # tracks under the capacitor via stacks
STACK = 0.9       # unit pitch in the long NMOS stacks
DRAIN_BUS = 2.0   # from the right end of a stack's longest unit to its first drain bus
SOURCE_BUS = 1.4  # from the left end of a stack's units to its first source bus
TIE_EVERY = 10    # stack units between substrate ties, about 10 um against LU.b's 20 um
GAP = 3.0         # between groups, over the 1.8 um NWell space of unlike nets
SPACE = 2.0       # between a part and a channel

# FLOOR PLAN
# Row groups from left to right, each (body, lower row, upper row) at one x. A list is drawn as one PCell a
# device, fingers and all. A tuple is a quad of a pair in common centroid, BAAB in the lower row under ABBA
# in the upper one, one single-finger device a place and a dummy at each end. Body None is an NMOS group on
# the substrate. Each OTA's sinks stand under its input pair to keep the folding nodes short, paired sinks
# in two columns with the drains between. Each tail mirror is a pair interdigitated (tbbt... under bttb...)
# in two rows of its own above its OTA's, so it moves no folding node, ncas or load.


def mirror(pieces):
    """The tail mirror's two rows, pieces of xmpt and xmpb in each."""
    count = {"t": 0, "b": 0}

    def name(kind):
        count[kind] += 1
        return f"xmp{kind}_{count[kind]}"
    return tuple(tuple(name(pattern[place % 4]) for place in range(pieces)) for pattern in ("tbbt", "bttb"))


INPUT = ("xmp2_1", "xmp1_1", "xmp1_2", "xmp2_2"), ("xmp1_3", "xmp2_3", "xmp2_4", "xmp1_4")
SENSE_P = ("xmsp2_1", "xmsp1_1", "xmsp1_2", "xmsp2_2"), ("xmsp1_3", "xmsp2_3", "xmsp2_4", "xmsp1_4")
SENSE_N = ("xmsn2_1", "xmsn1_1", "xmsn1_2", "xmsn2_2"), ("xmsn1_3", "xmsn2_3", "xmsn2_4", "xmsn1_4")
FOLD = ("xmfp_1", "xmfp_2", "xmfp_3", "xmfp_4"), ("xmfn_1", "xmfn_2", "xmfn_3", "xmfn_4")
OTA = {"rows": [("vdd", ["xmpr"], ["xmsp", "xmsn"]), ("sensep", *SENSE_P), ("sensen", *SENSE_N), ("tail", *INPUT),
                (None, ["xmcp", "xmcn", "xmnc2"], []), ("vdd", ["xmpc"], ["xmlp", "xmln"]),
                ("loadp", ["xmkp"], []), ("loadn", ["xmkn"], [])],
       "mirror": [("vdd", *mirror(16))],
       "sinks": [FOLD, (("xmtp_1", "xmtp_2"), ("xmtn_1", "xmtn_2")), (("xmnr_1", "xmnr_2"), ("xmnt",))]}
OTA_DAMP = {"rows": [("tail", *INPUT), (None, ["xmcp", "xmcn", "xmnc2"], []),
                     ("vdd", ["xmpr", "xmpc", "xmlp", "xmln"], []), ("loadp", ["xmkp"], []),
                     ("loadn", ["xmkn"], [])],
            "mirror": [("vdd", *mirror(8))],
            "sinks": ["xmfp", "xmfn", "xmnr"]}
REPLICA = {"rows": [("vtail", ["xmvp"], []), ("vdd", ["xmvt"], [])], "sinks": ["xmvd_1", "xmvd_2", "xmvs_1", "xmvs_2"]}
PLAN = {"x1": OTA, "x2": OTA, "x3": OTA_DAMP, "": REPLICA}
BIAS = "xmnc1"  # of each OTA, 200 um long
# Bank, its cascodes and vcm replica at the left, bias stack and OTAs at the right, node B below and node A above
COLUMNS = [["bank", ("",)], ["bias", ("x2",), ("x3",), ("x1",)]]
# Each node's two spines stand between vss lines (GUARD is an extra vss spine), and in every channel but the
# left column's the two tracks of a node share one span between two vss guard tracks, so both nets of a node
# see the same neighbours.
GUARD = "guard"
SPINES = ["vdd", "vss", "ap", "an", GUARD, "bpp", "bpn", GUARD, "ib"]
PAIRS = [("ap", "an"), ("bpp", "bpn")]
SLOW = {"foldp", "foldn", "ncas", "loadp", "loadn"}  # internal nodes of the cascodes at 1 nA
ARRAY = ["gp", "f1a", "f2a", "f2b", "f1b", "gn"]  # after xca for node A and xcb for node B


# NETLIST
def microns(value):
    return float(value.rstrip("u"))


def grid(value):
    return round(value / 0.005) * 0.005


def subcircuits(text):
    """{name: (ports, {element: (nets, model, params)})} of a SPICE text."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, found[words[1]] = words[1], (words[2:], {})
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            found[name][1][words[0]] = (nets[:-1], nets[-1], params)
    return found


CIRCUITS = subcircuits(netlist())
for name in ("ota", "ota_damp"):
    CIRCUITS |= subcircuits((ROOT / f"circuits/{name}.sp").read_text())
PORTS, GYRATOR = CIRCUITS["gyrator"]


def check_plan():
    """Stops on a device that the floor plan places but the netlists lack."""
    wanted = [("", f"xc{node}{unit}") for node in "ab" for unit in ARRAY]
    for instance, plan in PLAN.items():
        names = [name for _, *halves in plan["rows"] + plan.get("mirror", []) for half in halves for name in half]
        names += [name for entry in plan["sinks"] for name in ((entry,) if isinstance(entry, str) else sum(entry, ()))]
        if instance:
            if instance not in GYRATOR:
                sys.exit(f"layout/gyrator.py: the floor plan places {instance}, which circuits/gyrator.sp lacks")
            names.append(BIAS)
        wanted += [(instance, name) for name in names]
    for instance, name in wanted:
        cell = GYRATOR[instance][1] if instance else "gyrator"
        if name not in CIRCUITS[cell][1]:
            where = f"{instance} ({cell})" if instance else "gyrator"
            sys.exit(f"layout/gyrator.py: the floor plan places {name} in {where}, "
                     f"but circuits/{cell}.sp has no instance of that name")


def transistors(instance):
    """The MOS of one instance, nets named from the top: {name: (d, g, s, b, model, w, l, ng)}, and its renaming."""
    if instance:
        ports, elements = CIRCUITS[GYRATOR[instance][1]]
        rename = dict(zip(ports, GYRATOR[instance][0]))
    else:
        elements, rename = GYRATOR, {net: net for net in PORTS}
    found = {}
    for name, (terminals, model, params) in elements.items():
        if model.startswith("sg13_lv"):
            d, g, s, b = (rename.get(net, f"{instance}.{net}") for net in terminals)
            found[name] = (d, g, s, b, model, microns(params["w"]), microns(params["l"]), int(params.get("ng", 1)))
    return found, lambda net: rename.get(net, f"{instance}.{net}")


# DRAWING
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gyrator")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def pcell(cell, name, trans, **params):
    made = layout.create_cell(name, "SG13_dev", {key: f"{value:.3f}u" if isinstance(value, float) else value
                                                 for key, value in params.items()})
    cell.insert(db.DCellInstArray(made.cell_index(), trans))
    return made


def boxes(cell, name):
    return sorted({(shape.dbox.left, shape.dbox.bottom, shape.dbox.right, shape.dbox.top)
                   for shape in cell.shapes(layer[name]).each()})


def via(cell, x, y, lower, upper, pad=0.0):
    """Cuts from metal lower to metal upper at (x, y), with square pads on the metals between."""
    for metal in range(lower, upper):
        box(cell, f"Via{metal}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad and metal + 1 < upper:
            box(cell, METALS[metal + 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def vertical(cell, metal, x, y1, y2, width=0.2):
    """A segment whose ends cover a cut by 0.05 um."""
    box(cell, metal, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)


def place(parent, part, trans):
    """Places a part and dissolves it, leaving its PCells as instances in the parent."""
    parent.insert(db.DCellInstArray(part.cell_index(), trans)).flatten(1)
    layout.delete_cell(part.cell_index())


# TRANSISTOR ROWS
def mos(cell, device, x, w, ng):
    """One PCell, fingers joined by poly above the channel. Returns its right edge, terminals (x, y, net) and top."""
    d, g, s, _body, model, _w, l, _ng = device
    made = pcell(cell, "pmos" if "pmos" in model else "nmos", db.DTrans(x, 0.0), w=w, l=l, ng=ng)
    columns = sorted({(left, right): top_ for left, _, right, top_ in boxes(made, "Metal1")}.items())
    fingers = boxes(made, "GatPoly")
    active = max(shape[3] for shape in boxes(made, "Activ"))
    terminals = []
    for index, ((left, right), top_) in enumerate(columns):
        centre = x + (left + right) / 2
        box(cell, "Metal1", centre - 0.105, top_ - 0.45, centre + 0.105, top_)  # 0.09 um2 on a short column
        terminals.append((centre, top_ - 0.145, d if index % 2 else s))
    box(cell, "GatPoly", x + fingers[0][0], active + 0.1, x + fingers[-1][2], active + 0.6)
    middle = fingers[len(fingers) // 2]
    centre = x + (middle[0] + middle[2]) / 2
    box(cell, "Cont", centre - 0.08, active + 0.27, centre + 0.08, active + 0.43)
    box(cell, "Metal1", centre - 0.15, active + 0.2, centre + 0.15, active + 0.5)
    terminals.append((centre, active + 0.35, g))
    return x + made.dbbox().right, terminals, made.dbbox().top


def single(found, name):
    """A device that the layout draws apart from its neighbours, which must be one finger in the netlist."""
    if found[name][7] != 1:
        sys.exit(f"layout/gyrator.py: {name} is drawn as single-finger devices, so each must be its own "
                 f"instance, but the netlist gives it ng={found[name][7]}")
    return found[name]


def group(cell, found, rename, body, names, x):
    """A well, or the substrate, with its devices and a tie strip under them. Returns the right edge and terminals."""
    if isinstance(names, tuple):
        first = single(found, names[0])
        dummy = (rename(body),) * 4 + first[4:]
        devices = [dummy] + [single(found, name) for name in names] + [dummy]
    else:
        devices = [found[name] for name in names]
    terminals, right, reach = [], x + 1.2, 0.0
    for device in devices:
        if body:
            assert device[3] == rename(body), device
        right, more, height = mos(cell, device, right, device[5], device[7])
        terminals += more
        reach = max(reach, height)
        right += 0.8
    right -= 0.8
    if body:
        pcell(cell, "ntap1", db.DTrans(x, -2.2), w=right - x, l=1.0)
        box(cell, "NWell", x - 0.5, -2.7, right + 0.5, reach)
        terminals.append((x + 0.5, -1.7, rename(body)))
    else:
        pcell(cell, "ptap1", db.DTrans(x, -1.4), w=right - x, l=0.5)
        box(cell, "Metal1", x + 0.07, -1.3, right - 0.07, -1.0)
        terminals.append((x + 0.5, -1.15, "vss"))
    return right, terminals


def rows(instances, key="rows"):
    """The lower and upper rows of one block, its OTAs side by side. Returns the cells and their terminals."""
    cells = {half: layout.create_cell(f"row_{half}") for half in ("lower", "upper")}
    terminals, x = {half: [] for half in cells}, 0.0
    for instance in instances:
        found, rename = transistors(instance)
        for body, *halves in PLAN[instance][key]:
            right = x
            for (half, cell), names in zip(cells.items(), halves):
                if names:
                    end, more = group(cell, found, rename, body, names, x)
                    terminals[half] += more
                    right = max(right, end)
            x = right + GAP
    # A substrate tie and vss rail along the outer edge of each row, outside every well
    for half, cell in cells.items():
        pcell(cell, "ptap1", db.DTrans(-1.5, -4.0), w=x + 1.5, l=0.5)
        box(cell, "Metal1", -1.43, -3.9, x - 0.07, -3.6)
        terminals[half].append((-1.0, -3.75, "vss"))
    return cells, terminals


# LONG NMOS STACKS
def stack(cell, units, x, y, drains=(), sources=()):
    """Units (d, g, s, w, l) one above the other, gates on Metal2 straps across, drains on Metal2 buses at the
    right, sources on vss on a Metal1 strap at the left and other sources on Metal2 buses at the left, between
    the strap and the units; a dummy has no drain. The buses of the nets in drains and sources come first, in
    that order, even if no unit uses them. Returns (x, lowest y, net) of each line."""
    gates = sorted({g for d, g, *_ in units if d})
    drains = list(drains) + sorted({d for d, *_ in units if d} - set(drains))
    sources = list(sources) + sorted({s for d, _, s, *_ in units if d and s != "vss"} - set(sources))
    longest = max(l for *_, l in units)
    at_gate = {net: x + 10 + 8 * index for index, net in enumerate(gates)}
    at_drain = {net: x + longest + DRAIN_BUS + 2 * PITCH * index for index, net in enumerate(drains)}
    at_source = {net: x - SOURCE_BUS - 2 * PITCH * index for index, net in enumerate(sources)}
    strap = min(at_source.values()) - 2 * PITCH if sources else x + 0.15  # on the source contacts if all on vss
    lowest, bottom = {}, y
    for index, (d, g, s, w, l) in enumerate(units):
        assert w <= 0.16, "the gate contacts sit above a channel narrower than the source and drain contacts"
        if index % TIE_EVERY == 0:
            pcell(cell, "ptap1", db.DTrans(x, y), w=longest + 0.74, l=0.5)
            box(cell, "Metal1", strap - 0.08, y + 0.1, x + longest + 0.6, y + 0.4)
            y += 1.2
        pcell(cell, "nmos", db.DTrans(x, y), w=w, l=l, ng=1)
        gate = at_gate[g] if d else x + l / 2
        box(cell, "GatPoly", gate - 0.15, y + 0.3, gate + 0.15, y + 0.6)
        box(cell, "Cont", gate - 0.08, y + 0.37, gate + 0.08, y + 0.53)
        if d:
            box(cell, "Metal1", gate - 0.15, y + 0.3, gate + 0.15, y + 0.6)
            via(cell, gate, y + 0.45, 1, 2)
            box(cell, "Metal1", x + l + 0.51, y + 0.02, at_drain[d] + 0.15, y + 0.28)
            via(cell, at_drain[d], y + 0.15, 1, 2)
            lowest.setdefault((at_gate[g], g), y + 0.45)
            lowest.setdefault((at_drain[d], d), y + 0.15)
            if s in at_source:
                box(cell, "Metal1", at_source[s] - 0.15, y + 0.02, x + 0.23, y + 0.28)
                via(cell, at_source[s], y + 0.15, 1, 2)
                lowest.setdefault((at_source[s], s), y + 0.15)
            elif sources:
                box(cell, "Metal1", strap - 0.08, y + 0.02, x + 0.23, y + 0.28)
        else:
            box(cell, "Metal1", strap - 0.08, y + 0.02, x + l + 0.67, y + 0.6)
        y += STACK
    box(cell, "Metal1", strap - 0.08, bottom + 0.1, strap + 0.08, y)
    box(cell, "Metal1", strap - 0.15, y - 0.5, strap + 0.15, y)
    lowest[(strap, "vss")] = y - 0.25
    return [(at, low, net) for (at, net), low in lowest.items()]


def bank_units():
    """The mirror bank in common centroid about its middle, the odd unit at the centre and a dummy at each end,
    and its cascodes in the same order, one over each unit of its branch: (bank, cascodes)."""
    found = transistors("")[0]
    drains, above, sizes = {}, {}, {"ib": set(), "ibc": set()}  # units on each bank node, cascode drains over it
    for name in found:
        d, g, s, _ = GYRATOR[name][0]
        if g in sizes:
            sizes[g].add(single(found, name)[5:7])
            if g == "ib":
                drains[d] = drains.get(d, 0) + 1
            else:
                above.setdefault(s, []).append(d)
    for node, units in drains.items():
        tops = sorted(set(above.get(node, [])))
        if len(above.get(node, [])) != units or len(tops) != 1:
            sys.exit(f"layout/gyrator.py: the bank draws a cascode over each unit, but circuits/gyrator.sp has "
                     f"{units} units on {node} and {len(above.get(node, []))} cascodes on it "
                     f"(drains {', '.join(tops) or 'none'})")
    if any(len(size) != 1 for size in sizes.values()):
        sys.exit("layout/gyrator.py: the bank draws its units alike and its cascodes alike, "
                 "but circuits/gyrator.sp sizes them apart")
    (w, l), (wc, lc) = (size.pop() for size in sizes.values())
    centre = [node for node, units in drains.items() if units % 2]
    assert len(centre) <= 1, "one unit at most can sit at the centre"
    half = sorted(((index + 0.5) / (units // 2), rank, node)
                  for rank, (node, units) in enumerate(drains.items()) for index in range(units // 2))
    side = [node for *_, node in half]
    order = side[::-1] + centre + side
    bank = [(node, "ib", "vss", w, l) for node in order]
    cascodes = [(above[node][0], "ibc", node, wc, lc) for node in order]
    return [(None, "vss", "vss", w, l)] + bank + [(None, "vss", "vss", w, l)], \
        [(None, "vss", "vss", wc, lc)] + cascodes + [(None, "vss", "vss", wc, lc)]


def bank(cell):
    """The bank's stack under its cascodes' stack, which is mirrored so that the source bus of each cascode is
    the drain bus of the bank node under it. Returns the terminals of the nets that leave the bank."""
    units_, cascodes = bank_units()
    nodes = sorted({d for d, *_ in units_ if d} | {s for _, _, s, *_ in cascodes if s != "vss"})
    lower = stack(cell, units_, 0.0, 0.0, drains=nodes)
    part, base = layout.create_cell("part"), cell.dbbox().top
    upper = stack(part, cascodes, 0.0, 0.0, sources=nodes)
    axis = max(l for *_, l in units_) + DRAIN_BUS - SOURCE_BUS  # the mirror takes source bus k onto drain bus k
    place(cell, part, db.DTrans(db.DTrans.M90, axis, base))
    lowest = {}
    for x, y, net in lower + [(axis - x, base + y, net) for x, y, net in upper]:
        lowest[(round(x, 3), net)] = min(y, lowest.get((round(x, 3), net), y))
    # A node that joins only the two stacks stays inside, its bus running from its lowest unit to the top.
    inner = [net for net in nodes if net not in PORTS]
    for (x, net), y in lowest.items():
        if net in inner:
            vertical(cell, "Metal2", x, y, cell.dbbox().top - 0.25)
    return [(x, y, net) for (x, net), y in lowest.items() if net not in inner]


def units(found, names):
    """Stack units of the named devices, one device a unit."""
    return [device[:3] + device[5:7] for device in (single(found, name) for name in names)]


def sinks(instance):
    """One OTA's sinks, drains toward its pair: a mirrored column, or two columns with the drains between."""
    cell, found, columns = layout.create_cell(f"sinks_{instance}"), transistors(instance)[0], ([], [])
    for entry in PLAN[instance]["sinks"]:
        if isinstance(entry, str):
            columns[1].extend(units(found, [entry]))
            continue
        first, second = (units(found, side) for side in entry)
        for index, pair in enumerate(zip(first, second)):
            columns[0].append(pair[index % 2])
            columns[1].append(pair[1 - index % 2])
        for unit in first[len(second):] + second[len(first):]:
            min(columns, key=len).append(unit)
    terminals = stack(cell, columns[0], 0.0, 0.0) if columns[0] else []
    part = layout.create_cell("part")
    more = stack(part, columns[1], 0.0, 0.0)
    x = (cell.dbbox().right + GAP if columns[0] else 0.0) + part.dbbox().right
    place(cell, part, db.DTrans(db.DTrans.M90, x, 0.0))
    return cell, terminals + [(x - at, y, net) for at, y, net in more]


# CAPACITOR ARRAYS
def array(node):
    """Unit cap_cmim side by side, MIM bottom edges on y = 0. Terminals are the plate straps (x, y, net, metal)."""
    cell = layout.create_cell(f"array_{node}")
    x, terminals = 0.0, []
    for unit in ARRAY:
        (plate, bottom), _, params = GYRATOR[f"xc{node}{unit}"]
        w, l = microns(params["w"]), microns(params["l"])
        pcell(cell, "cmim", db.DTrans(x, 0.0), w=w, l=l)
        terminals += [(grid(x + 0.3 * w), 1.0, plate, "TopMetal1"), (grid(x + 0.7 * w), -0.3, bottom, "Metal5")]
        x = grid(x + w + 1.2 + GAP)
    return cell, terminals


# CHANNELS
def tracks(terminals, reach, guards=None):
    """Left-edge packing of spans out to spine or riser: {net: (left, right, track)}, slow nodes first and apart.
    With guards ({node's first net: guard spine x}) each node takes four tracks: guard, p, n, guard."""
    spans = {}
    for x, _, net, *_ in terminals:
        left, right = spans.get(net, (reach.get(net, x), reach.get(net, x)))
        spans[net] = (min(left, x), max(right, x))
    blocks = {}
    for p, n in PAIRS if guards else []:
        ends_ = [end for net in (p, n) if net in spans for end in spans.pop(net)]
        if ends_:
            ends_ += [reach[p], reach[n], guards[p]]
            blocks[p] = spans[p] = (min(ends_), max(ends_))
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[0].split(".")[-1] not in SLOW, item[1])):
        size = 4 if net in blocks else 3 if net.split(".")[-1] in SLOW else 1
        index = next(at for at in range(len(ends) + 1) if all(end + 1.0 < left for end in ends[at:at + size]))
        ends += [-1e9] * (index + size - len(ends))
        ends[index:index + size] = [right] * size
        if net in blocks:
            n = dict(PAIRS)[net]
            found |= {f"{GUARD} {net} low": (left, right, index), net: (left, right, index + 1),
                      n: (left, right, index + 2), f"{GUARD} {net} high": (left, right, index + 3)}
        else:
            found[net] = (left, right, index + size // 2)
    return found


def route(y, terminals, found, pitch, band=None):
    """One channel from y up: Metal3 tracks, reached by Metal2 from below, Metal4 from above and via stacks
    from the plate straps, and on Metal5 past band. Returns the tracks' heights {net: y}."""
    at = {net: y + 0.5 + pitch * index for net, (_, _, index) in found.items()}
    for net, (left, right, _) in found.items():
        if band and right > band:
            box(top, "Metal5", band - 0.2, at[net] - 0.15, right + 0.2, at[net] + 0.15)
            via(top, band, at[net], 3, 5, pad=0.38)
            right = band
        middle = (left + right) / 2  # at least 0.5 um long, over the least area where a riser lands on its bus
        box(top, "Metal3", min(left - 0.2, middle - 0.25), at[net] - 0.15, max(right + 0.2, middle + 0.25),
            at[net] + 0.15)
    for x, start, net, kind in terminals:
        if kind in ("up", "down"):
            metal = 2 if kind == "up" else 4
            via(top, x, start, 1, metal, pad=0.38)
            vertical(top, METALS[metal], x, start, at[net])
            via(top, x, at[net], min(metal, 3), max(metal, 3))
        else:
            width = 2.0 if kind == "TopMetal1" else 1.0
            box(top, kind, x - width / 2, min(start, at[net]), x + width / 2, max(start, at[net]))
            pcell(top, "via_stack", db.DTrans(x, at[net]), b_layer="Metal3", t_layer=kind, vn_columns=2, vn_rows=2)
    return at


# ASSEMBLY
def levels(blocks):
    """One column from bottom to top: (name, cell, terminals, side), side telling which channel they face."""
    found = []
    for entry in blocks:
        if isinstance(entry, str):
            cell = layout.create_cell(entry)
            terminals = bank(cell) if entry == "bank" else \
                stack(cell, sum((units(transistors(name)[0], [BIAS]) for name in PLAN if name), []), 0.0, 0.0)
            found.append((entry, cell, terminals, "up"))
            continue
        name, (row, terminals) = entry[0], rows(entry)
        found += [(f"{name} sinks", *sinks(name), "up"), (f"{name} lower", row["lower"], terminals["lower"], "up"),
                  (f"{name} upper", row["upper"], terminals["upper"], "down")]
        if "mirror" in PLAN[name]:
            row, terminals = rows(entry, "mirror")
            found += [(f"{name} mirror", row["lower"], terminals["lower"], "up"),
                      (f"{name} mirror upper", row["upper"], terminals["upper"], "down")]
    return found


def risers(parts, channels):
    """Nets that join only a sink stack to the rows above it rise on Metal4 beside their drain bus: {net: x}."""
    found = {}
    for name in [name for name in parts if name.endswith("sinks")]:
        row = name.replace("sinks", "lower")
        taken = [x for x, _, _, kind, _ in parts.get(row, []) if kind == "down"]
        for x, _, net, *_ in sorted(parts[name]):
            if channels[net] == {name, row} and net not in found and net not in PORTS:
                while any(abs(x - other) < 0.8 for other in taken):
                    x += 0.2
                found[net] = grid(x)
                taken.append(x)
    return found


def build(path):
    check_plan()
    columns = [levels(blocks) for blocks in COLUMNS]
    arrays = {node: array(node) for node in "ab"}

    # CHANNELS
    # Each channel is named after the level below it and holds the terminals (x, y, net, kind, level) facing it.
    parts = {"array b": [(*one, "array b") for one in arrays["b"][1]]}
    for column in columns:
        for (name, _, terminals, side), above in zip(column, column[1:] + [("", None, [], "")]):
            facing = [(*one, "up", name) for one in terminals if side == "up"]
            facing += [(*one, "down", above[0]) for one in above[2] if above[3] == "down"]
            if facing:
                parts[name] = facing
    parts["array a"] = [(*one, "array a") for one in arrays["a"][1]]
    nets = {one[2] for terminals in parts.values() for one in terminals}
    channels = {net: {name for name, terminals in parts.items() if any(one[2] == net for one in terminals)}
                for net in nets}

    # SPINES BETWEEN THE COLUMNS
    # The arrays are centred, then moved until no plate stack lands on a spine.
    local = risers(parts, channels)
    shared = sorted((net for net, names in channels.items() if (len(names) > 1 or net in PORTS) and net not in local),
                    key=lambda net: (SPINES.index(net) if net in SPINES else len(SPINES), net))
    order = [net for net in SPINES if net == GUARD or net in shared] + [net for net in shared if net not in SPINES]
    edges = [(min(level[1].dbbox().left for level in column), max(level[1].dbbox().right for level in column))
             for column in columns]
    slots = [edges[0][1] - edges[0][0] + SPACE + PITCH * index for index in range(len(order))]
    spine = {net: x for net, x in zip(order, slots) if net != GUARD}
    guard_at = [x for net, x in zip(order, slots) if net == GUARD]
    first, last = min(slots), max(slots)
    shift = {level[0]: -edges[index][0] + (last + SPACE if index else 0.0)
             for index, column in enumerate(columns) for level in column}
    straps = [x for node in "ab" for x, *_ in arrays[node][1]]
    middle = grid((last + SPACE + edges[1][1] - edges[1][0] - max(straps) - min(straps)) / 2)
    while any(first - 2.0 < x + middle < last + 2.0 for x in straps):
        middle += 0.5
    shift["array a"] = shift["array b"] = middle
    parts = {name: [(x + shift[level], *rest, level) for x, *rest, level in terminals]
             for name, terminals in parts.items()}
    rising = risers(parts, channels)
    # The left column's tracks cross the spines on Metal5, clear of the right column's Metal3.
    band = {level[0]: first - 1.0 for level in columns[0]}
    pitch = {name: CAP_PITCH if name.startswith("array") else PITCH for name in parts}
    guards = {p: next(x for x in guard_at if x > spine[n]) for p, n in PAIRS}
    found = {name: tracks(terminals, spine | rising, None if name in band else guards) for name, terminals in parts.items()}
    height = {name: 1.0 + pitch[name] * max(index for _, _, index in found[name].values()) for name in parts}

    # BOTTOM TO TOP
    placed, bottom = {}, {}

    def put(name, cell, mirror, base):
        placed[name] = (cell, mirror, base + cell.dbbox().top if mirror else base - cell.dbbox().bottom)
        bottom[name] = base + cell.dbbox().height() + SPACE
        return bottom[name] + (height[name] + SPACE if name in parts else 0.0)

    ends = [put("array b", arrays["b"][0], True, 0.0)] * len(columns)
    for index, column in enumerate(columns):
        for name, cell, _, side in column:
            ends[index] = put(name, cell, side == "down", ends[index])
    put("array a", arrays["a"][0], False, max(ends) + height["array a"] + SPACE)
    bottom["array a"] = max(ends)

    at = {}
    for name, (cell, mirror, y) in placed.items():
        place(top, cell, db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, shift[name], y))
    for name, terminals in parts.items():
        moved = [(x, placed[level][2] + (-y if placed[level][1] else y), net, kind)
                 for x, y, net, kind, level in terminals]
        at[name] = route(bottom[name], moved, found[name], pitch[name], band.get(name))

    # RISERS, SPINES AND PORTS
    reach = {}
    for net, x in (rising | spine).items():
        heights = [tracks_[net] for tracks_ in at.values() if net in tracks_]
        reach[x] = (min(heights), max(heights + [min(heights) + 0.5]))
        vertical(top, "Metal4", x, *reach[x], 0.3 if net in spine else 0.2)
        for name in (name for name in at if net in at[name]):
            via(top, x, at[name][net], *((4, 5) if name in band and net in spine else (3, 4)))
        if net in PORTS:
            top.shapes(layer["Metal4.label"]).insert(db.DText(net, x, (min(heights) + max(heights)) / 2))

    # VSS GUARDS
    # A guard spine spans both neighbours and joins every vss track and guard track that crosses it.
    for x in guard_at:
        heights = [y for side in (x - PITCH, x + PITCH) if side in reach for y in reach[side]]
        for name in at:
            for net, (left, right, _) in found[name].items():
                if (net == "vss" or net.startswith(GUARD)) and left <= x <= right and name not in band:
                    via(top, x, at[name][net], 3, 4)
                    heights.append(at[name][net])
        vertical(top, "Metal4", x, min(heights), max(heights), 0.3)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1])
