import os
import xml.etree.ElementTree as tree

import pya

# devices by schematic instance path: pcell, w and l in um, fingers, drain gate source
DEVICES = {
    "xsensp.xmb": ("pmos", 25, 4, 5, "yp vbp vdd"),
    "xsensn.xmb": ("pmos", 25, 4, 5, "yn vbp vdd"),
    "xfol.xm9": ("pmos", 30, 4, 6, "f vbp vdd"),
    "xsub.xm4": ("pmos", 50, 1.25, 10, "d4 m vdd"),
    "xsub.xm5": ("pmos", 50, 1.25, 10, "d5 m vdd"),
    "xsub.xm4c": ("pmos", 25, 0.5, 5, "m vcp d4"),
    "xsub.xm5c": ("pmos", 25, 0.5, 5, "z vcp d5"),
    "xsensp.xm1": ("nmos", 100, 1, 20, "yp vcg p"),
    "xsensn.xm1": ("nmos", 100, 1, 20, "yn vcg n"),
    "xsensp.xm2": ("nmos", 27.5, 5, 5, "p yp vss"),
    "xsensn.xm2": ("nmos", 27.5, 5, 5, "n yn vss"),
    "xsub.xm3p": ("nmos", 27.5, 5, 5, "ap yp vss"),
    "xsub.xm3n": ("nmos", 27.5, 5, 5, "an yn vss"),
    "xsub.xm8p": ("nmos", 100, 1, 20, "m vcg ap"),
    "xsub.xm8n": ("nmos", 100, 1, 20, "z vcg an"),
    "xsensp.xmoff": ("nmos", 1, 0.5, 1, "yp off vss"),
    "xsensn.xmoff": ("nmos", 1, 0.5, 1, "yn off vss"),
    "xfol.xm10": ("nmos", 1, 0.5, 1, "f off vss"),
    "xfol.xm7": ("nmos", 4, 0.13, 1, "w f vss"),
    "xfol.xm6": ("nmos", 80, 1, 16, "f z w"),
}

# capacitors: w and l in um, top plate, bottom plate
CAPACITORS = {
    "xsensp.xcy": (40.8, 40.8, "yp vss"),
    "xsensn.xcy": (40.8, 40.8, "yn vss"),
    "xfol.xc1": (18, 18, "f vss"),
}

# isolated p-well of the follower: l and w in um, p-well, n-well
ISOLBOX = {"xfol.xd1": (30, 12, "w vdd")}

PORTS = "vdd vss p n z w vcg vcp vbp off".split()


def matched(*names):
    """Single fingers of equal devices, interleaved and mirrored about the middle, with a dummy at each end."""
    halves = {name: DEVICES[name][3] // 2 for name in names}
    left = []
    while any(halves.values()):
        for name in names:
            if halves[name]:
                left.append(name)
                halves[name] -= 1
    middle = [name for name in names if DEVICES[name][3] % 2]
    order = left + middle + left[::-1]
    return [("dummy", 1)] + [(name, 1) for name in order] + [("dummy", 1)]


# rows from the bottom: well, units of (device, fingers)
ROWS = [
    ("nmos", [("xsensp.xmoff", 1), ("xsensn.xmoff", 1), ("xfol.xm10", 1), ("xfol.xm7", 1)]),
    ("nmos", [("xsub.xm8p", 20), ("xsub.xm8n", 20)]),
    ("nmos", matched("xsensp.xm1", "xsensn.xm1")),
    ("nmos", matched("xsensp.xm2", "xsub.xm3p", "xsensn.xm2", "xsub.xm3n")),
    ("isolbox", [("xfol.xm6", 16)]),
    ("pmos", matched("xsub.xm4c", "xsub.xm5c")),
    ("pmos", matched("xsub.xm4", "xsub.xm5")),
    ("pmos", matched("xsensp.xmb", "xsensn.xmb", "xfol.xm9")),
]

SUPPLY = {"nmos": "vss", "pmos": "vdd"}
PITCH = 0.8  # metal tracks, 0.4 um lines
GAP = 0.4  # between finger units
RING = 1.05  # isolbox ring beyond its p-well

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


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


tracks = {}  # (layer, net, y): x from, x to; metal2 joins a row, metal4 a capacitor


def track(net, y, x, layer="Metal2"):
    low, high = tracks.get((layer, net, y), (x, x))
    tracks[layer, net, y] = min(low, x), max(high, x)


def place_row(units, x0, y0, supply, tie, ends=False):
    """Units side by side; source and drain tracks above, gate tracks below, ties below the row or at its ends."""
    reference = DEVICES[next(name for name, _ in units if name != "dummy")]

    def device(name):
        pcell_name, w, l, fingers, nets = reference if name == "dummy" else DEVICES[name]
        return pcell_name, w / fingers, l, [supply] * 3 if name == "dummy" else nets.split()

    def span(name, fingers):
        return fingers * (device(name)[2] + 0.38) + 0.3

    gates = list(dict.fromkeys(device(name)[3][1] for name, _ in units))
    sides = list(dict.fromkeys(net for name, _ in units for net in device(name)[3][::2]))
    height = max(device(name)[1] for name, _ in units)
    length = sum(span(*unit) for unit in units) + GAP * (len(units) - 1)

    # tie strip and gate tracks
    if ends:
        start, gate_y = x0 + 2.1, y0 + 0.6
    else:
        start, gate_y = x0, y0 + 1.8
        pcell("ptap1" if supply == "vss" else "ntap1", x0, y0, w=f"{length:.3f}u", l="1u")
        for i in range(int(length / 2)):
            square("Via1", x0 + 1 + 2 * i, y0 + 0.5, 0.19)
            track(tie, y0 + 0.5, x0 + 1 + 2 * i)
    gate_tracks = {net: gate_y + PITCH * i for i, net in enumerate(gates)}
    active = gate_y + PITCH * (len(gates) - 1) + 1.1
    side_tracks = {net: active + height + 0.6 + PITCH * i for i, net in enumerate(sides)}

    # devices, with drain and source strips up and gate contacts down
    x = start
    for name, fingers in units:
        pcell_name, finger, l, (drain, gate, source) = device(name)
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
    if supply == "vdd":
        rect("pSD", start - 0.18, active - 0.3, x - GAP + 0.18, active + height + 0.3)

    if ends:
        for xt in (x0 + 0.7, x - GAP + 0.6):
            pcell("ptap1", xt, active, w="0.8u", l=f"{height:.3f}u")
            rect("Metal1", xt + 0.26, active + 0.15, xt + 0.54, side_tracks[tie] + 0.15)
            square("Via1", xt + 0.4, side_tracks[tie], 0.19)
            track(tie, side_tracks[tie], xt + 0.4)
    return x - GAP + (1.4 if ends else 0), max(side_tracks.values()) + 0.6


# rows
y, right, pmos = 0.0, 0.0, []
for well, units in ROWS:
    if well == "isolbox":
        (l, w, nets), = ISOLBOX.values()
        body, nwell = nets.split()
        x0, y0 = RING, y + 4 + RING
        pcell("isolbox", x0, y0, l=f"{l}u", w=f"{w}u", cont_ring="O")
        x_end, top_y = place_row(units, x0, y0, "vss", body, ends=True)
        # the p-well must enclose its active by 1.24 um of nBuLay, which reaches 0.65 um past it
        if x_end + 0.59 > x0 + l - 2 * RING or top_y > y0 + w - 2 * RING:
            raise ValueError(f"the follower does not fit its {l} x {w} um isolbox")
        for i in range(int((l - 2 * RING) / 2)):
            square("Via1", x0 + 1 + 2 * i, y0 - 0.54, 0.19)
            track(nwell, y0 - 0.54, x0 + 1 + 2 * i)
        y = y0 + w - RING + 4
    else:
        x_end, top_y = place_row(units, 0, y, SUPPLY[well], SUPPLY[well])
        if well == "pmos":
            pmos.append((y, top_y, x_end))
        y = top_y
    right = max(right, x_end)

rect("NWell", -1, pmos[0][0] - 0.5, max(x_end for *_, x_end in pmos) + 1, pmos[-1][1])

# spines: one metal3 line a net, right of the rows
nets = list(dict.fromkeys([*(net for _, net, _ in tracks), *(net for *_, plates in CAPACITORS.values() for net in plates.split())]))
channel = right + 2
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

# tracks run to their spine
reach = {}
for (layer, net, y), (x1, x2) in tracks.items():
    xs = spine[net]
    rect(layer, min(x1, xs) - 0.2, y - 0.2, max(x2, xs) + 0.2, y + 0.2)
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

layout.write(output)
