# ============================================================================
# stride_ota.py   layout of the Stride OTA with Cc
# ============================================================================

import os

import klayout.db as db

# ----------------------------------------------------------------------------
# devices of the schematic
# ----------------------------------------------------------------------------
#          kind     w      l     ng  drain  gate   source
DEVICES = {
    "Mta": ("pmos", 10.0,  2.0,  5,  "ta",  "pb",  "vdd"),
    "Mtb": ("pmos", 10.0,  2.0,  5,  "tb",  "pb",  "vdd"),
    "Mtc": ("pmos", 10.0,  2.0,  5,  "tc",  "pb",  "vdd"),
    "Ma1": ("pmos", 0.22,  0.5,  1,  "t1",  "inn", "ta"),
    "Ma2": ("pmos", 0.22,  0.5,  1,  "t1",  "inn", "ta"),
    "Ma3": ("pmos", 0.22,  0.5,  1,  "o1",  "inp", "ta"),
    "Ma4": ("pmos", 0.22,  0.5,  1,  "o1",  "inp", "ta"),
    "Mb1": ("pmos", 0.3,   0.3,  1,  "d1",  "inn", "tb"),
    "Mb2": ("pmos", 0.3,   0.3,  1,  "d1",  "inn", "tb"),
    "Mb3": ("pmos", 0.3,   0.3,  1,  "o1",  "inp", "tb"),
    "Mc1": ("pmos", 0.3,   0.3,  1,  "t1",  "inn", "tc"),
    "Mc2": ("pmos", 0.3,   0.3,  1,  "x",   "inp", "tc"),
    "Mc3": ("pmos", 0.3,   0.3,  1,  "x",   "inp", "tc"),
    "Mx":  ("nmos", 4.0,   1.0,  1,  "t1",  "t1",  "d1"),
    "M3":  ("nmos", 1.0,   8.0,  1,  "d1",  "d1",  "vss"),
    "M4":  ("nmos", 1.0,   8.0,  1,  "x",   "d1",  "vss"),
    "Mcg": ("nmos", 2.0,   1.0,  1,  "o1",  "nc",  "x"),
    "M6":  ("nmos", 0.15,  3.0,  1,  "out", "o1",  "vss"),
    "M7":  ("pmos", 92.0,  2.0,  46, "s7",  "pb",  "vdd"),
    "M8":  ("pmos", 20.0,  0.5,  4,  "out", "pc",  "s7"),
}
CC = (35.0, 35.0)

# dummies, one finger of their row's unit with every terminal on one net
DUMMIES = {
    "DA": ("pmos", 0.22, 0.5, "ta"),
    "DB": ("pmos", 0.3,  0.3, "tb"),
    "DC": ("pmos", 0.3,  0.3, "tc"),
    "DN": ("nmos", 1.0,  8.0, "vss"),
    "DT": ("pmos", 2.0,  2.0, "vdd"),
}

# ----------------------------------------------------------------------------
# placement, rows from the vss rail up
# ----------------------------------------------------------------------------
# Each row lists its well groups (net that ties the well, None for the
# substrate) left to right. Bars face the channel that takes the row's pins.
ROWS = [
    ("mirror", "up",   "vss", [(None, ["DN", "M3", "M4", "DN", "Mx", "Mcg", "M6"])]),
    ("pairs",  "down", None,  [("ta", ["DA", "Ma1", "Ma3", "Ma4", "Ma2", "DA"]),
                               ("tb", ["DB", "Mb1", "Mb3", "Mb2", "DB"]),
                               ("tc", ["DC", "Mc2", "Mc1", "Mc3", "DC"])]),
    ("tails",  "down", "vdd", [("vdd", ["DT", "Mta", "Mtb", "Mtc", "M7", "DT", "M8"])]),
]

# Metal3 tracks of the channels, bottom to top
CHANNELS = {
    "lower": ["d1", "t1", "x", "out", "o1", "nc", "inp", "inn"],
    "upper": ["ta", "tb", "tc", "pb", "s7", "pc", "out"],
}
PORTS = ["vdd", "vss", "inp", "inn", "pb", "pc", "nc", "out"]
NAMED = ["ta", "tb", "tc", "t1", "d1", "x", "o1", "s7"]

# ----------------------------------------------------------------------------
# layers and spacings (um)
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m3pin": (30, 2), "m3text": (30, 25),
}

CONTACT_X     = -0.6    # gate contact, left of the active
UNIT_LEFT     = 0.9     # row cursor to active
DEVICE_GAP    = 0.5     # active of one unit to the next cursor
TIE_GAP       = 1.0     # last pair active to its well tie
WELL_GAP      = 2.6     # tie to the next pair well, NBL.d with room
RAIL_WIDTH    = 1.0
RAIL_CLEAR    = 0.95    # rail to the nearest source bar
TRACK_PITCH   = 0.6
TRACK_WIDTH   = 0.3
CHANNEL_CLEAR = 0.7     # bars to the first track
PAD           = (0.5, 0.3)
LINK_CLEAR    = 2.0     # rows to the out link
CAP_CLEAR     = 5.0     # out link to the MIM's Metal5

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("stride_ota")
kit = db.Library.library_by_name("SG13_dev")
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pad(name, x, y, width=PAD[0], height=PAD[1]):
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def stack(x, y, low, high):
    for level in range(low, high):
        pad("m%d" % level, x, y)
        pad("via%d" % level, x, y, 0.19, 0.19)
    pad("m%d" % high, x, y)


def pcell(name, x, y, **params):
    variant = ly.add_pcell_variant(kit, kit.layout().pcell_id(name), {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(variant, db.DTrans(db.DVector(x, y))))


# ----------------------------------------------------------------------------
# unit geometry, local frame with the active from y = 0 up
# ----------------------------------------------------------------------------
variants = {}


def shapes_of(cell, name):
    return sorted((s.dbbox() for s in cell.shapes(layer[name]).each()), key=lambda b: b.left)


def variant(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in variants:
        cell = ly.cell(ly.add_pcell_variant(kit, kit.layout().pcell_id(kind),
                                            {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}))
        strips = []
        for b in shapes_of(cell, "m1"):
            if not strips or b.left > strips[-1].left:
                strips.append(b)
        activ = shapes_of(cell, "activ")
        height = max(b.top for b in activ)
        poly_top = max(b.top for b in shapes_of(cell, "poly"))
        gate = max(poly_top - 0.05, height + 0.08)
        variants[key] = {
            "cell": cell, "strips": strips, "gates": shapes_of(cell, "poly"),
            "height": height, "right": max(b.right for b in activ),
            "gate_bar": (gate, gate + 0.3), "drain_bar": (gate + 0.5, gate + 0.8),
            "source_bar": (-0.6, -0.3), "reach": gate + 0.8 - height,
        }
    return variants[key]


def unit(name):
    if name in DUMMIES:
        kind, w, l, net = DUMMIES[name]
        return variant(kind, w, l, 1), (net, net, net), True
    kind, w, l, ng, *nets = DEVICES[name]
    return variant(kind, w, l, ng), tuple(nets), False


def draw_unit(p, trans, dummy, reach):
    def local(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1).transformed(trans))

    strips = p["strips"]
    sources, drains = (strips, []) if dummy else (strips[0::2], strips[1::2])
    gate0, gate1 = p["gate_bar"]
    drain0, drain1 = p["drain_bar"]
    source0, source1 = p["source_bar"]
    gate_y = (gate0 + gate1) / 2

    # gate bar and contact
    local("poly", CONTACT_X - 0.15, gate0, p["gates"][-1].right, gate1)
    local("cont", CONTACT_X - 0.08, gate_y - 0.08, CONTACT_X + 0.08, gate_y + 0.08)
    local("m1", CONTACT_X - PAD[0] / 2, gate0, CONTACT_X + PAD[0] / 2, gate1)

    # drains to their bar
    for s in drains:
        local("m1", s.left, s.bottom, s.right, drain1)
    if drains:
        local("m1", drains[0].left, drain0, drains[-1].right, drain1)

    # sources to their bar, or on to the rail
    for s in sources:
        local("m1", s.left, min(reach, source0), s.right, s.top)
    left = CONTACT_X - 0.145 if dummy else sources[0].left
    local("m1", left, source0, sources[-1].right, source1)
    if dummy:
        local("m1", CONTACT_X - 0.145, source0, CONTACT_X + 0.145, gate_y)

    def point(x, y):
        return trans * db.DPoint(x, y)

    def centre(s):
        return (s.left + s.right) / 2

    return (point(CONTACT_X, gate_y),
            point(centre(drains[0]), (drain0 + drain1) / 2) if drains else None,
            point(centre(sources[0]), (source0 + source1) / 2))


# ----------------------------------------------------------------------------
# vertical stack
# ----------------------------------------------------------------------------
def row_units(row):
    return [unit(n)[0] for _, pattern in row[3] for n in pattern]


def tracks(channel, start):
    for index, net in enumerate(CHANNELS[channel]):
        track_y[(channel, net)] = start + CHANNEL_CLEAR + TRACK_WIDTH / 2 + index * TRACK_PITCH
    return start + 2 * CHANNEL_CLEAR + TRACK_WIDTH + TRACK_PITCH * (len(CHANNELS[channel]) - 1)


track_y, row_y, rail_y = {}, {}, {}
mirror, pairs, tails = ROWS
rail_y["vss"] = (0.0, RAIL_WIDTH)
units = row_units(mirror)
row_y["mirror"] = RAIL_WIDTH + RAIL_CLEAR + 0.6 + max(p["height"] for p in units)
channel_bottom = {"lower": row_y["mirror"] + max(p["reach"] for p in units)}
y = tracks("lower", channel_bottom["lower"])
units = row_units(pairs)
row_y["pairs"] = y + max(p["reach"] for p in units)
channel_bottom["upper"] = row_y["pairs"] + max(max(p["height"] for p in units) + 0.6, 1.24)
y = tracks("upper", channel_bottom["upper"])
units = row_units(tails)
row_y["tails"] = y + max(p["reach"] for p in units)
y = row_y["tails"] + max(p["height"] for p in units) + 0.6 + RAIL_CLEAR
rail_y["vdd"] = (y, y + RAIL_WIDTH)
channel_of = {"mirror": ("lower", "m2"), "pairs": ("lower", "m4"), "tails": ("upper", "m4")}

# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------
pins = []                      # net, point, channel, riser layer
wells = []                     # net, box
row_right = {}
for row, bars, rail, groups in ROWS:
    channel, riser = channel_of[row]
    x = 0.0
    for well_net, pattern in groups:
        well = db.DBox()
        group_left = x + UNIT_LEFT + CONTACT_X - 0.145
        for name in pattern:
            p, (drain, gate, source), dummy = unit(name)
            x += UNIT_LEFT
            shift = db.DVector(x, row_y[row] - p["height"] if bars == "up" else row_y[row] + p["height"])
            trans = db.DTrans(db.DTrans.R0 if bars == "up" else db.DTrans.M0, shift)
            top.insert(db.DCellInstArray(p["cell"].cell_index(), trans))
            reach = 0.0
            if source == rail:
                reach = (trans.inverted() * db.DPoint(0, sum(rail_y[rail]) / 2)).y
            gate_pin, drain_pin, source_pin = draw_unit(p, trans, dummy, reach)
            well += db.DBox(-0.31, -0.31, p["right"] + 0.31, p["height"] + 0.31).transformed(trans)
            if not dummy:
                pins += [(gate, gate_pin, channel, riser), (drain, drain_pin, channel, riser)]
                if well_net in (None, rail) and source != rail:
                    pins.append((source, source_pin, channel, riser))
            x += p["right"] + DEVICE_GAP

        # pair wells: the source bars run on to an ntap1 at the group's end
        if well_net not in (None, rail):
            bar = sorted(trans * db.DPoint(0, v) for v in p["source_bar"])
            tie_x = x - DEVICE_GAP + TIE_GAP
            pcell("ntap1", tie_x, row_y[row], w="1u", l="1u")
            box("m1", group_left, bar[0].y, tie_x + 0.92, bar[1].y)
            well += db.DBox(tie_x - 0.24, row_y[row] - 0.24, tie_x + 1.24, row_y[row] + 1.24)
            pins.append((well_net, db.DPoint(tie_x + 0.5, (bar[0].y + bar[1].y) / 2), "upper", "m2"))
            x = tie_x + 1.0 + WELL_GAP
        if well_net is not None:
            wells.append((well_net, well))
    row_right[row] = x

# ----------------------------------------------------------------------------
# rails: ptap1 for vss, ntap1 for vdd (1 um wide against NBL.a)
# ----------------------------------------------------------------------------
left = -1.5
rail_right = {"vss": row_right["mirror"], "vdd": row_right["tails"]}
for net, tap in (("vss", "ptap1"), ("vdd", "ntap1")):
    pcell(tap, left, rail_y[net][0], w="%gu" % (rail_right[net] - left), l="1u")
    box("m1", left, rail_y[net][0], rail_right[net], rail_y[net][1])
hull = db.DBox(left - 0.24, rail_y["vdd"][0] - 0.24, rail_right["vdd"] + 0.24, rail_y["vdd"][1] + 0.24)
for net, well in wells:
    if net == "vdd":
        hull += well
    else:
        box("nwell", well.left, well.bottom, well.right, well.top)
box("nwell", hull.left, hull.bottom, hull.right, hull.top)

# ----------------------------------------------------------------------------
# risers from the pins to the channel tracks
# ----------------------------------------------------------------------------
span = {}
for net, point, channel, riser in pins:
    ty = track_y[(channel, net)]
    level = int(riser[1])
    stack(point.x, point.y, 1, level)
    box(riser, point.x - 0.1, point.y, point.x + 0.1, ty)
    stack(point.x, ty, min(level, 3), max(level, 3))
    lo, hi = span.get((channel, net), (point.x, point.x))
    span[(channel, net)] = (min(lo, point.x), max(hi, point.x))

# out joins the two channels beside the lower rows
link_x = max(row_right["mirror"], row_right["pairs"]) + LINK_CLEAR
low, high = track_y[("lower", "out")], track_y[("upper", "out")]
box("m2", link_x - 0.1, low, link_x + 0.1, high)
for channel, ty in (("lower", low), ("upper", high)):
    stack(link_x, ty, 2, 3)
    lo, hi = span[(channel, "out")]
    span[(channel, "out")] = (min(lo, link_x), max(hi, link_x))

# ----------------------------------------------------------------------------
# Cc, bottom plate (Metal5) to x and top plate (TopMetal1) to out
# ----------------------------------------------------------------------------
cap_x = link_x + CAP_CLEAR
cap_y = channel_bottom["upper"] - 1.0 - CC[1] - 0.6
pcell("cmim", cap_x, cap_y, w="%gu" % CC[0], l="%gu" % CC[1])
x_y, out_y = track_y[("lower", "x")], track_y[("lower", "out")]
stack(cap_x - 1.5, x_y, 3, 5)
box("m5", cap_x - 1.5, x_y - 0.15, cap_x, x_y + 0.15)
stack(cap_x - 3.5, out_y, 3, 5)
pad("m5", cap_x - 3.5, out_y, 0.62, 0.62)
pad("topvia1", cap_x - 3.5, out_y, 0.42, 0.42)
box("tm1", cap_x - 4.32, out_y - 0.82, cap_x + 1.0, out_y + 0.82)
span[("lower", "x")] = (span[("lower", "x")][0], cap_x - 1.5)
span[("lower", "out")] = (span[("lower", "out")][0], cap_x - 3.5)

# ----------------------------------------------------------------------------
# tracks, ports and net names
# ----------------------------------------------------------------------------
for (channel, net), (lo, hi) in span.items():
    ty = track_y[(channel, net)]
    lo -= 1.2 if net in PORTS + NAMED else 0.0
    box("m3", lo - PAD[0] / 2, ty - TRACK_WIDTH / 2, hi + PAD[0] / 2, ty + TRACK_WIDTH / 2)
    if net in PORTS and (channel == "lower" or net != "out"):
        pad("m3pin", lo, ty, 0.3, 0.3)
        label("m3pin", net, lo, ty)
    elif net in NAMED:
        label("m3text", net, lo, ty)
for net in ("vss", "vdd"):
    pad("m1pin", left + 0.5, sum(rail_y[net]) / 2, 0.6, 0.6)
    label("m1pin", net, left + 0.5, sum(rail_y[net]) / 2)

# ----------------------------------------------------------------------------
# write
# ----------------------------------------------------------------------------
target = os.path.join(os.environ.get("GDS_DIR", "build/gds"), "stride_ota.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
ly.write(target)
size = top.dbbox()
print("wrote %s, %.1f x %.1f um" % (target, size.width(), size.height()))
