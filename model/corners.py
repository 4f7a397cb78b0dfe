"""Error budget over the crossing grid from the block bench: corner factor D by term, passband, offset."""

import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import budget
import grid

ROOT = Path(__file__).resolve().parent.parent
I_B_SLOW_COLD = 21.0e-6     # the stages' I_B at slow_cold, 1.25 units of 16.8 uA

# kit passives at tt, fitted from two sizes each
RPPD_END_OHM = 35.0
RPPD_OHM_PER_UM = 129.2248      # 2 um wide
CMIM_AREA_PF = 1.5e-3           # per um^2
CMIM_EDGE_PF = 4.0e-5           # per um of perimeter

# device areas (W, L in um) that set the offset, as drawn in the cells, with a gm/Id for each (1/V)
PAIRS = {
    "I_B sources p against n": ("pmos", 25, 4, 8.0),
    "M2 against its copy M3, p": ("nmos", 27.5, 5, 12.0),
    "M4 against M5": ("pmos", 50, 1.25, 12.0),
    "M2 against its copy M3, n": ("nmos", 27.5, 5, 12.0),
}
INPUT_DEVICE = ("nmos", 100, 1)   # M1 against the replica's M1


def rppd(length_um):
    return RPPD_END_OHM + RPPD_OHM_PER_UM * length_um


def cmim(side_um):
    return (CMIM_AREA_PF * side_um ** 2 + CMIM_EDGE_PF * 4 * side_um) * 1e-12


def drawn(netlist=ROOT / "cells" / "cumlad.spice"):
    """Capacitors, series resistors and ladder resistors of cumlad as drawn, at tt."""
    text = netlist.read_text()
    cap = [cmim(float(re.search(rf"^xc{j} \S+ \S+ cap_cmim w=([0-9.]+)u", text, re.M)[1])) for j in range(1, 6)]
    rz = [rppd(float(re.search(rf"^xrz{j} \S+ \S+ \S+ rppd w=2u l=([0-9.]+)u", text, re.M)[1])) for j in range(1, 6)]
    names = {1: "xr12", 2: "xr23", 3: "xr34", 4: "xr45", 5: "xr54"}
    scale = [rppd(float(re.search(rf"^{names[j]} \S+ \S+ \S+ rppd w=2u l=([0-9.]+)u", text, re.M)[1])) / budget.R_LADDER
             for j in range(1, 6)]
    return cap, rz, scale


def block_values(corner, folder):
    """Figures of the block bench at a corner, from a fresh signoff sim run."""
    out = Path(folder) / corner
    done = subprocess.run(["signoff", "sim", "signoff/cumlad.toml", "block", "--corner", corner, "--samples", "0",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    line = next((row for row in done.stdout.splitlines() if row.startswith(f"block {corner}:")), None)
    if done.returncode or line is None or "=" not in line:
        raise RuntimeError(f"block bench at {corner} failed:\n{done.stdout}\n{done.stderr}")
    return {key.strip(): float(value) for key, value in (item.split("=") for item in line.split(":", 1)[1].split(","))}


def pole_and_zero(tau, magnitude, f=2e6):
    """Pole and zero time constants of a first-order section with the measured phase and magnitude at f."""
    omega = 2 * math.pi * f
    phase = -math.atan(omega * tau)
    pole = (math.cos(phase) - 1 / magnitude) / math.sin(phase) / omega
    zero = magnitude * (math.sin(phase) + omega * pole * math.cos(phase)) / omega
    return pole, zero


def ladder_at(values, cap, rz, scale):
    tau_p, zero_p = pole_and_zero(values["tau_p_ns"] * 1e-9, values.get("mag_p", 0) or 1 / math.hypot(1, 4e6 * math.pi * values["tau_p_ns"] * 1e-9))
    tau_n, zero_n = pole_and_zero(values["tau_n_ns"] * 1e-9, values.get("mag_n", 0) or 1 / math.hypot(1, 4e6 * math.pi * values["tau_n_ns"] * 1e-9))
    part = budget.Cdba(beta_p=values["beta_p"], beta_n=values["beta_n"], tau_p=tau_p, tau_n=tau_n, zero_p=zero_p,
                       zero_n=zero_n, alpha=values["alpha"], rin_p=values["rin_p_ohm"],
                       lin_p=values["lin_p_uh"] * 1e-6, rin_n=values["rin_n_ohm"], lin_n=values["lin_n_uh"] * 1e-6,
                       gz=values["gz_us"] * 1e-6, cpar=values["cpar_pf"] * 1e-12, rout=values["rout_ohm"],
                       lout=values["lout_uh"] * 1e-6)
    return budget.Ladder(cap=tuple(c * values["c_factor"] for c in cap), scale=tuple(scale), rz=tuple(rz),
                         r_factor=values["r_factor"], cdba=(part,) * 5, source_r=1e6, source_c=2e-12,
                         load_c=2e-12, load_r=1.5e3)


def offset_terms(ladder, values, i_b):
    """Systematic offset and sigma at out, in V, from the kit's mismatch coefficients."""
    sigmas = [budget.pair_sigma(kind, w, l, i_b, i_b * gm_id) for kind, w, l, gm_id in PAIRS.values()]
    current_sigma = math.sqrt(sum(s ** 2 for s in sigmas))
    kind, w, l = INPUT_DEVICE
    voltage = budget.voltage_sigma(kind, w, l)
    weights = budget.offset_weights(ladder)
    systematic = sum(weights[f"z{j}"] for j in range(1, 6)) * values["iz_offset_na"] * 1e-9
    systematic += sum(weights[f"{side}{j}"] * values[f"{side}_mv"] * 1e-3 for j in range(1, 6) for side in "pn")
    _, sigma = budget.offset_estimate(ladder, current_sigma, voltage, voltage, systematic)
    return systematic, sigma, current_sigma, voltage


TERMS = {
    "delay with rz": ("tau_p", "tau_n", "zero_p", "zero_n", "rz"),
    "delay alone": ("tau_p", "tau_n", "zero_p", "zero_n"),
    "r_in": ("rin_p", "rin_n"),
    "L_in": ("lin_p", "lin_n"),
    "alpha": ("alpha",),
    "beta": ("beta_p", "beta_n"),
    "z node": ("gz", "cpar"),
    "follower output": ("rout", "lout"),
    "all but delay": ("rin_p", "rin_n", "lin_p", "lin_n", "alpha", "beta_p", "beta_n", "gz", "cpar", "rout", "lout"),
}


def term_factor(ladder, fields):
    """D with only the named fields of the CDBA kept, the rest ideal."""
    part = ladder.cdba[0]
    kept = budget.Cdba(**{name: getattr(part, name) for name in fields if name != "rz"})
    rz = ladder.rz if "rz" in fields else (0.0,) * 5
    return budget.corner_factor(replace(ladder, cdba=(kept,) * 5, rz=rz))


def spread(values):
    return max(values) / min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "budget"))
    parser.add_argument("--workers", type=int, default=7)
    parser.add_argument("--json", help="write the figures here too")
    args = parser.parse_args(argv)
    cap, rz, scale = drawn()
    results = grid.run_all(["block"], args.out, args.workers)
    rows, failed = {}, []
    for (_, corner), (values, error) in results.items():
        if error:
            failed.append(f"{corner}: {error}")
            continue
        ladder = ladder_at(values, cap, rz, scale)
        figures = budget.summary(ladder)
        figures["values"] = values
        figures["terms"] = {name: term_factor(ladder, fields) for name, fields in TERMS.items()}
        rows[corner] = figures
    if failed:
        print("block bench failed at:\n  " + "\n  ".join(failed))
        return 1

    print(f"{'point':16} {'f3db MHz':>9} {'D':>7} {'passband dB':>12} {'10 MHz dB':>10} {'DC Ohm':>8}")
    for corner, figures in rows.items():
        print(f"{corner:16} {figures['corner_mhz']:9.4f} {figures['corner_factor']:7.4f} "
              f"{figures['passband_dev_db']:12.3f} {figures['atten_10mhz_db']:10.1f} {figures['dc_gain_ohm']:8.0f}")
    factors = {corner: figures["corner_factor"] for corner, figures in rows.items()}
    print(f"D from {min(factors.values()):.4f} ({min(factors, key=factors.get)}) to {max(factors.values()):.4f} "
          f"({max(factors, key=factors.get)}): spread {spread(factors.values()):.4f}, at most 1.024")
    print("spread of D by term, the rest ideal:")
    for name in TERMS:
        print(f"  {name:16} {spread([figures['terms'][name] for figures in rows.values()]):.4f}")

    # offset at slow_cold, where the mismatch row is judged, with the stages' I_B there
    cold = grid.point_name("ss", "wcs", 1.08, -40)
    values = rows[cold]["values"]
    systematic, sigma, current_sigma, voltage = offset_terms(ladder_at(values, cap, rz, scale), values, I_B_SLOW_COLD)
    print(f"offset_systematic_mv = {1e3 * systematic:.2f}  offset_sigma_mv = {1e3 * sigma:.2f}  "
          f"offset_bound_mv = {1e3 * (abs(systematic) + 3.2 * sigma):.2f}  (at most 20)")
    print(f"sigma per cdba at z = {1e9 * current_sigma:.0f} nA, input stage sigma = {1e3 * voltage:.2f} mV")
    if args.json:
        Path(args.json).write_text(json.dumps({"rows": rows, "offset_systematic_mv": 1e3 * systematic,
                                               "offset_sigma_mv": 1e3 * sigma}, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
