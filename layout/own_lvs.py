import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import klayout.db as db

import rules

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech"
CELL = "cdba"
DUMMY_WARNING = "device missing 1 terminal"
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


def isolboxes(netlist, top=CELL):
    """Each isolbox of the schematic: (its line with top-level nets, its p-well's devices as (name, w, l))."""
    found = []

    def walk(name, nets, prefix):
        ports, body = netlist[name]
        mapping = dict(zip(ports, nets))
        for line in body:
            instance, nodes, model, params = split(line)
            local = [mapping.get(node, prefix + node) for node in nodes]
            if model == "isolbox":
                pwell = nodes[0]
                devices = [(prefix + other, value(p["w"]), value(p["l"])) for other, terminals, kind, p in map(split, body)
                           if kind.endswith("nmos") and terminals[3] == pwell]
                text = " ".join([instance, *local, model, *(f"{key}={item}" for key, item in params.items())])
                found.append((text, devices))
            elif model in netlist:
                walk(model, local, prefix + instance + "_")

    if top not in netlist:
        raise Failure(f"the schematic has no subcircuit {top}")
    walk(top, netlist[top][0], "")
    return found


def check_isolbox(gds, schematic):
    """Exactly one isolated p-well in the GDS, holding the gates of the schematic's devices on it and nothing else."""
    boxes = isolboxes(subcircuits(cards(schematic)))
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


def drop_dummies(path, warnings):
    """Magic's LVS netlist without the shorted dummies; Magic must have warned of exactly those."""
    kept, dropped = [], 0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5:6] and fields[5].endswith("mos") and len(set(fields[1:4])) == 1:
            dropped += 1
        else:
            kept.append(line)
    others = [warning for warning in warnings if warning != DUMMY_WARNING]
    if others or len(warnings) != dropped:
        raise Failure(f"Magic warned {len(warnings)} times for {dropped} shorted dummies: {'; '.join(sorted(set(others))) or DUMMY_WARNING}")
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


def wired(work, schematic, isolbox):
    """Magic's netlist with wiring capacitance, the schematic's port order and the isolbox line."""
    ports = subcircuits(cards(schematic))[CELL][0]
    lines = (work / "wired.spice").read_text().splitlines()
    header = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL} ")]
    if len(header) != 1:
        raise Failure(f"Magic's netlist has {len(header)} subcircuits {CELL}")
    drawn = lines[header[0]].split()[2:]
    if sorted(drawn) != sorted(ports):
        raise Failure(f"ports drawn {' '.join(drawn)} differ from the schematic's {' '.join(ports)}")
    lines[header[0]] = f".subckt {CELL} {' '.join(ports)}"

    # Magic keeps each rppd body as a node joined to nothing but capacitors, which leaves ngspice without
    # an operating point, so half of the body's capacitance goes to each end of its resistor
    bodies = resistor_bodies(work)
    capacitors, kept = [], []
    for line in lines:
        if not line.startswith("C"):
            kept.append(line)
            continue
        name, first, second, farads = line.split()[:4]
        shares = [bodies.get(node, (node,)) for node in (first, second)]
        pairs = [(a, b) for a in shares[0] for b in shares[1]]
        for i, (a, b) in enumerate(pairs):
            if a != b:
                capacitors.append((name if len(pairs) == 1 else f"{name}_{i}", a, b, value(farads) / len(pairs)))
    lines = kept
    terminals = set(ports) | {field for line in lines if line.startswith("X") for field in line.split()[1:]}
    floating = {node for _, a, b, _ in capacitors for node in (a, b)} - terminals
    if floating:
        raise Failure(f"nodes with nothing but capacitance: {' '.join(sorted(floating))}")

    instance, isolbox_nets, *_ = split(isolbox)
    if set(isolbox_nets) - terminals or instance in {line.split()[0] for line in lines if line.startswith("X")}:
        raise Failure(f"the isolbox line cannot join Magic's netlist: {isolbox}")
    ends = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[ends:ends] = [isolbox, *(f"{name} {a} {b} {farads * 1e15:.6g}f" for name, a, b, farads in capacitors)]
    return "\n".join(lines) + "\n", len(capacitors), sum(farads for *_, farads in capacitors) * 1e15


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
        text, count, total = wired(work, args.schematic, isolbox)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
        print("\n".join(lines))
        print(f"own extraction {args.out}: {count} wiring capacitors, {total:.1f} fF in all, and {isolbox}")
        return 0
    except (Failure, rules.Unreadable, subprocess.TimeoutExpired) as error:
        print(f"own {args.step} FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
