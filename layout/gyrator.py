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
from gyrator import BRANCHES, UNIT, netlist  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "NWell": (31, 0), "Metal4.label": (50, 25)}
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4"]

PITCH = 0.6       # Metal3 tracks and Metal4 spines
CAP_PITCH = 1.5   # tracks under the capacitor via stacks
STACK = 0.9       # unit pitch in the long NMOS stacks
TIE_EVERY = 10    # stack units between substrate ties, about 10 um against LU.b's 20 um
GAP = 3.0         # between groups, over the 1.8 um NWell space of unlike nets
SPACE = 2.0       # between a part and a channel

# ROW PLAN
# Columns from left to right, each (body, lower row, upper row) at one x. A tuple is a pair in
# common centroid, its halves ABBA in the upper row over BAAB in the lower one with a dummy at
# each end; a list is placed in order. Body None is an NMOS group on the substrate.
# The sinks of each OTA stand in a stack of their own under its input pair, so the folding nodes
# stay short: gm1's cascode runs at 1 nA, and 100 fF of wiring there cost more than half of the Q margin.
INPUT, SENSE_P, SENSE_N = ("xmp1", "xmp2"), ("xmsp1", "xmsp2"), ("xmsn1", "xmsn2")
OTA = {
    "rows": [("tail", INPUT, INPUT), (None, ["xmcp", "xmcn", "xmnc2"], []), ("sensep", SENSE_P, SENSE_P),
             ("sensen", SENSE_N, SENSE_N), ("vdd", ["xmpr", "xmpc", "xmlp", "xmln", "xmsp", "xmsn"], ["xmpb", "xmpt"]),
             ("loadp", ["xmkp"], []), ("loadn", ["xmkn"], [])],
    "sinks": [("xmfp", "xmfn"), "xmtp", "xmtn", "xmnr", "xmnt"],
    "bias": ["xmnc1"],
}
OTA_DAMP = {
    "rows": [("tail", INPUT, INPUT), (None, ["xmcp", "xmcn", "xmnc2"], []),
             ("vdd", ["xmpr", "xmpc", "xmlp", "xmln"], ["xmpb", "xmpt"]), ("loadp", ["xmkp"], []), ("loadn", ["xmkn"], [])],
    "sinks": ["xmfp", "xmfn", "xmnr"],
    "bias": ["xmnc1"],
}
REPLICA = {"rows": [("vtail", ["xmvp"], []), ("vdd", ["xmvt"], [])], "sinks": [], "bias": ["xmvd", "xmvs"]}
PLAN = (("x1", OTA), ("x2", OTA), ("x3", OTA_DAMP), ("", REPLICA))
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
            name = words[1]
            found[name] = (words[2:], {})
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


def transistors(instance):
    """The MOS of one instance, nets named from the top: {name: (d, g, s, b, model, w, l, ng)}, and its renaming."""
    if instance:
        nets, model, _ = GYRATOR[instance]
        ports, elements = CIRCUITS[model]
        rename = dict(zip(ports, nets))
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


def horizontal(cell, metal, x1, x2, y, width=0.3):
    box(cell, metal, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)


def place(parent, part, trans):
    """Places a part and dissolves it, leaving its PCells as instances in the parent."""
    parent.insert(db.DCellInstArray(part.cell_index(), trans)).flatten(1)
    layout.delete_cell(part.cell_index())


# TRANSISTOR ROWS
def mos(cell, device, x, w, ng):
    """One PCell on the base line, its fingers joined by poly above the channel. Returns its right edge
    and its terminals (x, y, net), each a Via1 landing on Metal1."""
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


def group(cell, found, rename, body, names, x, half):
    """A well, or the substrate, with its devices and a tie strip under them. Returns the right edge and terminals."""
    if isinstance(names, tuple):
        first, second = (found[name] for name in names)
        dummy = (rename(body),) * 4 + first[4:7] + (1,)
        order = "ABBA" if half == "upper" else "BAAB"
        units = [(dummy, 4)] + [((first, second)[letter == "B"], 4) for letter in order] + [(dummy, 4)]
    else:
        units = [(found[name], 1) for name in names]
    terminals, right, reach = [], x + 1.2, 0.0
    for device, split in units:
        if body:
            assert device[3] == rename(body), device
        right, more, height = mos(cell, device, right, device[5] / split, device[7] if split == 1 else 1)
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


def rows():
    """The lower and upper rows, the OTAs side by side, each one's pair above its mirror image.
    Returns the cells, their terminals and where each OTA starts."""
    cells = {half: layout.create_cell(f"row_{half}") for half in ("lower", "upper")}
    terminals = {half: [] for half in cells}
    starts, x = {}, 0.0
    for instance, plan in PLAN:
        found, rename = transistors(instance)
        starts[instance] = x
        for body, *halves in plan["rows"]:
            right = x
            for (half, cell), names in zip(cells.items(), halves):
                if names:
                    end, more = group(cell, found, rename, body, names, x, half)
                    terminals[half] += more
                    right = max(right, end)
            x = right + GAP
    # A substrate tie and vss rail along the outer edge of each row, outside every well
    for half, cell in cells.items():
        pcell(cell, "ptap1", db.DTrans(-1.5, -4.0), w=x + 1.5, l=0.5)
        box(cell, "Metal1", -1.43, -3.9, x - 0.07, -3.6)
        terminals[half].append((-1.0, -3.75, "vss"))
    return cells, terminals, starts


# LONG NMOS STACKS
def stack(cell, units, x, y):
    """Long narrow units one above the other from (x, y): sources on a Metal1 strap at the left, gates on
    Metal2 straps across the stack, drains on Metal2 buses at the right. units: (d, g, w, l); a dummy has
    no drain. Returns the terminals (x, lowest y, net) of the Metal2 lines."""
    gates = sorted({g for d, g, _, _ in units if d})
    drains = sorted({d for d, _, _, _ in units if d})
    longest = max(l for *_, l in units)
    at_gate = {net: x + 10 + 8 * index for index, net in enumerate(gates)}
    at_drain = {net: x + longest + 2.0 + PITCH * index for index, net in enumerate(drains)}
    lowest = {}
    bottom = y
    for index, (d, g, w, l) in enumerate(units):
        assert w <= 0.16, "the gate contacts sit above a channel narrower than the source and drain contacts"
        if index % TIE_EVERY == 0:
            pcell(cell, "ptap1", db.DTrans(x, y), w=longest + 0.74, l=0.5)
            box(cell, "Metal1", x + 0.07, y + 0.1, x + longest + 0.6, y + 0.4)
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
        else:
            box(cell, "Metal1", x + 0.07, y + 0.02, x + l + 0.67, y + 0.6)
        y += STACK
    box(cell, "Metal1", x + 0.07, bottom + 0.1, x + 0.23, y)
    box(cell, "Metal1", x, y - 0.5, x + 0.3, y)
    lowest[(x + 0.15, "vss")] = y - 0.25
    return [(at, low, net) for (at, net), low in lowest.items()]


def stack_height(units):
    return len(units) * STACK + ((len(units) - 1) // TIE_EVERY + 1) * 1.2


def bank_units():
    """The mirror bank in common centroid about its middle: the odd unit at the centre, a dummy at each end."""
    w, l = (microns(word.split("=")[1]) for word in UNIT.split()[1:])
    diodes = sum(name.startswith("xmd") for name in GYRATOR)
    kinds = [("ib", diodes)] + [(node, units) for node, units, _ in BRANCHES]
    centre = [node for node, units in kinds if units % 2]
    assert len(centre) <= 1, "one unit at most can sit at the centre"
    half = sorted(((index + 0.5) / (units // 2), node) for node, units in kinds for index in range(units // 2))
    side = [(node, "ib", w, l) for _, node in half]
    dummy = (None, "vss", w, l)
    return [dummy] + side[::-1] + [(node, "ib", w, l) for node in centre] + side + [dummy]


def units(found, names):
    """Stack units of the named devices, one per finger; a pair goes ABBA."""
    listed = []
    for entry in names:
        split = [[found[name][:2] + (found[name][5] / found[name][7], found[name][6])] * found[name][7]
                 for name in (entry if isinstance(entry, tuple) else (entry,))]
        if len(split) == 2:
            (a1, a2), (b1, b2) = split
            listed += [a1, b1, b2, a2]
        else:
            listed += split[0]
    return listed


def stacks(starts):
    """The bank with the long bias devices beside it, and each OTA's sinks mirrored under its input pair,
    drains to the left. Returns the two cells and their terminals."""
    bank = layout.create_cell("bank")
    bias = []
    for instance, plan in PLAN:
        bias += units(transistors(instance)[0], plan["bias"])
    mirrors = bank_units()
    terminals = stack(bank, mirrors, 0.0, 0.0)
    terminals += stack(bank, bias, bank.dbbox().right + GAP, stack_height(mirrors) - stack_height(bias))
    sinks, found_sinks, right = layout.create_cell("sinks"), [], -GAP
    for instance, plan in PLAN:
        if not plan["sinks"]:
            continue
        part = layout.create_cell(f"sinks_{instance}")
        found = stack(part, units(transistors(instance)[0], plan["sinks"]), 0.0, 0.0)
        left = max(starts[instance], right + GAP)
        right = left + part.dbbox().right
        place(sinks, part, db.DTrans(db.DTrans.M90, right, 0.0))
        found_sinks += [(right - x, y, net) for x, y, net in found]
    return bank, terminals, sinks, found_sinks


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
def tracks(terminals, reach):
    """Left-edge packing of each net's span, out to its spine or riser, onto Metal3 tracks: {net: (left, right, track)}."""
    spans = {}
    for x, _, net, _ in terminals:
        left, right = spans.get(net, (reach.get(net, x), reach.get(net, x)))
        spans[net] = (min(left, x), max(right, x))
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        index = next((at for at, end in enumerate(ends) if end + 1.0 < left), len(ends))
        ends[index:index + 1] = [right]
        found[net] = (left, right, index)
    return found


def route(y, terminals, found, pitch):
    """One channel from y up: Metal3 tracks, reached by Metal2 from below, Metal4 from above and via
    stacks from the plate straps. Returns the tracks' heights {net: y}."""
    at = {net: y + 0.5 + pitch * index for net, (_, _, index) in found.items()}
    for net, (left, right, _) in found.items():
        horizontal(top, "Metal3", left, right, at[net])
    for x, start, net, kind in terminals:
        if kind == "up":
            via(top, x, start, 1, 2)
            vertical(top, "Metal2", x, start, at[net])
            via(top, x, at[net], 2, 3)
        elif kind == "down":
            via(top, x, start, 1, 4, pad=0.38)
            vertical(top, "Metal4", x, start, at[net])
            via(top, x, at[net], 3, 4)
        else:
            width = 2.0 if kind == "TopMetal1" else 1.0
            box(top, kind, x - width / 2, min(start, at[net]), x + width / 2, max(start, at[net]))
            pcell(top, "via_stack", db.DTrans(x, at[net]), b_layer="Metal3", t_layer=kind, vn_columns=2, vn_rows=2)
    return at


def risers(parts):
    """Nets that join only the sink stacks to the rows rise on Metal4 beside their drain bus, clear of the
    upper row's Metal4, rather than going round by a spine: {net: x}."""
    found, taken = {}, [x for x, _, _, kind in parts["row"] if kind == "down"]
    channels = {}
    for name, terminals in parts.items():
        for _, _, net, _ in terminals:
            channels.setdefault(net, set()).add(name)
    for x, _, net, _ in sorted(parts["stack"]):
        if channels[net] == {"stack", "row"} and net not in found:
            while any(abs(x - other) < 0.8 for other in taken):
                x += 0.2
            found[net] = grid(x)
            taken.append(x)
    return found, channels


# ASSEMBLY
def build(path):
    row, row_terminals, starts = rows()
    bank, bank_terminals, sinks, sink_terminals = stacks(starts)
    arrays = {node: array(node) for node in "ab"}

    # Terminals in their parts' own frames: a mirrored part is flipped in y when it is placed.
    parts = {"b": arrays["b"][1],
             "bank": [(x, y, net, "up") for x, y, net in bank_terminals],
             "stack": [(x, y, net, "up") for x, y, net in sink_terminals],
             "row": [(x, y, net, "up") for x, y, net in row_terminals["lower"]] +
                    [(x, y, net, "down") for x, y, net in row_terminals["upper"]],
             "a": arrays["a"][1]}
    rising, channels = risers(parts)
    shared = sorted(net for net, names in channels.items() if (len(names) > 1 or net in PORTS) and net not in rising)
    spine = {net: -2.0 - PITCH * index for index, net in enumerate(shared)}
    pitch = {name: CAP_PITCH if name in "ab" else PITCH for name in parts}
    found = {name: tracks(terminals, spine | rising) for name, terminals in parts.items()}
    height = {name: 1.0 + pitch[name] * max(index for _, _, index in found[name].values()) for name in parts}

    # BOTTOM TO TOP
    # Array B and the upper row are mirrored, so their terminals face the channel below them.
    mirror = db.DTrans.M0
    y_b = 0.0
    channel_b = y_b + 0.6 + SPACE
    y_bank = channel_b + height["b"] + SPACE
    channel_bank = y_bank + bank.dbbox().top + SPACE
    y_sinks = channel_bank + height["bank"] + SPACE
    channel_stack = y_sinks + sinks.dbbox().top + SPACE
    y_lower = channel_stack + height["stack"] + SPACE - row["lower"].dbbox().bottom
    channel_row = y_lower + row["lower"].dbbox().top + SPACE
    y_upper = channel_row + height["row"] + SPACE + row["upper"].dbbox().top
    channel_a = y_upper - row["upper"].dbbox().bottom + SPACE
    y_a = channel_a + height["a"] + SPACE + 0.6

    place(top, arrays["b"][0], db.DTrans(mirror, 0.0, y_b))
    place(top, bank, db.DTrans(0.0, y_bank))
    place(top, sinks, db.DTrans(0.0, y_sinks))
    place(top, row["lower"], db.DTrans(0.0, y_lower))
    place(top, row["upper"], db.DTrans(mirror, 0.0, y_upper))
    place(top, arrays["a"][0], db.DTrans(0.0, y_a))
    frames = {"b": (y_b, -1), "bank": (y_bank, 1), "stack": (y_sinks, 1), "a": (y_a, 1)}
    at = {}
    for name, y in (("b", channel_b), ("bank", channel_bank), ("stack", channel_stack), ("row", channel_row),
                    ("a", channel_a)):
        terminals = []
        for x, start, net, kind in parts[name]:
            origin, sign = frames.get(name) or ((y_upper, -1) if kind == "down" else (y_lower, 1))
            terminals.append((x, origin + sign * start, net, kind))
        at[name] = route(y, terminals, found[name], pitch[name])

    # RISERS, SPINES AND PORTS
    for net, x in rising.items():
        vertical(top, "Metal4", x, at["stack"][net], at["row"][net])
        via(top, x, at["stack"][net], 3, 4)
        via(top, x, at["row"][net], 3, 4)
    for net, x in spine.items():
        heights = [tracks_[net] for tracks_ in at.values() if net in tracks_]
        vertical(top, "Metal4", x, min(heights), max(heights + [min(heights) + 0.5]), width=0.3)
        for y in heights:
            via(top, x, y, 3, 4)
        if net in PORTS:
            middle = (min(heights) + max(heights)) / 2
            top.shapes(layer["Metal4.label"]).insert(db.DText(net, x, middle))
    layout.write(str(path))

if __name__ == "__main__":
    build(sys.argv[1])
