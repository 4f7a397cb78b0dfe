import argparse
import math
import os
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# wide-line spacing: rule, metal, width that makes a line wide, parallel run, least space (um)
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22)]
WIDE += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
LATCHUP_UM = 20.0


class Unreadable(Exception):
    pass


def kit_layers(path=KIT):
    """{name: (layer, datatype)} for the drawing layers of the kit's layer properties."""
    try:
        entries = tree.parse(path).iter("properties")
    except (OSError, tree.ParseError) as error:
        raise Unreadable(f"cannot read the kit's layer properties {path}: {error}") from None
    layers = {}
    for entry in entries:
        name, source = entry.findtext("name") or "", entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name[:-len(".drawing")]] = int(number), int(datatype)
    missing = {"Activ", "pSD", "NWell", "TopMetal2", *METALS} - set(layers)
    if missing:
        raise Unreadable(f"{path} names no drawing layer for {', '.join(sorted(missing))}")
    return layers


def read(path, cell_name=None, layers=None):
    """{layer name: merged Region in nm} of the cell, flattened."""
    layers = layers or kit_layers()
    if not Path(path).is_file():
        raise Unreadable(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise Unreadable(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    elif len(layout.top_cells()) == 1:
        cell = layout.top_cell()
    else:
        raise Unreadable(f"{path} has {len(layout.top_cells())} top cells; name one")
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions = {}
    for name, (number, datatype) in layers.items():
        region = db.Region()
        index = layout.find_layer(number, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index), scale)
        regions[name] = region.merged()
    return regions


def disk(radius, sides=64):
    """A polygon inside the circle, so that coverage is never overstated."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * i / sides)), round(radius * math.sin(2 * math.pi * i / sides)))
                       for i in range(sides)])


def latchup(regions, limit=LATCHUP_UM):
    """LU.b: (worst distance in um from N+ active outside an n-well to a substrate tie, its place in um, passed)."""
    outside = regions["Activ"] - regions["NWell"]
    nplus, ties = outside - regions["pSD"], outside & regions["pSD"]
    if nplus.is_empty():
        return 0.0, None, True
    if ties.is_empty():
        centre = nplus.bbox().center()
        return math.inf, (centre.x / 1000, centre.y / 1000), False

    def uncovered(nm):
        return nplus - ties.minkowski_sum(disk(nm)) if nm > 0 else nplus - ties

    low, high = 0, (nplus + ties).bbox().width() + (nplus + ties).bbox().height()
    while high - low > 5:
        middle = (low + high) // 2
        low, high = (middle, high) if not uncovered(middle).is_empty() else (low, middle)
    left = uncovered(low)
    centre = left.bbox().center() if not left.is_empty() else nplus.bbox().center()
    worst = high / 1000
    return worst, (centre.x / 1000, centre.y / 1000), worst <= limit


def wide_spacing(region, wide_um, run_um, space_um):
    """(least space in um beside a line wider than wide_um over a run above run_um, its place in um, passed)."""
    half = round(wide_um * 1000 / 2)
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return None, None, True
    # unshielded, because the wide part's own edges lie on the metal's and would hide its neighbours
    search = round(space_um * 1000) + 1000
    pairs = region.separation_check(wide, search, metrics=db.Region.Projection, min_projection=round(run_um * 1000) + 1, shielded=False)
    if pairs.is_empty():
        return None, None, True
    least = min(pairs.each(), key=lambda pair: pair.distance())
    centre = least.bbox().center()
    return least.distance() / 1000, (centre.x / 1000, centre.y / 1000), least.distance() >= round(space_um * 1000)


def check(path, cell_name=None):
    """Lines of the report, and whether every rule held."""
    regions = read(path, cell_name)
    lines, passed = [], True
    worst, place, held = latchup(regions)
    passed &= held
    if place is None:
        lines.append(f"LU.b    pass  no N+ active outside an n-well; limit {LATCHUP_UM:g} um")
    else:
        lines.append(f"LU.b    {'pass' if held else 'FAIL'}  worst {worst:.3f} um from N+ active to a substrate tie at "
                     f"({place[0]:.3f}, {place[1]:.3f}); limit {LATCHUP_UM:g} um")
    for rule, metal, wide_um, run_um, space_um in WIDE:
        least, place, held = wide_spacing(regions[metal], wide_um, run_um, space_um)
        passed &= held
        condition = f"beside a line wider than {wide_um:g} um over a run above {run_um:g} um"
        if least is None:
            lines.append(f"{rule:7} pass  no space under {space_um + 1:g} um {condition}; limit {space_um:g} um")
        else:
            lines.append(f"{rule:7} {'pass' if held else 'FAIL'}  least space {least:.3f} um {condition} at "
                         f"({place[0]:.3f}, {place[1]:.3f}); limit {space_um:g} um")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules, measured on a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.gds, args.cell)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
