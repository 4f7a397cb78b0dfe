"""Stability bench: benches/stab.sp on a copy of the extracted cdba whose loops are opened at a gate each.

Runs under signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set), or by hand with
--header, --netlist and --dir."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import measure  # noqa: E402
from modelbench import body_of, deck, simulate  # noqa: E402

# device whose gate opens a loop: the net that drives the gate in the extraction, and the gate's own net
BREAKS = {"xsensp_xm1": ("vop", "gp"), "xsensn_xm1": ("von", "gn"), "xfol_xm7": ("f", "g")}
LOOPS = [("stab_bus.txt", "sensor"), ("stab_bus_high.txt", "sensor"), ("stab_bus_low.txt", "sensor"),
         ("stab_inner.txt", "sensor"), ("stab_follower.txt", "follower"), ("stab_replica.txt", "replica")]


def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def opened(netlist):
    """The extracted cdba as cdba_loops: each gate of BREAKS on a net of its own, both sides of each break as ports."""
    lines = cards(netlist)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt cdba ")]
    if len(starts) != 1:
        raise RuntimeError(f"the cells' netlist holds {len(starts)} subcircuits cdba")
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise RuntimeError("the subcircuit cdba has no .ends")
    ports, body = lines[start].split()[2:], lines[start + 1:end]
    nets = {field.lower() for line in body if line and line[0] not in "*." for field in line.split()[1:] if "=" not in field}
    if taken := [gate for _, gate in BREAKS.values() if gate in nets | {port.lower() for port in ports}]:
        raise RuntimeError(f"the extraction already has a net {', '.join(taken)}")

    moved, kept = set(), []
    for line in body:
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name in BREAKS:
            driver, gate = BREAKS[name]
            if fields[2].lower() != driver:
                raise RuntimeError(f"the gate of {fields[0]} is on {fields[2]}, not on {driver}, so its loop can't be opened there")
            fields[2] = gate
            moved.add(name)
            line = " ".join(fields)
        kept.append(line)
    if missing := [name for name in BREAKS if name not in moved]:
        raise RuntimeError(f"the extraction has no {', '.join(missing)}, so its loop can't be opened")
    sides = [net for pair in BREAKS.values() for net in pair]
    return "\n".join([f".subckt cdba_loops {' '.join(ports + sides)}", *kept, ".ends cdba_loops", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        print("stab: needs the corner's header, the cells' netlist and a folder", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        (folder / "cdba_loops.spice").write_text(opened(Path(args.netlist).read_text()))
        body = ".include cdba_loops.spice\n" + body_of(ROOT / "benches/stab.sp")
        values = simulate("stab", deck("loop gains", args.header, args.netlist, body), folder)
        if "z_set" not in values:
            raise RuntimeError("the deck found no z where w sits at vref")
        figures = measure.worst_loops([(label, measure.loop_figures(*measure.loop_gain(measure.load(folder / name, 7))))
                                       for name, label in LOOPS])
    except (OSError, RuntimeError, measure.BadInput) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    print(f"z_set = {values['z_set']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
