import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

import rules

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech"
CELL = "cdba"
DUMMY_WARNING = "device missing 1 terminal"
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
PASSIVES = ("cap_cmim", "rppd", "rhigh", "rsil")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

MAGIC_SCRIPT = """crashbackups stop
drc off
if {[catch {
gds read flat.gds
load %(cell)s
select top cell
extract do local
extract no resistance
extract all
for {set i 1} {$i <= [feedback count]} {incr i} { feedback find $i; puts -nonewline "FEEDBACK "; feedback why }
ext2spice lvs
ext2spice -o lvs.spice
ext2spice default
ext2spice cthresh 0
ext2spice -o wired.spice
} problem]} { puts "MAGIC FAILED: $problem" } else { puts "MAGIC DONE" }
quit -noprompt
"""


class Failure(Exception):
    pass


def value(text):
    number = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    if not number:
        raise Failure(f"cannot read the value {text}")
    return float(number.group(1)) * SCALE.get(number.group(2), 1)


def cards(path):
    """Lines of a SPICE file with continuations joined and comments left out."""
    if not Path(path).is_file():
        raise Failure(f"no netlist at {path}")
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits(lines):
    """{name: (ports, instance lines)}."""
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current and not fields[0].startswith("."):
            found[current][1].append(line)
    return found


def split(line):
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return fields[0], nodes[:-1], nodes[-1], params


def flat(netlist, top=CELL):
    """The schematic's devices as (name, nets, model, params), named flat as signoff does (xfol/XM6 is xfol_XM6)."""
    found = []

    def walk(name, nets, prefix):
        ports, body = netlist[name]
        mapping = dict(zip(ports, nets))
        for line in body:
            instance, nodes, model, params = split(line)
            local = [mapping.get(node, prefix + node) for node in nodes]
            if model in netlist:
                walk(model, local, prefix + instance + "_")
            else:
                found.append((prefix + instance, local, model, params))

    if top not in netlist:
        raise Failure(f"the schematic has no subcircuit {top}")
    walk(top, netlist[top][0], "")
    return found


def isolboxes(devices):
    """Each isolbox of the schematic: (its line with flat names, its p-well's devices as (name, w, l))."""
    found = []
    for name, nets, model, params in devices:
        if model == "isolbox":
            held = [(other, value(p["w"]), value(p["l"])) for other, terminals, kind, p in devices
                    if kind.endswith("nmos") and terminals[3] == nets[0]]
            found.append((" ".join([name, *nets, model, *(f"{key}={item}" for key, item in params.items())]), held))
    return found


def check_isolbox(gds, schematic):
    """Exactly one isolated p-well in the GDS, holding the gates of the schematic's devices on it and nothing else."""
    boxes = isolboxes(flat(subcircuits(cards(schematic))))
    if len(boxes) != 1:
        raise Failure(f"the schematic has {len(boxes)} isolboxes, not one")
    (line, devices), = boxes
    if not devices:
        raise Failure("no NMOS sits on the isolbox's p-well in the schematic")

    regions = rules.read(gds, CELL)
    holes = db.Region([db.Polygon(list(polygon.each_point_hole(i))) for polygon in regions["NWell"].each()
                       for i in range(polygon.holes())])
    wells = db.Region([polygon for polygon in holes.each() if (db.Region(polygon) - regions["nBuLay"]).is_empty()])
    if wells.count() != 1:
        raise Failure(f"the GDS has {wells.count()} isolated p-wells (n-well rings over nBuLay), not one")
    gates = regions["GatPoly"] & regions["Activ"]
    astride = (regions["Activ"].interacting(wells) - wells) + (gates.interacting(wells) - wells)
    if not astride.is_empty():
        box = astride.bbox()
        raise Failure(f"active area crosses the isolbox's edge near ({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f})")
    inside = (gates & wells).area() / 1e6
    expected = sum(w * l for _, w, l in devices) * 1e12
    names = ", ".join(name for name, _, _ in devices)
    if abs(inside - expected) > 0.01 * expected:
        raise Failure(f"gate area in the isolbox is {inside:.2f} um2, but {names} needs {expected:.2f} um2")
    return line, [f"isolbox: one, {wells.bbox().width() / 1000:.2f} x {wells.bbox().height() / 1000:.2f} um of p-well, "
                  f"holding {names} ({inside:.2f} um2 of gate, {expected:.2f} in the schematic)"]


def flatten(gds, work):
    """The cell flattened, without the labels that the PCells carry (sub! and well would join nets by name)."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Failure(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(CELL):
        raise Failure(f"{gds} has no cell {CELL}")
    top = layout.cell(CELL)
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                shapes = cell.shapes(index)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    top.flatten(-1, True)
    layout.write(str(work / "flat.gds"))


def magic(work):
    for name in ("lvs.spice", "wired.spice", f"{CELL}.ext"):
        (work / name).unlink(missing_ok=True)
    (work / "extract.tcl").write_text(MAGIC_SCRIPT % {"cell": CELL})
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(TECH / "magic/ihp-sg13g2.magicrc"), "extract.tcl"]
    with open(work / "magic.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (work / "magic.log").read_text()
    if result.returncode or "MAGIC DONE" not in text:
        failed = [line for line in text.splitlines() if "MAGIC FAILED" in line or "Error" in line]
        raise Failure(f"Magic failed (exit {result.returncode}): {'; '.join(failed) or 'see ' + str(work / 'magic.log')}")
    for name in ("lvs.spice", "wired.spice", f"{CELL}.ext"):
        if not (work / name).is_file():
            raise Failure(f"Magic wrote no {work / name}")
    return [line.split(" ", 1)[1].strip().rstrip(";") for line in text.splitlines() if line.startswith("FEEDBACK ")]


def dummy(model, nodes):
    return bool(MOS.fullmatch(model)) and len(set(nodes[:3])) == 1


def check_dummies(warnings, dropped):
    """Magic must have warned of exactly the shorted dummies and of nothing else."""
    others = [warning for warning in warnings if warning != DUMMY_WARNING]
    if others or len(warnings) != dropped:
        raise Failure(f"Magic warned {len(warnings)} times for {dropped} shorted dummies: {'; '.join(sorted(set(others))) or DUMMY_WARNING}")


def drop_dummies(path, warnings):
    """Magic's LVS netlist without the shorted dummies."""
    kept, dropped = [], 0
    for line in Path(path).read_text().splitlines():
        fields = split(line) if line.startswith("X") else None
        if fields and dummy(fields[2], fields[1]):
            dropped += 1
        else:
            kept.append(line)
    check_dummies(warnings, dropped)
    Path(path).write_text("\n".join(kept) + "\n")
    return dropped


def netgen(work, schematic):
    """Compare Magic's netlist with the schematic less its isolbox line; (matched, report lines)."""
    lines = Path(schematic).read_text().splitlines()
    reduced = [line for line in lines if not (line[:1] in "Xx" and split(line)[2] == "isolbox")]
    if len(lines) - len(reduced) != 1:
        raise Failure(f"{schematic} has {len(lines) - len(reduced)} isolbox lines, not one")
    (work / "schematic.spice").write_text("\n".join(reduced) + "\n")
    report = work / "netgen.out"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"lvs.spice {CELL}", f"schematic.spice {CELL}",
               str(TECH / "netgen/ihp-sg13g2_setup.tcl"), report.name]
    with open(work / "netgen.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode or not report.is_file():
        raise Failure(f"netgen failed (exit {result.returncode}), see {work / 'netgen.log'}")
    text = report.read_text()
    final = text.rpartition("Final result:")[2].strip().splitlines()
    if not final:
        raise Failure(f"{report} has no final result")
    counts = [" ".join(line.split()) for line in text.splitlines() if line.startswith("Number of")][-2:]
    matched = final[0] == "Circuits match uniquely." and "error" not in text.rpartition("Final result:")[2].lower()
    verdict = " ".join(line.strip() for line in final if line.strip() not in ("", "."))
    return matched, [f"netgen: {verdict}", *(f"  {line}" for line in counts), f"  report: {report}"]


def resistor_bodies(work):
    """{body node: its resistor's two ends}, from Magic's .ext file."""
    path = work / f"{CELL}.ext"
    if not path.is_file():
        raise Failure(f"Magic wrote no {path}")
    bodies = {}
    for line in path.read_text().splitlines():
        fields = shlex.split(line)
        if fields[:2] == ["device", "rsubckt"]:
            nodes = [field for field in fields[7:] if "=" not in field]
            bodies[nodes[1]] = (nodes[4], nodes[7])
    return bodies


def same_device(device, model, nodes):
    _, nets, kind, _ = device
    if kind != model:
        return False
    if MOS.fullmatch(model):
        return nets[1] == nodes[1] and nets[3] == nodes[3] and {nets[0], nets[2]} == {nodes[0], nodes[2]}
    if model == "cap_cmim":
        return nets == nodes
    return {*nets[:2]} == {*nodes[:2]} and nets[2:] == nodes[2:]


def sized(name, drawn, wanted, key):
    """A drawn size within 1% of the schematic's, or a failure that names both."""
    if key not in drawn:
        raise Failure(f"Magic gives {name} no {key}")
    if abs(drawn[key] - wanted) > 0.01 * wanted:
        raise Failure(f"{name} is drawn with {key} = {drawn[key] * 1e6:.4g} um, and the schematic has {wanted * 1e6:.4g} um")


def merged(lines, devices, warnings):
    """Magic's devices as the schematic's, each under its flat name: fingers joined, shorted dummies dropped."""
    wanted = [device for device in devices if device[2] != "isolbox"]
    nets = {net for _, terminals, _, _ in wanted for net in terminals}
    parts, dropped = defaultdict(list), 0
    for line in lines:
        if not line.startswith("X"):
            continue
        name, nodes, model, params = split(line)
        if dummy(model, nodes):
            dropped += 1
            continue
        if not MOS.fullmatch(model) and model not in PASSIVES:
            raise Failure(f"Magic's {name} is a {model}, which the extraction does not take")
        if unnamed := [node for node in nodes if node not in nets]:
            raise Failure(f"Magic's {name} ({model}) is on {', '.join(unnamed)}, which no label names as a net of the schematic")
        same = [device for device in wanted if same_device(device, model, nodes)]
        if len(same) != 1:
            found = "no device" if not same else "any of " + ", ".join(device[0] for device in same)
            raise Failure(f"Magic's {name} ({model} {' '.join(nodes)}) is {found} of the schematic")
        parts[same[0][0]].append((nodes, {key: value(item) for key, item in params.items()}))
    check_dummies(warnings, dropped)

    out = []
    for name, terminals, model, params in wanted:
        found = parts.get(name)
        if not found:
            raise Failure(f"{name} of the schematic ({model} {' '.join(terminals)}) is not in the layout")
        if value(params.get("m", "1")) != 1:
            raise Failure(f"{name} has m = {params['m']}, which the extraction does not merge")
        if not MOS.fullmatch(model):
            if len(found) > 1:
                raise Failure(f"{name} is drawn as {len(found)} devices")
            (nodes, drawn), = found
            for key in ("w", "l"):
                sized(name, drawn, value(params[key]), key)
            out.append(" ".join([name, *nodes, model, *(f"{key}={drawn[key] * 1e6:.6g}u" for key in ("w", "l"))]))
            continue

        for number, (_, drawn) in enumerate(found):
            sized(f"{name} (finger {number + 1} of {len(found)})", drawn, value(params["l"]), "l")
        sized(name, {"w": sum(drawn.get("w", 0) for _, drawn in found)}, value(params["w"]), "w")

        # each finger's areas go to the schematic's drain and source, whichever end Magic named first
        sums = dict.fromkeys(("as", "ad", "ps", "pd"), 0.0)
        for nodes, drawn in found:
            flipped = nodes[0] != terminals[0]
            for key in sums:
                own = key[0] + {"d": "s", "s": "d"}[key[1]] if flipped else key
                if own not in drawn:
                    raise Failure(f"Magic gives a finger of {name} no {own}")
                sums[key] += drawn[own]
        sizes = [f"{key}={params[key]}" for key in ("w", "l", "ng") if key in params]
        # pre_layout=0 is the kit's switch for a netlist whose wiring capacitance is extracted
        out.append(" ".join([name, *terminals, model, *sizes, *(f"{key}={item:.6g}" for key, item in sums.items()), "pre_layout=0"]))
    return out, dropped


def wired(work, schematic, isolbox, warnings):
    """Magic's netlist with wiring capacitance, the schematic's devices, names and port order, and the isolbox line."""
    ports = subcircuits(cards(schematic))[CELL][0]
    lines = cards(work / "wired.spice")
    header = [line for line in lines if line.lower().startswith(f".subckt {CELL} ")]
    if len(header) != 1:
        raise Failure(f"Magic's netlist has {len(header)} subcircuits {CELL}")
    drawn = header[0].split()[2:]
    if sorted(drawn) != sorted(ports):
        raise Failure(f"ports drawn {' '.join(drawn)} differ from the schematic's {' '.join(ports)}")
    devices, dropped = merged(lines, flat(subcircuits(cards(schematic))), warnings)

    # Magic keeps each rppd body as a node joined to nothing but capacitors, which leaves ngspice without
    # an operating point, so half of the body's capacitance goes to each end of its resistor
    bodies = resistor_bodies(work)
    totals = defaultdict(list)
    for line in lines:
        if not line.startswith("C"):
            continue
        _, first, second, farads = line.split()[:4]
        shares = [bodies.get(node, (node,)) for node in (first, second)]
        pairs = [(a, b) for a in shares[0] for b in shares[1]]
        for a, b in pairs:
            if a != b:
                totals[min(a, b), max(a, b)].append(value(farads) / len(pairs))

    # Magic's order varies from run to run, so the capacitors go by their nets, one for each pair
    pairs = [(a, b, math.fsum(parts)) for (a, b), parts in sorted(totals.items()) if math.fsum(parts) > 0]
    capacitors = [(f"C{n}", a, b, farads) for n, (a, b, farads) in enumerate(pairs)]
    terminals = set(ports) | {node for line in devices for node in split(line)[1]}
    floating = {node for _, a, b, _ in capacitors for node in (a, b)} - terminals
    if floating:
        raise Failure(f"nodes with nothing but capacitance: {' '.join(sorted(floating))}")

    instance, isolbox_nets, *_ = split(isolbox)
    if set(isolbox_nets) - terminals or instance in {line.split()[0] for line in devices}:
        raise Failure(f"the isolbox line cannot join Magic's netlist: {isolbox}")
    text = [f"* {CELL} extracted by Magic: one device for each of the schematic's, its fingers merged, with the schematic's names",
            f".subckt {CELL} {' '.join(ports)}", *devices, isolbox,
            *(f"{name} {a} {b} {farads * 1e15:.6g}f" for name, a, b, farads in capacitors), f".ends {CELL}"]
    return "\n".join(text) + "\n", len(devices), dropped, len(capacitors), sum(farads for *_, farads in capacitors) * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic and netgen on the drawn cdba, with its isolbox checked on the GDS")
    parser.add_argument("step", choices=["lvs", "extract"])
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("--work", default="build/own_lvs")
    parser.add_argument("--out", help="extract: the netlist to write")
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        isolbox, lines = check_isolbox(args.gds, args.schematic)
        flatten(args.gds, work)
        warnings = magic(work)
        if args.step == "lvs":
            dropped = drop_dummies(work / "lvs.spice", warnings)
            matched, report = netgen(work, args.schematic)
            lines += [f"magic: {dropped} shorted dummies dropped", *report]
            print("\n".join(lines))
            print(f"own LVS {'MATCH' if matched else 'MISMATCH'} {CELL} (isolbox checked on the GDS, not by netgen)")
            return 0 if matched else 1
        if not args.out:
            raise Failure("extract needs --out")
        text, count, dropped, capacitors, total = wired(work, args.schematic, isolbox, warnings)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
        print("\n".join(lines))
        print(f"own extraction {args.out}: {count} devices named as in the schematic ({dropped} shorted dummies dropped), "
              f"{capacitors} wiring capacitors, {total:.1f} fF in all, and {isolbox}")
        return 0
    except (Failure, rules.Unreadable, subprocess.TimeoutExpired) as error:
        print(f"own {args.step} FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
