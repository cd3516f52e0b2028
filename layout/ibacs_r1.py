#-------------------------------------------------------------------------------------------
# ibacs_r1.py               Rank-1 core layout with its boosted drivers
#-------------------------------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ibacs_r1.gds"

#---- device table -------------------------------------------------------------------------
# Sizes and nets as in cells/ibacs_r1.sp and cells/ibacs_boost.sp. units: drawn copies of
# w/units and ng/units each (common centroid); split: drain contacts on the top part of each
# finger, source contacts on the bottom part.
# Rows are listed bottom to top; devices left to right.
#   name    type  w      l     ng  units  drain   gate    source  split  flip
RANK1 = {
    "tail": [
        ("Mta",  "n", 8.0,   0.50, 4,  2,  "TAILA", "NB1", "VSS",  False, False),
        ("Mtb",  "n", 8.0,   0.50, 4,  2,  "TAILB", "NB1", "VSS",  False, False),
        ("Mtb",  "n", 8.0,   0.50, 4,  2,  "TAILB", "NB1", "VSS",  False, True),
        ("Mta",  "n", 8.0,   0.50, 4,  2,  "TAILA", "NB1", "VSS",  False, True),
    ],
    "pair": [
        ("M1",   "n", 16.0,  0.13, 4,  2,  "D1",   "INP",  "TAILA", False, False),
        ("M2",   "n", 16.0,  0.13, 4,  2,  "D2",   "INN",  "TAILB", False, False),
        ("M2",   "n", 16.0,  0.13, 4,  2,  "D2",   "INN",  "TAILB", False, True),
        ("M1",   "n", 16.0,  0.13, 4,  2,  "D1",   "INP",  "TAILA", False, True),
    ],
    "cascode": [
        ("Mc1",  "n", 16.0,  0.13, 8,  1,  "VON",  "GC",   "D1",   True,  False),
        ("Md1",  "n", 16.0,  0.13, 8,  1,  "VDD",  "GL",   "D1",   True,  False),
        ("Md2",  "n", 16.0,  0.13, 8,  1,  "VDD",  "GL",   "D2",   True,  True),
        ("Mc2",  "n", 16.0,  0.13, 8,  1,  "VOP",  "GC",   "D2",   True,  True),
    ],
    "load": [
        ("Ml1a", "p", 4.0,   0.13, 1,  1,  "LD1",  "GL",   "VDD",  False, False),
        ("Ml1b", "p", 4.0,   0.13, 1,  1,  "LD1",  "GL",   "VDD",  False, True),
        ("Ml2b", "p", 4.0,   0.13, 1,  1,  "LD2",  "GL",   "VDD",  False, False),
        ("Ml2a", "p", 4.0,   0.13, 1,  1,  "LD2",  "GL",   "VDD",  False, True),
    ],
    "clock_n": [
        ("Mi0",  "n", 0.6, 0.13, 1,  1,  "CKI",  "CK",   "VSS",  False, False),
        ("Mk1",  "n", 1.0, 0.13, 1,  1,  "K1",   "CKI",  "VSS",  False, False),
        ("Mk3",  "n", 2.0, 0.13, 1,  1,  "K2",   "K1",   "VSS",  False, False),
        ("Mk5",  "n", 3.0, 0.13, 1,  1,  "K3",   "K2",   "VSS",  False, False),
        ("Mk7",  "n", 2.0,   0.16, 1,  1,  "CKB",  "K3",   "VSS",  False, False),
        ("Mk9",  "n", 2.0,   0.16, 1,  1,  "CKP",  "VDD",  "K3",   False, False),
    ],
    "clock_p": [
        ("Mi1",  "p", 1.2, 0.13, 1,  1,  "CKI",  "CK",   "VDD",  False, False),
        ("Mk2",  "p", 2.0, 0.13, 1,  1,  "K1",   "CKI",  "VDD",  False, False),
        ("Mk4",  "p", 4.0, 0.13, 1,  1,  "K2",   "K1",   "VDD",  False, False),
        ("Mk6",  "p", 6.0, 0.13, 1,  1,  "K3",   "K2",   "VDD",  False, False),
        ("Mk8",  "p", 4.0,   0.16, 1,  1,  "CKB",  "K3",   "VDD",  False, False),
        ("Mk10", "p", 4.0,   0.16, 1,  1,  "CKP",  "VSS",  "K3",   False, False),
    ],
}

# Boosted driver: local nets in lower case, ports CLK RSTN OUT VREST VDD VSS; a width in
# quotes is the subcircuit's expression of its instance parameters.
BOOST = {
    "n": [
        ("Mri1", "n", 1.0,   0.13, 1,  1,  "rb",   "RSTN", "VSS",  False, False),
        ("Mx1",  "n", "wdrive / 6", 0.13, 1,  1,  "x",    "CLK",  "VSS",  False, False),
        ("Mx2",  "n", "wdrive / 6", 0.13, 1,  1,  "x",    "rb",   "VSS",  False, False),
        ("Mx5",  "n", "wdrive / 6", 0.13, 1,  1,  "x1",   "rb",   "VSS",  False, False),
        ("Mb1",  "n", "wdrive / 3", 0.13, 1,  1,  "xb",   "x",    "VSS",  False, False),
        ("Md1",  "n", "wdrive",     0.13, 2, 1, "d",  "xb",  "VSS",  False, False),
        ("Mr1",  "n", "wrsn", 0.13, 1,  1,  "rs",   "x",    "VREST", False, False),
        ("Mr2",  "n", 1.0,   0.13, 1,  1,  "rs",   "d",    "VREST", False, False),
        ("Mr5",  "n", 0.3,   0.13, 1,  1,  "r1",   "x",    "VREST", False, False),
        ("Ms",   "n", 1.0,   0.13, 1,  1,  "OUT",  "rs",   "VREST", False, False),
    ],
    "p": [
        ("Mri2", "p", 0.6,   0.13, 1,  1,  "rb",   "RSTN", "VDD",  False, False),
        ("Mx4",  "p", "wdrive / 2", 0.13, 1,  1,  "x1",   "rb",   "VDD",  False, False),
        ("Mx3",  "p", "wdrive / 2", 0.13, 1,  1,  "x",    "CLK",  "x1",   False, False),
        ("Mb2",  "p", "2 * wdrive / 3", 0.13, 1,  1,  "xb",   "x",    "VDD",  False, False),
        ("Md2",  "p", "2 * wdrive", 0.13, 2, 1, "d",  "xb",  "VDD",  False, False),
        ("Mr3",  "p", "wrsp", 0.13, 1,  1,  "r1",   "x",    "VDD",  False, False),
        ("Mr4",  "p", "wrsp", 0.13, 1,  1,  "rs",   "d",    "r1",   False, False),
    ],
}
BOOST_CAP = ("Cc", "wcap", "wcap", "OUT", "d")  # cap_cmim w, l; top plate, bottom plate

# Core resistors: rppd turned across its row, ends contacted on the left and right; index: its
# place among the row's devices. The degeneration rppd sits on the axis between the tails'
# halves, the series rppd mirrored under the loads.
#   name   w     l     left     right    row       index
RESISTORS = [
    ("Rd",   2.0,  9.7,  "TAILA", "TAILB", "tail",   2),
    ("Rs1",  4.0,  2.0,  "VON",   "LD1",   "series", 0),
    ("Rs2",  4.0,  2.0,  "LD2",   "VOP",   "series", 1),
]

# Core capacitors: hold capacitors mirrored beside the core (side -1 left, +1 right), the
# cascode gate's load match in the capacitor column just above the core (side 0), so that its
# straps cross no core net.
#   name   w     l     top    bottom  side
CORE_CAPS = [
    ("Co2",  6.0,  6.0,  "VON", "VSS",  -1),
    ("Co1",  6.0,  6.0,  "VOP", "VSS",  +1),
    ("Cgm",  4.6,  4.6,  "GC",  "VSS",   0),
]

#   instance  CLK    OUT   VREST   n row      p row      wcap  wdrive  wrsn  wrsp
DRIVERS = [
    ("Xbc",   "CKB", "GC", "VBC1", "clock_n", "clock_p", 17.0, 9.0,    6.0,  2.0),
    ("Xbl",   "CKP", "GL", "VBL1", "load_n",  "load_p",  17.0, 9.0,    6.0,  2.0),
]

ROWS = ["tail", "pair", "cascode", "series", "load", "load_n", "load_p", "clock_n", "clock_p"]
CENTRED = {"tail", "pair", "cascode", "series", "load"}
# Core nets get short spines beside the core, mirrored, so the outputs run clear of the
# pair's drains and of each other. Slot: negative left of the core, positive right.
LOCAL = {"D1": -1, "VON": -2, "TAILA": -3, "LD1": -4,
         "D2": +1, "VOP": +2, "TAILB": +3, "LD2": +4}
PORTS = ["VDD", "VSS", "INP", "INN", "CK", "RSTN", "VOP", "VON", "VBL1", "VBC1", "NB1", "GC", "GL", "CKB", "CKP"]

#---- drawing rules (um) -------------------------------------------------------------------
GAP        = {"n": 0.60, "p": 0.70}   # active to active; PMOS for pSD.b
TRACK      = 0.45   # Metal3 track pitch
SPINE      = 0.60   # Metal4 spine pitch
WIRE       = 0.20   # Metal2 to Metal4 width
PAD        = 0.29   # via pad on Metal3 and Metal4
SPLIT_KEEP = 0.40   # contacted part of a split finger
TAP_PITCH  = 18.0   # latch-up: every active within 20 um of a tap

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal3.text": (30, 25), "Metal1.text": (8, 25),
}

#---- kit cells ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ibacs_r1")
library = db.Library.library_by_name("SG13_dev")
assert library is not None, "library SG13_dev not found"
known = {}
for name in ("nmos", "pmos", "rppd", "cmim", "ptap1", "ntap1", "via_stack"):
    declaration = library.layout().pcell_declaration(name)
    assert declaration is not None, f"PCell {name} not in SG13_dev"
    known[name] = {p.name for p in declaration.get_parameters()}
cache = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in cache:
        assert set(parameters) <= known[name], f"{name}: unknown {set(parameters) - known[name]}"
        cell = layout.create_cell(name, "SG13_dev", parameters)
        assert cell is not None, f"PCell {name} not made"
        cache[key] = cell
    return cache[key]


def layer(name):
    return layout.layer(*LAYER[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y, rotate=False):
    transform = db.DCplxTrans(1, 90 if rotate else 0, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


def via(bottom, top_layer, x, y, rotate=False):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                vt1_columns=1, vt1_rows=1), x, y, rotate)


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name])))
    return [p.bbox().to_dtype(layout.dbu) for p in region.merged().each()]


#---- devices ------------------------------------------------------------------------------
TURN = db.DCplxTrans(1, 90, False, 0, 0)


def transistor(entry):
    name, kind, w, l, ng, units = entry[:6]
    assert ng % units == 0, f"{name}: ng not a multiple of units"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return pcell("nmos" if kind == "n" else "pmos", model=model, w=f"{w / units:.2f}u",
                 l=f"{l:.2f}u", ng=str(ng // units))


def resistor_cell(entry):
    return pcell("rppd", w=f"{entry[2]:.2f}u", l=f"{entry[3]:.2f}u")


def tap_cell(kind):
    return pcell("ptap1", w="0.78u", l="1u") if kind == "n" else pcell("ntap1", w="1u", l="1u")


def active_of(cell):
    return db.Region(cell.begin_shapes_rec(layer("Activ"))).bbox().to_dtype(layout.dbu)


def footprint(entry):
    if entry[1] == "r":
        return resistor_cell(entry).dbbox().transformed(TURN).width()
    return active_of(transistor(entry)).width()


# A device is placed with its active's lower left at (x, y). Its strips alternate source and
# drain from the left (flip: from the right); each strip and the gate get a stub terminal.
def device(entry, x, y):
    name, kind, w, l, ng, units, drain, gate, source, split, flip = entry
    cell = transistor(entry)
    ng //= units
    strips = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.left)
    gates = sorted(shapes_of(cell, "GatPoly"), key=lambda b: b.left)
    active = active_of(cell)
    finger = w / units / ng
    assert len(strips) == ng + 1 and len(gates) == ng, f"{name}: PCell drew no contacts"

    drains = [(i % 2 == 1) if not flip else ((ng - i) % 2 == 1) for i in range(ng + 1)]
    if split:
        # Split contacts: the PCell contacts the whole finger, so its shapes are copied here
        # with drain contacts on the top part of each finger and source contacts on the bottom
        # part only; drain and source metal then do not face each other (less Cds in hold).
        kept, metal = db.Region(), db.Region()
        for strip, is_drain in zip(strips, drains):
            low, high = (finger * (1 - SPLIT_KEEP), finger) if is_drain else (0, finger * SPLIT_KEEP)
            kept.insert(db.DBox(strip.left, low, strip.right, high).to_itype(layout.dbu))
            metal.insert(db.DBox(strip.left, low - (0.07 if is_drain else 0), strip.right,
                                 high + (0 if is_drain else 0.07)).to_itype(layout.dbu))
        offset = db.DVector(x, y).to_itype(layout.dbu)
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype != 0:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            if layout.get_info(index).layer == LAYER["Cont"][0]:
                region = region.inside(kept)
            elif layout.get_info(index).layer == LAYER["Metal1"][0]:
                region = region & metal
            top.shapes(index).insert(region.moved(offset))
    else:
        place(cell, x, y)

    # Drains leave upwards; split sources leave downwards, past the gate bar.
    terminals = []
    for strip, is_drain in zip(strips, drains):
        strip_x = x + strip.center().x
        if is_drain or not split:
            via_y = y + finger - 0.145
            box("Metal1", strip_x - 0.13, via_y - 0.145, strip_x + 0.13, via_y + 0.215)  # M1.d area
            terminals.append(("up", drain if is_drain else source, strip_x, via_y))
        else:
            via_y = y + 0.145
            box("Metal1", strip_x - 0.13, via_y - 0.145, strip_x + 0.13, via_y + 0.215)
            terminals.append(("down", source, strip_x, via_y))
        via("Metal1", "Metal2", strip_x, via_y, rotate=True)

    # Gate bar below the active, one contact and one via at its centre; where split sources
    # leave downwards there, at the next drain strip towards the axis.
    bottom = gates[0].bottom
    centre = (gates[0].left + gates[-1].right) / 2
    if split and not drains[ng // 2]:
        centre = strips[ng // 2 + (-1 if flip else 1)].center().x
    left = min(gates[0].left, centre - 0.15)
    right = max(gates[-1].right, centre + 0.15)
    box("GatPoly", x + left, y + bottom - 0.38, x + right, y + bottom)
    gate_x, gate_y = x + centre, y + bottom - 0.19
    box("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    box("Metal1", gate_x - 0.105, gate_y - 0.545, gate_x + 0.105, gate_y + 0.13)
    via("Metal1", "Metal2", gate_x, gate_y - 0.40, rotate=True)
    terminals.append(("down", gate, gate_x, gate_y - 0.40))
    return active.width(), max(finger, 1.0), terminals


# A resistor is turned across its row, its outline's left edge at x and its body's bottom at
# y; each end's contact strip gets a stub terminal at its top.
def resistor(entry, x, y):
    name, _, w, _, left, right = entry
    cell = resistor_cell(entry)
    outline = cell.dbbox().transformed(TURN)
    place(cell, x - outline.left, y, rotate=True)
    strips = sorted((b.transformed(TURN) for b in shapes_of(cell, "Metal1")), key=lambda b: b.left)
    assert len(strips) == 2, f"{name}: PCell drew no contacts"
    terminals = []
    for strip, net in zip(strips, (left, right)):
        strip_x, via_y = x - outline.left + strip.center().x, y + strip.top - 0.2
        via("Metal1", "Metal2", strip_x, via_y, rotate=True)
        terminals.append(("up", net, strip_x, via_y))
    return outline.width(), w, terminals


def tap(kind, x, y):
    cell = tap_cell(kind)
    place(cell, x, y)
    active = active_of(cell)
    metal = shapes_of(cell, "Metal1")[0]
    net = "VSS" if kind == "n" else "VDD"
    if kind == "n":
        top.shapes(layout.layer(*LAYER["Metal1.text"])).insert(
            db.DText("VSS", db.DTrans(x + metal.center().x, y + metal.center().y)))
    via("Metal1", "Metal2", x + metal.center().x, y + metal.top - 0.145, rotate=True)
    return active.width(), [("up", net, x + metal.center().x, y + metal.top - 0.145)]


#---- rows ---------------------------------------------------------------------------------
rows = {name: list(RANK1.get(name, [])) for name in ROWS}
for name, w, l, left, right, row, index in RESISTORS:
    rows[row].insert(index, (name, "r", w, l, left, right))
for instance, clock, out, restore, n_row, p_row, wcap, wdrive, wrsn, wrsp in DRIVERS:
    ports = {"CLK": clock, "OUT": out, "VREST": restore, "RSTN": "RSTN", "VDD": "VDD", "VSS": "VSS"}
    values = {"wcap": wcap, "wdrive": wdrive, "wrsn": wrsn, "wrsp": wrsp}
    for kind, row in (("n", n_row), ("p", p_row)):
        for entry in BOOST[kind]:
            w = eval(entry[2], {}, values) if isinstance(entry[2], str) else entry[2]
            nets = [ports.get(net, f"{instance}_{net}") for net in entry[6:9]]
            rows[row].append((f"{instance}_{entry[0]}", entry[1], w) + entry[3:6] + tuple(nets)
                             + entry[9:])


def row_kind(entries):
    return "p" if any(entry[1] == "p" for entry in entries) else "n"


def row_width(entries):
    return sum(footprint(entry) + GAP[row_kind(entries)] for entry in entries)


axis = max(row_width(rows[r]) for r in ROWS if r not in CENTRED) / 2 + 2.0
channels = []            # (y of first track, terminals, row)
extent = {}              # row: (bottom, top)
y = 0.0
for row in ROWS:
    entries = rows[row]
    kind = row_kind(entries)
    devices = [e for e in entries if e[1] != "r"]
    gate_nets = {e[7] for e in devices} | {e[8] for e in devices if e[9]}
    gate_channel = y + 0.4
    base = gate_channel + (max(len(gate_nets), 1) - 1) * TRACK + 1.4
    # Centred rows: the devices' span, less its last gap, centred on the axis.
    x = 0.0 if row not in CENTRED else \
        axis - (row_width(entries) - GAP[kind]) / 2 - active_of(tap_cell(kind)).width() - GAP[kind]
    start = last_tap = x
    width, terminals = tap(kind, x, base)
    x += width + GAP[kind]
    height = 1.0
    for index, entry in enumerate(entries):
        # A tap where the device is far from both the last tap and the row's end.
        if x - last_tap > TAP_PITCH and row_width(entries[index:]) > TAP_PITCH:
            last_tap = x
            width, more = tap(kind, x, base)
            terminals += more
            x += width + GAP[kind]
        draw = resistor if entry[1] == "r" else device
        active, finger, more = draw(entry, x, base)
        terminals += more
        height = max(height, finger)
        x += active + GAP[kind]
    width, more = tap(kind, x, base)
    terminals += more
    if kind == "p":
        # The deck derives a buried layer 1 um inside the well: the margin keeps the taps'
        # own buried layer inside it (NBL.a).
        box("NWell", start - 1.3, base - 1.3, x + 2.3, base + height + 1.3)
    channels.append((gate_channel, [t for t in terminals if t[0] == "down"], row))
    up_channel = base + height + 0.6
    up_nets = sorted({t[1] for t in terminals if t[0] == "up"})
    channels.append((up_channel, [t for t in terminals if t[0] == "up"], row))
    extent[row] = (y, up_channel + (len(up_nets) - 1) * TRACK + 0.6)
    y = extent[row][1]

#---- tracks -------------------------------------------------------------------------------
# One Metal3 track a net in each channel, reached by Metal2 stubs from the terminals. In a
# channel, two mirrored core nets whose tracks do not meet share a level, the lowest ones;
# the other nets take levels in the order of their slots, so mirrored nets have mirrored
# neighbours.
core = [t[2] for _, terminals, row in channels if row in CENTRED for t in terminals]
centre = (min(core) + max(core)) / 2
spine_x = {net: (min(core) - 0.4 if side < 0 else max(core) + 0.4) + side * SPINE
           for net, side in LOCAL.items()}
mirror = {net: other for net in LOCAL for other in LOCAL if LOCAL[other] == -LOCAL[net]}
tracks = []              # (net, y, terminals)
for first, terminals, _ in channels:
    nets = {t[1] for t in terminals}
    span = {net: [t[2] for t in terminals if t[1] == net] + [spine_x[net]] for net in nets & set(mirror)}
    shared = {net for net in span if LOCAL[net] < 0 and mirror[net] in span
              and max(span[net]) + SPINE < min(span[mirror[net]])}
    shared |= {mirror[net] for net in shared}
    order = sorted((net for net in nets if net not in shared or LOCAL[net] < 0),
                   key=lambda net: (0, -LOCAL[net], net) if net in shared else (1, LOCAL.get(net, 0), net))
    level = {net: i for i, net in enumerate(order)}
    level.update({net: level[mirror[net]] for net in shared if LOCAL[net] > 0})
    for net in nets:
        tracks.append((net, first + level[net] * TRACK, [t for t in terminals if t[1] == net]))

#---- coupling capacitor places ------------------------------------------------------------
# Each driver's cap sits right of its own rows; its plates meet their spines at two levels.
links = []               # (cell, bottom net, bottom level, top net, top level, cap y)
for instance, _, out, _, n_row, p_row, wcap, wdrive, _, _ in DRIVERS:
    values = {"wcap": wcap, "wdrive": wdrive}
    cap_w, cap_l = (eval(size, {}, values) for size in BOOST_CAP[1:3])
    cap = pcell("cmim", w=f"{cap_w:.2f}u", l=f"{cap_l:.2f}u")
    middle = (extent[n_row][0] + extent[p_row][1]) / 2
    cap_y = middle - cap_l / 2
    links.append((cap, f"{instance}_d", cap_y + 2.0, out, cap_y + cap_l - 2.5, cap_y))

reach = (max(core) - min(core)) / 2 + 0.4 + max(abs(side) for side in LOCAL.values()) * SPINE
hold = []                # (cell, x, y, w, top net, top level, bottom net, bottom level)
for name, w, l, top_net, bottom_net, side in CORE_CAPS:
    hold_y = (extent["cascode"][0] + extent["load"][1]) / 2 - l / 2 if side else extent["load"][1] + 0.5
    hold_x = centre + reach + 1.6 if side > 0 else centre - reach - 1.6 - w if side < 0 else None
    cell = pcell("cmim", w=f"{w:.2f}u", l=f"{l:.2f}u")
    assert side or all(hold_y + l + 1.0 < cap_y for *_, cap_y in links), f"{name} meets a coupling capacitor"
    hold.append((cell, hold_x, hold_y, w, top_net, hold_y + l - 1.5, bottom_net, hold_y + 1.5))

#---- spines -------------------------------------------------------------------------------
# One Metal4 spine a net that spans channels or reaches a capacitor: the core's nets on
# mirrored sides of the core, every other one over the median of its terminals, moved
# sideways by whole pitches until it clears the spines already placed.
levels, columns = {}, {}
for net, track_y, terminals in tracks:
    levels.setdefault(net, []).append(track_y)
    columns.setdefault(net, []).extend(t[2] for t in terminals)
for _, bottom_net, bottom_y, top_net, top_y, _ in links:
    levels[bottom_net].append(bottom_y)
    levels[top_net].append(top_y)
for _, _, _, _, top_net, top_y, bottom_net, bottom_y in hold:
    levels[top_net].append(top_y)
    levels[bottom_net].append(bottom_y)

taken = [(spine_x[net], min(levels[net]) - 0.6, max(levels[net]) + 0.6) for net in LOCAL]
for net in sorted(levels, key=lambda n: min(levels[n]) - max(levels[n])):
    if net in spine_x or len(levels[net]) < 2:
        continue
    low, high = min(levels[net]) - 0.6, max(levels[net]) + 0.6
    want = round(sorted(columns[net])[len(columns[net]) // 2] / SPINE) * SPINE
    for step in range(400):
        x = want + (step + 1) // 2 * SPINE * (1 if step % 2 else -1)
        if all(abs(x - taken_x) > SPINE - 0.01 or high < taken_low or low > taken_high
               for taken_x, taken_low, taken_high in taken):
            break
    else:
        raise AssertionError(f"no spine place for {net}")
    spine_x[net] = x
    taken.append((x, low, high))

#---- wires --------------------------------------------------------------------------------
labelled = set()
for net, track_y, terminals in tracks:
    xs = [t[2] for t in terminals]
    for _, _, terminal_x, via_y in terminals:
        box("Metal2", terminal_x - WIRE / 2, via_y, terminal_x + WIRE / 2, track_y)
        via("Metal2", "Metal3", terminal_x, track_y)
    if net in spine_x:
        xs.append(spine_x[net])
        via("Metal3", "Metal4", spine_x[net], track_y)
    low, high = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.6)  # M3.d area
    box("Metal3", low, track_y - WIRE / 2, high, track_y + WIRE / 2)
    if net in PORTS and net not in labelled:
        labelled.add(net)
        top.shapes(layout.layer(*LAYER["Metal3.text"])).insert(
            db.DText(net, db.DTrans((min(xs) + max(xs)) / 2, track_y)))
assert labelled == set(PORTS), f"ports without a track: {set(PORTS) - labelled}"

for net, x in spine_x.items():
    ys = sorted(levels[net])
    box("Metal4", x - WIRE / 2, ys[0] - 0.145, x + WIRE / 2, ys[-1] + 0.145)
    for low, high in zip(ys, ys[1:]):
        if high - low < PAD + 0.21:  # M4.b: two close pads would leave a notch
            box("Metal4", x - PAD / 2, low, x + PAD / 2, high)

#---- coupling capacitors ------------------------------------------------------------------
# Bottom plate (Metal5) and top plate (TopMetal1) reach their spines by straight wires.
cap_x = max(max(t[2] for _, _, terminals in tracks for t in terminals), max(spine_x.values())) + 2.0
for cap, bottom_net, bottom_y, top_net, top_y, cap_y in links:
    place(cap, cap_x, cap_y)
    box("Metal5", spine_x[bottom_net] - 0.2, bottom_y - 0.2, cap_x, bottom_y + 0.2)
    via("Metal4", "Metal5", spine_x[bottom_net], bottom_y)
    box("TopMetal1", spine_x[top_net] - 0.82, top_y - 0.82, cap_x + 1.0, top_y + 0.82)
    via("Metal4", "Metal5", spine_x[top_net], top_y)
    via("Metal5", "TopMetal1", spine_x[top_net], top_y)

for cell, hold_x, hold_y, w, top_net, top_y, bottom_net, bottom_y in hold:
    hold_x = cap_x if hold_x is None else hold_x
    place(cell, hold_x, hold_y)
    box("Metal5", spine_x[bottom_net], bottom_y - 0.2, hold_x + w / 2, bottom_y + 0.2)
    via("Metal4", "Metal5", spine_x[bottom_net], bottom_y)
    box("TopMetal1", spine_x[top_net], top_y - 0.82, hold_x + w / 2, top_y + 0.82)
    box("Metal5", spine_x[top_net] - 0.31, top_y - 0.31, spine_x[top_net] + 0.31, top_y + 0.31)
    via("Metal4", "Metal5", spine_x[top_net], top_y)
    via("Metal5", "TopMetal1", spine_x[top_net], top_y)

#---- output -------------------------------------------------------------------------------
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
area = top.dbbox()
print(f"ibacs_r1: {area.width():.2f} um x {area.height():.2f} um = {area.area():.0f} um2")
