"""The crossing grid: every process corner against every passive corner, at both supplies and both temperatures.

signoff only runs corners that a configuration names, so the grid lives in a scratch copy of the configuration
under build/, whose limits are the locked ones with the grid's corners added. Nothing here judges a row."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
PROCESSES = ("ss", "tt", "ff")
PASSIVES = ("wcs", "typical", "bcs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 85)


def point_name(process, passives, vdd, temp):
    return f"{process}_{passives[:3]}_{round(vdd * 100)}_{'m40' if temp < 0 else temp}"


def points(supplies=SUPPLIES):
    """(name, process, passives, vdd, temp) of every grid point, in a fixed order."""
    return [(point_name(p, r, v, t), p, r, v, t)
            for p in PROCESSES for r in PASSIVES for v in supplies for t in TEMPERATURES]


def write_config(folder):
    """Scratch configuration with the grid's corners; returns its path relative to the project."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "cumlad.limits.toml").read_text()
    for name, process, passives, vdd, temp in points():
        limits += f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        if passives != "typical":
            limits += f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n'
    (folder / "limits.toml").write_text(limits)
    config = (ROOT / "signoff" / "cumlad.toml").read_text()
    include = 'include = "signoff/cumlad.limits.toml"'
    if include not in config:
        raise RuntimeError("signoff/cumlad.toml does not include the locked limits as expected")
    # faults are left out: a scratch run never plants them
    config = config.replace(include, f'include = "{(folder / "limits.toml").resolve().relative_to(ROOT)}"')
    config = config.split("[[fault]]")[0]
    path = folder / "cumlad.toml"
    path.write_text(config)
    return path.resolve().relative_to(ROOT)


def figures_of(output, bench, corner, folder=None):
    """Figures from signoff sim's line 'BENCH CORNER: name=value, ...'.

    signoff shortens a long line to '... and N more'; the whole set is then read from the run's logs in folder."""
    line = next((row for row in output.splitlines() if row.startswith(f"{bench} {corner}:")), None)
    if line is None:
        raise ValueError(f"no figures from {bench} at {corner}")
    if re.search(r" and \d+ more$", line):
        if folder is None:
            raise ValueError(f"the figures of {bench} at {corner} were cut short, and no run folder was given")
        return logged_figures(Path(folder) / "spec" / bench / corner, line)
    figures = {}
    for item in line.split(":", 1)[1].split(","):
        name, _, value = item.partition("=")
        if not _:
            raise ValueError(f"unreadable figure '{item.strip()}' from {bench} at {corner}")
        figures[name.strip()] = float(value)
    return figures


def logged_figures(run_folder, line):
    """Every 'name = number' that the deck and its post step printed, checked against the names of the summary line."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = run_folder / log
        if path.is_file():
            for row in path.read_text().splitlines():
                match = VALUE.match(row)
                if match:
                    figures[match[1]] = float(match[2])
    shown = [item.partition("=")[0].strip() for item in line.split(":", 1)[1].rsplit(" and ", 1)[0].split(",")]
    missing = [name for name in shown if name not in figures]
    if missing:
        raise ValueError(f"the logs in {run_folder} lack {', '.join(missing)}")
    return figures


def run(config, bench, corner, folder):
    """One bench at one grid point; returns (figures, None) or (None, the reason it failed)."""
    out = Path(folder) / bench / corner
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    try:
        return figures_of(done.stdout, bench, corner, out), None
    except ValueError as error:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return None, f"{error}: {' | '.join(tail)}"


def run_all(benches, folder, workers=7, names=None):
    """Every bench at every grid point (or at names), workers runs at a time; {(bench, corner): (figures, error)}."""
    config = write_config(folder)
    jobs = [(bench, name) for bench in benches for name, *_ in points() if names is None or name in names]
    with ThreadPoolExecutor(workers) as pool:
        results = pool.map(lambda job: run(config, job[0], job[1], folder), jobs)
        return dict(zip(jobs, results))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "grid"))
    parser.add_argument("--workers", type=int, default=7)
    parser.add_argument("--only", help="regular expression on the grid points' names")
    args = parser.parse_args(argv)
    names = [name for name, *_ in points() if not args.only or re.search(args.only, name)]
    for (bench, corner), (figures, error) in run_all(args.bench, args.out, args.workers, names).items():
        shown = error or ", ".join(f"{key}={value:g}" for key, value in figures.items())
        print(f"{bench} {corner}: {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
