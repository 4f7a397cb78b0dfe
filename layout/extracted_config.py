"""Writes the configuration that runs cumlad's whole-cell rows on the project's own extraction of the drawn CDBA.

signoff cannot extract the isolbox, so cumlad.toml cannot give cdba its layout. This configuration takes
cumlad.toml's corners, and the locked rows whose benches instantiate the whole cdba (ac, rin, model), with
cdba as the listed leaf and build/extracted/cdba_own.spice as its netlist, so that every instance is the drawn
cell. The benches that open a loop inside a leaf (stab) can't take the flat extraction, and the long
transients (thd, function, swing, startup) run about twelve times slower on it, so they stay with the
schematic. It is the project's own check, run with --only spec, and not a sign-off."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("ac", "rin", "model")
LEAVES = ["current_sensor", "subtractor", "follower", "bias", "bus_switch"]


def value(item):
    """A TOML value as written: strings, numbers, booleans, lists and inline tables."""
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return json.dumps(item)
    return repr(item)


def table(name, entries):
    return [f"[[{name}]]"] + [f"{key} = {value(item)}" for key, item in entries.items()] + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/own/cumlad_extracted.toml")
    args = parser.parse_args(argv)
    own = tomllib.loads((ROOT / "signoff" / "cumlad.toml").read_text())
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    if own["library"]["cells"] != LEAVES:
        print(f"extracted_config: signoff/cumlad.toml no longer lists the leaves {LEAVES}", file=sys.stderr)
        return 1

    lines = ['name = "cumlad-extracted"', f'kind = {value(limits["kind"])}', f'kit = {value(limits["kit"])}', "",
             "[models]", f'no_liberty = {value(limits["models"]["no_liberty"])}', "",
             "[library]", 'cells = ["cdba", "bias", "bus_switch"]', f'schematic = {value(own["library"]["schematic"])}', "",
             "[spice]"] + [f"{key} = {value(item)}" for key, item in own["spice"].items()] + [""]
    lines += table("cell", {"name": "cdba", "schematic": "build/extracted/cdba_own.spice"})
    for corner in limits["corner"]:
        lines += table("corner", corner)
    for bench in own["bench"]:
        if bench["name"] in BENCHES:
            if "cell" in bench:
                bench = bench | {"cell": ["cdba", "bias", "bus_switch"]}
            lines += table("bench", bench)
    rows = [row for row in limits["spec"] + own.get("spec", []) if row["figure"].split(".")[0] in BENCHES]
    for row in rows:
        lines += table("spec", row)

    path = ROOT / args.out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
