import itertools
import os
import xml.etree.ElementTree as tree

import pya

# devices by instance path: pcell, w and l in um, fingers as drawn, drain gate source
# the OTA loads and MCG have one finger in the schematic and two half-width fingers here,
# for a common centroid and a short row; LVS merges them back
DEVICES = {
    "xsensp.xms": ("nmos", 100, 10, 20, "p vbs vss"),
    "xsensn.xms": ("nmos", 100, 10, 20, "n vbs vss"),
    "xsensp.xm1": ("nmos", 80, 0.5, 16, "z vop p"),
    "xsensn.xm1": ("nmos", 80, 0.5, 16, "m von n"),
    "xsensp.xmt": ("pmos", 60, 4, 12, "xsensp.t vbt vdd"),
    "xsensn.xmt": ("pmos", 60, 4, 12, "xsensn.t vbt vdd"),
    "xsensp.xmpa": ("pmos", 40, 4, 8, "vop p xsensp.t"),
    "xsensp.xmpb": ("pmos", 40, 4, 8, "xsensp.dm vcg xsensp.t"),
    "xsensn.xmpa": ("pmos", 40, 4, 8, "von n xsensn.t"),
    "xsensn.xmpb": ("pmos", 40, 4, 8, "xsensn.dm vcg xsensn.t"),
    "xsensp.xmna": ("nmos", 6, 6, 2, "vop xsensp.dm vss"),
    "xsensp.xmnb": ("nmos", 6, 6, 2, "xsensp.dm xsensp.dm vss"),
    "xsensn.xmna": ("nmos", 6, 6, 2, "von xsensn.dm vss"),
    "xsensn.xmnb": ("nmos", 6, 6, 2, "xsensn.dm xsensn.dm vss"),
    "xsensp.xmoff": ("nmos", 1, 0.5, 1, "vop off vss"),
    "xsensn.xmoff": ("nmos", 1, 0.5, 1, "von off vss"),
    "xsub.xm4": ("pmos", 24, 1.25, 6, "xsub.d4 xsub.g vdd"),
    "xsub.xm5": ("pmos", 24, 1.25, 6, "xsub.d5 m vdd"),
    "xsub.xm4c": ("pmos", 120, 0.5, 24, "m vcp xsub.d4"),
    "xsub.xm5c": ("pmos", 120, 0.5, 24, "z vcp xsub.d5"),
    "xfol.xm6": ("nmos", 60, 1, 12, "xfol.x z w"),
    "xfol.xm7": ("nmos", 64, 0.13, 16, "w f vss"),
    "xfol.xm9": ("pmos", 280, 2, 28, "xfol.x xfol.vp vdd"),
    "xfol.xmp": ("pmos", 10, 2, 1, "xfol.vp xfol.vp vdd"),
    "xfol.xmr": ("nmos", 2.8, 2, 1, "xfol.vp xfol.bn vss"),
    "xfol.xmb": ("pmos", 1.25, 4, 1, "xfol.bn vbp vdd"),
    "xfol.xmd": ("nmos", 2, 2, 1, "xfol.bn xfol.bn vss"),
    "xfol.xmcg": ("pmos", 7, 0.5, 2, "f w xfol.x"),
    "xfol.xms": ("nmos", 6, 2, 1, "f xfol.bn vss"),
    "xfol.xm10": ("nmos", 1, 0.5, 1, "f off vss"),
    "xfol.xm11": ("nmos", 1, 0.5, 1, "xfol.bn off vss"),
}

# rppd, straight: w and l in um, left end, right end
RESISTORS = {
    "xsub.xrg": (2, 75, "m xsub.g"),
    "xsensp.xrc": (2, 40, "vop xsensp.vc"),
    "xsensn.xrc": (2, 40, "von xsensn.vc"),
}

# cap_cmim: w and l in um, top plate, bottom plate
CAPACITORS = {
    "xsensp.xcc": (23, 23, "xsensp.vc vss"),
    "xsensn.xcc": (23, 23, "xsensn.vc vss"),
    "xfol.xc1": (30, 30, "f vss"),
    "xfol.xcx": (18, 18, "xfol.x f"),
}

# isolated p-well of the follower: l and w in um, p-well, n-well
ISOLBOX = {"xfol.xd1": (30, 12, "w vdd")}

PORTS = "vdd vss p n z w vcg vcp vbp off vbs vbt".split()

PITCH = 0.8  # metal tracks, 0.4 um lines
GAP = 0.4  # between finger units
RING = 1.05  # isolbox ring beyond its p-well


def spread(name):
    return [(name, 1, False)] * DEVICES[name][3]


def matched(*names, fingers=None):
    """Single fingers of a matched group, interleaved and mirrored about the middle, with a dummy at each end."""
    counts = {name: fingers or DEVICES[name][3] for name in names}
    halves = {name: count // 2 for name, count in counts.items()}
    left = []
    while any(halves.values()):
        for name in names:
            if halves[name]:
                left.append(name)
                halves[name] -= 1
    middle = [name for name in names if counts[name] % 2]
    order = left + middle + left[::-1]
    return [(order[0], 1, True)] + [(name, 1, False) for name in order] + [(order[-1], 1, True)]


# rows from the bottom, as units of (device, fingers, dummy)
NMOS_ROWS = [
    [*spread("xsensp.xmoff"), *spread("xsensn.xmoff"), *spread("xfol.xm10"), *spread("xfol.xm11"),
     *matched("xfol.xmd", "xfol.xms", "xfol.xmr"), *spread("xfol.xm7"),
     *matched("xsensp.xmna", "xsensp.xmnb"), *matched("xsensn.xmna", "xsensn.xmnb")],
    matched("xsensp.xm1", "xsensn.xm1"),
    # the sinks take four rows, alternating which comes first so that the pair shares a centroid
    *[matched("xsensp.xms", "xsensn.xms", fingers=5), matched("xsensn.xms", "xsensp.xms", fingers=5)] * 2,
]
ISOLATED_ROW = [("xfol.xm6", DEVICES["xfol.xm6"][3], False)]
MCG_ROW = [("xfol.xmcg", DEVICES["xfol.xmcg"][3], False)]
# p-channel rows with the net of their n-well; each sensor's input pair sits in a well of its own on its tail
PMOS_ROWS = [
    (matched("xsub.xm4c", "xsub.xm5c") + matched("xsub.xm4", "xsub.xm5"), "vdd"),
    (matched("xsensp.xmpa", "xsensp.xmpb"), "xsensp.t"),
    (matched("xsensn.xmpa", "xsensn.xmpb"), "xsensn.t"),
    (matched("xsensp.xmt", "xsensn.xmt"), "vdd"),
    (matched("xfol.xm9", "xfol.xmp") + matched("xfol.xmb"), "vdd"),
]
WELL_GAP = 2.5  # leaves 2 um between n-wells on different nets, where NW.b1 asks for 1.8

# follower band offsets from the isolbox's p-well corner, chosen so that no track crosses another net's
RESISTOR_Y = {"xsensp.xrc": 0.9, "xsensn.xrc": 4.9, "xsub.xrg": 8.4}
MCG_Y = -3.2

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cdba")

lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
LAYERS = {}
for entry in tree.parse(lyp).iter("properties"):
    name, source = entry.findtext("name"), entry.findtext("source")
    if name and source and "/" in source:
        number, datatype = source.split("@")[0].split("/")
        LAYERS[name] = layout.layer(int(number), int(datatype))


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer + ("" if "." in layer else ".drawing")]).insert(
        pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


tracks = {}  # (layer, net, y): x from, x to; metal2 joins a row, metal4 a capacitor
drawn = {}  # fingers placed per device


def track(net, y, x, layer="Metal2"):
    low, high = tracks.get((layer, net, y), (x, x))
    tracks[layer, net, y] = min(low, x), max(high, x)


def place_row(units, x0, y0, kind, tie, ends=False):
    """Units side by side; source and drain tracks above, gate tracks below, ties below the row or at its ends."""
    # dummies sit on the row's own tie, since a dummy on vdd in a well held at t would forward-bias its junctions
    def device(name, dummy):
        pcell_name, w, l, fingers, nets = DEVICES[name]
        return pcell_name, w / fingers, l, [tie] * 3 if dummy else nets.split()

    def span(name, fingers):
        return fingers * (DEVICES[name][2] + 0.38) + 0.3

    gates = list(dict.fromkeys(device(name, dummy)[3][1] for name, _, dummy in units))
    sides = list(dict.fromkeys(net for name, _, dummy in units for net in device(name, dummy)[3][::2]))
    height = max(device(name, dummy)[1] for name, _, dummy in units)
    length = sum(span(name, fingers) for name, fingers, _ in units) + GAP * (len(units) - 1)

    # tie strip and gate tracks
    if ends:
        start, gate_y = x0 + 2.1, y0 + 0.6
    else:
        start, gate_y = x0, y0 + 1.8
        pcell("ptap1" if kind == "nmos" else "ntap1", x0, y0, w=f"{length:.3f}u", l="1u")
        for i in range(max(1, int(length / 2))):
            square("Via1", x0 + 1 + 2 * i, y0 + 0.5, 0.19)
            track(tie, y0 + 0.5, x0 + 1 + 2 * i)
    gate_tracks = {net: gate_y + PITCH * i for i, net in enumerate(gates)}
    active = gate_y + PITCH * (len(gates) - 1) + 1.1
    side_tracks = {net: active + height + 0.6 + PITCH * i for i, net in enumerate(sides)}

    # devices, with drain and source strips up and gate contacts down
    x = start
    for name, fingers, dummy in units:
        pcell_name, finger, l, (drain, gate, source) = device(name, dummy)
        if not dummy:
            drawn[name] = drawn.get(name, 0) + fingers
        pcell(pcell_name, x, active, w=f"{finger * fingers:.3f}u", l=f"{l}u", ng=fingers)
        for i in range(fingers + 1):
            xs, net = x + 0.15 + i * (l + 0.38), (source, drain)[i % 2]
            y = side_tracks[net]
            rect("Metal1", xs - 0.14, active + finger - 0.1, xs + 0.14, y + 0.15)
            square("Via1", xs, y, 0.19)
            track(net, y, xs)
        for i in range(fingers):
            xg, y = x + 0.34 + i * (l + 0.38) + l / 2, gate_tracks[gate]
            pad = max(l, 0.3) / 2
            rect("GatPoly", xg - l / 2, active - 0.4, xg + l / 2, active)
            rect("GatPoly", xg - pad, active - 0.635, xg + pad, active - 0.335)
            square("Cont", xg, active - 0.485, 0.16)
            rect("Metal1", xg - 0.14, active - 0.355, xg + 0.14, y - 0.15)
            square("Via1", xg, y, 0.19)
            track(gate, y, xg)
        x += span(name, fingers) + GAP

    # one implant over the row, since the devices' own pSD would leave notches
    if kind == "pmos":
        rect("pSD", start - 0.18, active - 0.3, x - GAP + 0.18, active + height + 0.3)

    if ends:
        for xt in (x0 + 0.7, x - GAP + 0.6):
            pcell("ptap1", xt, active, w="0.8u", l=f"{height:.3f}u")
            rect("Metal1", xt + 0.26, active + 0.15, xt + 0.54, side_tracks[tie] + 0.15)
            square("Via1", xt + 0.4, side_tracks[tie], 0.19)
            track(tie, side_tracks[tie], xt + 0.4)
    return x - GAP + (1.4 if ends else 0), max(side_tracks.values()) + 0.6


def place_resistor(name, x, y):
    """A straight rppd along x from its left end at x; each end rises to its own track."""
    w, l, ends = RESISTORS[name]
    left, right = ends.split()
    pcell("rppd", x + l, y, rotation=1, w=f"{w}u", l=f"{l}u", b=0)
    for net, xv, yv in ((left, x - 0.28, y + w - 0.5), (right, x + l + 0.28, y + 0.5)):
        square("Via1", xv, yv, 0.19)
        track(net, yv, xv)


# n-channel rows
y = 0.0
for units in NMOS_ROWS:
    _, y = place_row(units, 0, y, "nmos", "vss")

# follower band: M6 in its isolbox, then the resistors, then MCG in an n-well of its own on x
(l, w, nets), = ISOLBOX.values()
body, nwell = nets.split()
x0, y0 = RING, y + 4 + RING + 1
pcell("isolbox", x0, y0, l=f"{l}u", w=f"{w}u", cont_ring="O")
x_end, top_y = place_row(ISOLATED_ROW, x0, y0, "nmos", body, ends=True)
# the p-well must enclose its active by 1.24 um of nBuLay, which reaches 0.65 um past it
if x_end + 0.59 > x0 + l - 2 * RING or top_y > y0 + w - 2 * RING:
    raise ValueError(f"the follower does not fit its {l} x {w} um isolbox")
for i in range(int((l - 2 * RING) / 2)):
    square("Via1", x0 + 1 + 2 * i, y0 - 0.54, 0.19)
    track(nwell, y0 - 0.54, x0 + 1 + 2 * i)

x_resistor = x0 + l - RING + 3
for name, offset in RESISTOR_Y.items():
    place_resistor(name, x_resistor, y0 + offset)

x_mcg = x_resistor + max(l for _, l, _ in RESISTORS.values()) + 3
x_end, top_y = place_row(MCG_ROW, x_mcg, y0 + MCG_Y, "pmos", DEVICES["xfol.xmcg"][4].split()[2])
rect("NWell", x_mcg - 1, y0 + MCG_Y - 0.5, x_end + 1, top_y)
y = y0 + w - RING + 4

# p-channel rows, one n-well for each run of rows on the same net
bottom, right, well = y, 0.0, PMOS_ROWS[0][1]
for units, net in PMOS_ROWS:
    if net != well:
        rect("NWell", -1, bottom - 0.5, right + 1, y)
        y += WELL_GAP
        bottom, right, well = y, 0.0, net
    x_end, y = place_row(units, 0, y, "pmos", net)
    right = max(right, x_end)
rect("NWell", -1, bottom - 0.5, right + 1, y)

if drawn != {name: device[3] for name, device in DEVICES.items()}:
    raise ValueError(f"fingers drawn differ from the size table: {drawn}")

# spines: one metal3 line a net, right of the rows
nets = list(dict.fromkeys([*(net for _, net, _ in tracks), *(net for *_, plates in CAPACITORS.values() for net in plates.split())]))
channel = top.dbbox().right + 2
spine = {net: channel + PITCH * i for i, net in enumerate(nets)}

# capacitors right of the spines, each with a top-plate tab in TopMetal1 and a bottom-plate tab in Metal5
cap_x, cap_y = channel + PITCH * len(nets) + 4, 0.0
for name, (w, l, plates) in CAPACITORS.items():
    top_net, bottom_net = plates.split()
    pcell("cmim", cap_x, cap_y, w=f"{w}u", l=f"{l}u")
    ty, by = cap_y + l / 2 + 1.5, cap_y + l / 2 - 1.5
    rect("TopMetal1", cap_x - 3.2, ty - 0.82, cap_x + 1, ty + 0.82)
    square("TopVia1", cap_x - 2.4, ty, 0.42)
    square("Metal5", cap_x - 2.4, ty, 1.0)
    square("Via4", cap_x - 2.4, ty, 0.19)
    rect("Metal5", cap_x - 1.5, by - 0.5, cap_x, by + 0.5)
    square("Via4", cap_x - 1, by, 0.19)
    track(top_net, ty, cap_x - 2.4, "Metal4")
    track(bottom_net, by, cap_x - 1, "Metal4")
    cap_y += l + 4

# tracks of two nets on one layer must not meet once run to their spines
runs = [(layer, net, y, min(x1, spine[net]), max(x2, spine[net])) for (layer, net, y), (x1, x2) in tracks.items()]
for a, b in itertools.combinations(runs, 2):
    if a[0] == b[0] and a[1] != b[1] and abs(a[2] - b[2]) < PITCH - 0.001 and a[3] < b[4] + 0.6 and b[3] < a[4] + 0.6:
        raise ValueError(f"{a[0]} tracks of {a[1]} and {b[1]} meet at y = {a[2]:.2f} and {b[2]:.2f} um")

# tracks run to their spine
reach = {}
for layer, net, y, x1, x2 in runs:
    xs = spine[net]
    rect(layer, x1 - 0.2, y - 0.2, x2 + 0.2, y + 0.2)
    square("Via2" if layer == "Metal2" else "Via3", xs, y, 0.19)
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))
for net, (low, high) in reach.items():
    rect("Metal3", spine[net] - 0.2, low - 0.2, spine[net] + 0.2, high + 0.2)

# port labels on the spines
for net in PORTS:
    x, (low, high) = spine[net], reach[net]
    rect("Metal3.pin", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    top.shapes(LAYERS["Metal3.text"]).insert(pya.Text(net, nm(x), nm((low + high) / 2)))

# inner nets labelled on their spines with the schematic's flat names (xsensp.t is xsensp_t), so that the
# extraction carries them
for net in nets:
    if net not in PORTS:
        x, (low, high) = spine[net], reach[net]
        top.shapes(LAYERS["Metal3.text"]).insert(pya.Text(net.replace(".", "_"), nm(x), nm((low + high) / 2)))

layout.write(output)
