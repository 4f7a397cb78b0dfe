"""Writes the configuration that runs cumlad's rows on the project's own extraction of the drawn CDBA.

signoff cannot extract the isolbox, so cumlad.toml cannot give cdba its layout. This configuration is
cumlad.toml with cdba as the listed leaf and build/extracted/cdba_own.spice as its netlist, so that every
bench simulates all five instances from the drawn cell. It is the project's own check, not a sign-off."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = '["current_sensor", "subtractor", "follower", "bias", "bus_switch"]'


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/own/cumlad_extracted.toml")
    args = parser.parse_args(argv)
    text = (ROOT / "signoff" / "cumlad.toml").read_text()
    if text.count(LEAVES) < 2:
        print(f"extracted_config: signoff/cumlad.toml no longer lists the leaves as {LEAVES}", file=sys.stderr)
        return 1

    # the planted faults patch the schematic leaves, which this run does not simulate
    text = re.split(r"(?m)^# planted faults", text)[0].split("[[fault]]")[0]
    text = text.replace(LEAVES, '["cdba", "bias", "bus_switch"]')
    text = 'name = "cumlad-extracted"\n' + text
    text += '\n[[cell]]\nname = "cdba"\nschematic = "build/extracted/cdba_own.spice"\n'
    path = ROOT / args.out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
