"""Model bench: block runs at the corner, then the Verilog-A ladder and the transistor filter, and their corners.

Runs under signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set), or by hand with
--header, --netlist and --dir."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import corners  # noqa: E402
import measure  # noqa: E402

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def deck(title, header, netlist, body):
    """A deck of the project's own: the corner's header, the cells if given, then a bench body with whole paths."""
    body = re.sub(r"(?m)^\.include\s+(cells|benches)/", lambda match: f".include {ROOT}/{match[1]}/", body)
    cells = f".include {netlist}\n" if netlist else ""
    return f"* {title}\n.include {header}\n{cells}{body}\n.end\n"


def body_of(path):
    """A bench deck without its title line and its .end."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def simulate(name, text, folder):
    """Run one deck in folder; return its printed values. Any ngspice error fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        raise RuntimeError(f"{name}: ngspice failed: {bad[:3] or done.returncode}")
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def model_cells(values):
    """cdba as the Verilog-A model, a bias stand-in that holds the models' reference on vcg, and the bus switch closed.

    The stand-in ties the bias lines that the model does not use, so that no node floats at the operating point.

    The reference is an AC ground at vref's level: in the transistors the inputs' currents return to vss,
    so tying the models to the vref pin, which sits behind 1 kOhm, would couple the five stages."""
    tau_p, zero_p = corners.pole_and_zero(values["tau_p_ns"] * 1e-9, values["mag_p"])
    tau_n, zero_n = corners.pole_and_zero(values["tau_n_ns"] * 1e-9, values["mag_n"])
    parameters = {"beta_p": values["beta_p"], "beta_n": values["beta_n"], "tau_p": tau_p, "tau_n": tau_n,
                  "zero_p": zero_p, "zero_n": zero_n, "alpha": values["alpha"], "rin_p": values["rin_p_ohm"],
                  "lin_p": values["lin_p_uh"] * 1e-6, "rin_n": values["rin_n_ohm"], "lin_n": values["lin_n_uh"] * 1e-6,
                  "gz": values["gz_us"] * 1e-6, "cpar": values["cpar_pf"] * 1e-12, "rout": values["rout_ohm"],
                  "lout": values["lout_uh"] * 1e-6}
    cards = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f"""
.model cdba_measured cdba {cards}
.subckt cdba vdd vss p n z w vcg vcp vbp off vbs vbt
ncdba p n z w vcg cdba_measured
.ends cdba
.subckt bias vdd vss vref en vbp vcg off vcgr vcp vbs vbt regulated
vtie vcg vss {{vref}}
vbp vbp vss 0
voff off vss 0
vvcp vcp vss 0
vvbs vbs vss 0
vvbt vbt vss 0
vregulated regulated vss 0
.ends bias
.subckt bus_switch vdd vss en off vbp bus in regulated
vclosed bus in 0
.ends bus_switch
"""


def corner_of(folder, name):
    data = measure.load(folder / name, 2)
    return measure.response_figures(data[:, 0], data[:, 1])["f3db_mhz"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        print("modelbench: needs the corner's header, the cells' netlist and a folder", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        values = simulate("block", deck("cdba parameters", args.header, args.netlist, body_of(ROOT / "benches/block.sp")), folder)
        missing = [key for key in ("z_v", "vref_v", "beta_p", "tau_p_ns", "mag_p", "beta_n", "tau_n_ns", "mag_n", "alpha", "rin_p_ohm",
                                   "lin_p_uh", "rin_n_ohm", "lin_n_uh", "gz_us", "cpar_pf", "rout_ohm", "lout_uh")
                   if key not in values]
        if missing:
            raise RuntimeError(f"block bench printed no {', '.join(missing)}")

        # the transistor filter, as the ac bench runs it
        simulate("filter", deck("transistor filter", args.header, args.netlist, body_of(ROOT / "benches/ac.sp")), folder)
        (folder / "response.txt").rename(folder / "filter.txt")

        # the same ladder, passives and loads with the model in place of each cdba and no bias cell
        ladder = body_of(ROOT / "benches/ac.sp").replace(".include cells/cdba.spice", model_cells(values))
        ladder = re.sub(r"(?s)\.control.*\.endc", ".control\nac dec 40 10k 20meg\nlet zt = vm(out) / 1u\n"
                        "wrdata response.txt zt\n.endc", ladder)
        simulate("model", deck("model ladder", args.header, None, ladder), folder)
        transistors, model = corner_of(folder, "filter.txt"), corner_of(folder, "response.txt")
    except (RuntimeError, measure.BadInput) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    print(f"transistor_f3db_mhz = {transistors:.6g}")
    print(f"model_f3db_mhz = {model:.6g}")
    print(f"corner_err_pct = {abs(model - transistors) / transistors * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
