"""Model bench: block runs at the corner, then the Verilog-A ladder and the transistor filter, and their corners.

Runs under signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set), or by hand with
--header, --netlist and --dir."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import corners  # noqa: E402
import measure  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def deck(title, header, netlist, body):
    """A deck of the project's own: the corner's header, the cells if given, then a bench body with whole paths.

    Where the cells bring cdba (the extraction), the body's own copy of it is left out, as signoff does for a deck."""
    if netlist and re.search(r"(?im)^\.subckt cdba\s", Path(netlist).read_text()):
        body = re.sub(r"(?m)^\.include cells/cdba\.spice\n", "", body)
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


def transfer(x, y, span, knee):
    """Curvature and clip points of a transfer y(x) about x = 0, for the model's limit().

    The cubic is fitted over +-span and normalised to its slope, so the small-signal gain stays the AC
    bench's. A side clips where the output flattens before the sweep ends: its clip point is the input at
    which the linear transfer reaches the plateau. A side that never flattens is given a clip point far
    beyond the sweep."""
    inside = np.abs(x) <= span
    if inside.sum() < 8:
        raise RuntimeError("too few points of the transfer inside its fitting span")
    c3, c2, c1, c0 = np.polyfit(x[inside], y[inside], 3)
    if c1 <= 0:
        raise RuntimeError("a transfer's slope is not positive")
    slope = np.gradient(y, x)
    clip = []
    for end, side in ((0, -1), (-1, 1)):
        if slope[end] < 0.5 * c1:
            level = (y.min() if side < 0 else y.max()) - c0
            clip.append(level / c1)
        else:
            clip.append(side * 1e6 * knee)
    return c2 / c1, c3 / c1, clip[0], clip[1]


def output_stage(current, level):
    """Curvature of the follower's output resistance, and where and how steeply its output gives way.

    current is pushed into w. A side gives way where the incremental resistance first passes 1 kOhm, and
    r_clip is the mean resistance over the next 20 uA. A side that never does is given a far clip point."""
    inside = np.abs(current) <= 20e-6
    c2, c1, c0 = np.polyfit(current[inside], level[inside], 2)
    slope = np.gradient(level, current)
    terms = {"h2_out": c2 / c1 if c1 > 0 else 0.0}
    steep = []
    for side, name in ((-1, "clip_low_out"), (1, "clip_high_out")):
        order = np.argsort(side * current)
        beyond = [k for k in order if side * current[k] > 0 and slope[k] > 1e3]
        if beyond:
            start = current[beyond[0]]
            window = (side * (current - start) >= 0) & (side * (current - start) <= 20e-6)
            terms[name] = start
            steep.append(np.mean(slope[window]))
        else:
            terms[name] = side * 1.0
    terms["r_clip"] = max(steep) if steep else 0.0
    return terms


def large_signal(folder, z_set):
    """The model's large-signal terms from the block bench's DC sweeps."""
    terms = {}
    for path, sign in (("p", 1), ("n", -1)):
        data = measure.load(folder / f"transfer_{path}.txt", 8)
        current_in = data[:, 0] + data[:, 3]
        h2, h3, low, high = transfer(current_in, sign * data[:, 1], 20e-6, 0.3e-6)
        terms |= {f"h2_{path}": h2, f"h3_{path}": h3, f"clip_low_{path}": low, f"clip_high_{path}": high}
        inside = (np.abs(current_in) <= 20e-6)
        c3, c2, c1, c0 = np.polyfit(current_in[inside], data[inside, 5] - data[inside, 7], 3)
        terms |= {f"h2_in_{path}": c2 / c1, f"h3_in_{path}": c3 / c1}
    data = measure.load(folder / "transfer_w.txt", 4)
    h2, h3, low, high = transfer(data[:, 0] - z_set, data[:, 1] - data[:, 3], 0.2, 10e-3)
    terms |= {"h2_w": h2, "h3_w": h3, "clip_low_w": low, "clip_high_w": high}
    data = measure.load(folder / "transfer_out.txt", 4)
    return terms | output_stage(data[:, 0], data[:, 1] - data[:, 3])


def causal(tau, magnitude):
    """A path's pole and zero, or its delay alone where the pair that fits would lie in the right half-plane.

    A gain that rises above one at 2 MHz while its phase lags fits only a pole and a zero of negative time
    constants, which AC takes and a transient grows without bound. Such a path keeps its phase as a pole
    and drops the rise, which is 0.1 to 0.3% in the block bench."""
    pole, zero = corners.pole_and_zero(tau, magnitude)
    if pole < 0 or zero < 0:
        return max(tau, 0.0), 0.0
    return pole, zero


def model_cells(values, terms):
    """cdba as the Verilog-A model, a bias stand-in that holds the models' reference on vcg, and the bus switch closed.

    The stand-in ties the bias lines that the model does not use, so that no node floats at the operating point.

    The reference is an AC ground at vref's level: in the transistors the inputs' currents return to vss,
    so tying the models to the vref pin, which sits behind 1 kOhm, would couple the five stages."""
    tau_p, zero_p = causal(values["tau_p_ns"] * 1e-9, values["mag_p"])
    tau_n, zero_n = causal(values["tau_n_ns"] * 1e-9, values["mag_n"])
    parameters = {"beta_p": values["beta_p"], "beta_n": values["beta_n"], "tau_p": tau_p, "tau_n": tau_n,
                  "zero_p": zero_p, "zero_n": zero_n, "alpha": values["alpha"], "rin_p": values["rin_p_ohm"],
                  "lin_p": values["lin_p_uh"] * 1e-6, "rin_n": values["rin_n_ohm"], "lin_n": values["lin_n_uh"] * 1e-6,
                  "gz": values["gz_us"] * 1e-6, "cpar": values["cpar_pf"] * 1e-12, "rout": values["rout_ohm"],
                  "lout": values["lout_uh"] * 1e-6,
                  "rout_hf": values["rout_hf_ohm"]}
    parameters["alpha_pole"], parameters["alpha_zero"] = corners.alpha_shape(values)
    for path in ("p", "n"):
        parameters[f"beta_{path}_z"] = (values[f"beta_{path}_z_plus"] - values[f"beta_{path}_z_minus"]) / (0.1 * values[f"beta_{path}"])
        parameters[f"tau_{path}_slope"] = (values[f"tau_{path}_ns_plus"] - values[f"tau_{path}_ns_minus"]) * 1e-9 / 15e-6
        parameters[f"lin_{path}_slope"] = (values[f"lin_{path}_uh_plus"] - values[f"lin_{path}_uh_minus"]) * 1e-6 / 15e-6
    parameters |= terms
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
                                   "lin_p_uh", "rin_n_ohm", "lin_n_uh", "gz_us", "cpar_pf", "rout_ohm", "lout_uh", "rout_hf_ohm",
                                   "beta_p_z_minus", "beta_p_z_plus", "beta_n_z_minus", "beta_n_z_plus",
                                   "tau_p_ns_minus", "tau_p_ns_plus", "tau_n_ns_minus", "tau_n_ns_plus",
                                   "lin_p_uh_minus", "lin_p_uh_plus", "lin_n_uh_minus", "lin_n_uh_plus")
                   if key not in values]
        if missing:
            raise RuntimeError(f"block bench printed no {', '.join(missing)}")

        # the transistor filter, as the ac bench runs it
        simulate("filter", deck("transistor filter", args.header, args.netlist, body_of(ROOT / "benches/ac.sp")), folder)
        (folder / "response.txt").rename(folder / "filter.txt")

        terms = large_signal(folder, values["z_v"])

        # the same ladder, passives and loads with the model in place of each cdba and no bias cell
        cells = model_cells(values, terms)
        ladder = body_of(ROOT / "benches/ac.sp").replace(".include cells/cdba.spice", cells)
        ladder = re.sub(r"(?s)\.control.*\.endc", ".control\nac dec 40 10k 20meg\nlet zt = vm(out) / 1u\n"
                        "wrdata response.txt zt\n.endc", ladder)
        simulate("model", deck("model ladder", args.header, None, ladder), folder)
        transistors, model = corner_of(folder, "filter.txt"), corner_of(folder, "response.txt")

        # the thd bench on the model ladder, at the thd row's point
        tone = body_of(ROOT / "benches/thd.sp").replace(".include cells/cdba.spice", cells + f".include {STDCELLS}")
        simulate("model_thd", deck("model thd", args.header, None, tone.replace("wrdata thd.txt", "wrdata model_thd.txt")), folder)
        data = measure.load(folder / "model_thd.txt", 2)
        distortion = measure.thd_figures(data[:, 0], data[:, 1], 200e3, 4)
    except (RuntimeError, measure.BadInput) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    print(f"transistor_f3db_mhz = {transistors:.6g}")
    print(f"model_f3db_mhz = {model:.6g}")
    print(f"corner_err_pct = {abs(model - transistors) / transistors * 100:.6g}")
    print(f"model_thd_db = {distortion['thd_db']:.6g}")
    print(f"model_fundamental_mvpp = {distortion['fundamental_mvpp']:.6g}")
    for key, item in terms.items():
        print(f"{key} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
