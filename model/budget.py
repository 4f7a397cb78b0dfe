"""Linearised CDBA ladder: response, poles, corner factor and offset from per-CDBA parameters."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np
import scipy.linalg

# fifth-order Butterworth prototype, 1 Ohm and 1 rad/s
PROTOTYPE = (0.618034, 1.618034, 2.0, 1.618034, 0.618034)
R_LADDER = 20e3
F_DESIGN = 2e6

# which w feeds which input: (source stage, target stage, input)
CONNECTIONS = (
    (1, 1, "n"), (2, 1, "n"),
    (1, 2, "p"), (3, 2, "n"),
    (2, 3, "p"), (4, 3, "n"),
    (3, 4, "p"), (5, 4, "n"),
    (4, 5, "p"), (5, 5, "n"),
)


@dataclass
class Cdba:
    beta_p: float = 1.0
    beta_n: float = 1.0
    tau_p: float = 0.0      # current transfer pole, p to z
    tau_n: float = 0.0
    zero_p: float = 0.0     # and its zero's time constant, negative for a right-half-plane zero
    zero_n: float = 0.0
    alpha: float = 1.0      # follower gain z to w at low frequency
    alpha_pole: float = 0.0  # and its rise toward 2 MHz, as a pole and a zero
    alpha_zero: float = 0.0
    rin_p: float = 0.0
    lin_p: float = 0.0
    rin_n: float = 0.0
    lin_n: float = 0.0
    gz: float = 0.0         # z node conductance
    cpar: float = 0.0       # z node capacitance besides the drawn capacitor
    rout: float = 0.0       # follower output impedance
    lout: float = 0.0


@dataclass
class Ladder:
    cap: tuple = ()          # drawn z capacitors
    scale: tuple = (1.0,) * 5  # node scaling of w: resistors from w_j are scale_j * R
    rz: tuple = (0.0,) * 5   # series resistor with each z capacitor
    r: float = R_LADDER
    r_factor: float = 1.0    # sheet-resistance factor of every resistor
    cdba: tuple = field(default_factory=lambda: tuple(Cdba() for _ in range(5)))
    source_r: float = math.inf   # Norton source at p1
    source_c: float = 0.0
    load_c: float = 0.0      # at w5, through load_r
    load_r: float = 0.0


def ideal_caps(f=F_DESIGN, r=R_LADDER, scale=(1.0,) * 5):
    return tuple(g / (2 * math.pi * f * r) / k for g, k in zip(PROTOTYPE, scale))


def _system(ladder):
    """MNA matrices G, C and input vector b with (G + sC) x = b; returns them and the index of w5."""
    names = []

    def var(name):
        names.append(name)
        return len(names) - 1

    idx = {}
    for j in range(1, 6):
        for node in ("z", "zc", "w", "p", "n", "a"):
            idx[node, j] = var(f"{node}{j}")
        for branch in ("ip", "in", "up", "un", "iz", "iw"):
            idx[branch, j] = var(f"{branch}{j}")
    idx["iload"] = var("iload")
    idx["wl"] = var("wl")
    size = len(names)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    b = np.zeros(size)

    def conductance(m, a, value, matrix=g):
        matrix[a, a] += value
        if m is not None:
            matrix[m, m] += value
            matrix[a, m] -= value
            matrix[m, a] -= value

    for j, part in enumerate(ladder.cdba, start=1):
        z, zc, w = idx["z", j], idx["zc", j], idx["w", j]

        # input sensors: branch current i leaves the input node, v = (rin + s lin) i
        for side, rin, lin in (("p", part.rin_p, part.lin_p), ("n", part.rin_n, part.lin_n)):
            node, branch = idx[side, j], idx["i" + side, j]
            g[node, branch] += 1
            g[branch, node] += 1
            g[branch, branch] -= rin
            c[branch, branch] -= lin

        # current transfer with one pole and one zero: (1 + s tau) u = beta (1 + s zero) i
        for side, beta, tau, zero, sign in (("p", part.beta_p, part.tau_p, part.zero_p, 1),
                                            ("n", part.beta_n, part.tau_n, part.zero_n, -1)):
            u, branch = idx["u" + side, j], idx["i" + side, j]
            g[u, u] += 1
            c[u, u] += tau
            g[u, branch] -= beta
            c[u, branch] -= beta * zero
            g[z, u] -= sign

        # z node: conductance, parasitic capacitance, and the drawn capacitor behind rz
        conductance(None, z, part.gz)
        conductance(None, z, part.cpar, c)
        branch = idx["iz", j]
        g[z, branch] += 1
        g[zc, branch] -= 1
        g[branch, z] += 1
        g[branch, zc] -= 1
        g[branch, branch] -= ladder.rz[j - 1] * ladder.r_factor
        conductance(None, zc, ladder.cap[j - 1], c)

        # follower: (1 + s pole) a = (1 + s zero) z, v_w = alpha a - (rout + s lout) i_w, i_w leaves w into the source
        a = idx["a", j]
        g[a, a] += 1
        c[a, a] += part.alpha_pole
        g[a, z] -= 1
        c[a, z] -= part.alpha_zero
        branch = idx["iw", j]
        g[w, branch] += 1
        g[branch, w] += 1
        g[branch, a] -= part.alpha
        g[branch, branch] -= part.rout
        c[branch, branch] -= part.lout

    for source, target, side in CONNECTIONS:
        resistor = ladder.scale[source - 1] * ladder.r * ladder.r_factor
        conductance(idx["w", source], idx[side, target], 1 / resistor)

    p1 = idx["p", 1]
    if math.isfinite(ladder.source_r):
        conductance(None, p1, 1 / ladder.source_r)
    conductance(None, p1, ladder.source_c, c)
    b[p1] = 1.0

    # sampling load at w5: load_r in series with load_c
    w5, wl, branch = idx["w", 5], idx["wl"], idx["iload"]
    if ladder.load_c:
        g[w5, branch] += 1
        g[wl, branch] -= 1
        g[branch, w5] += 1
        g[branch, wl] -= 1
        g[branch, branch] -= ladder.load_r
        conductance(None, wl, ladder.load_c, c)
    else:
        g[branch, branch] = 1.0
        g[wl, wl] = 1.0
    return g, c, b, idx, names


def response(ladder, freqs):
    """Transimpedance v(w5)/iin at each frequency, in Ohm (complex)."""
    g, c, b, idx, _ = _system(ladder)
    out = idx["w", 5]
    values = []
    for f in np.atleast_1d(freqs):
        s = 2j * math.pi * f
        values.append(np.linalg.solve(g + s * c, b)[out])
    return np.array(values)


# the z capacitors are the only path at DC for some nodes, so DC is taken just above it
F_DC = 1e-3


def dc_gain(ladder):
    return abs(response(ladder, [F_DC])[0])


def corner(ladder, low=1e5, high=2e7):
    """-3 dB frequency relative to DC, by bisection on a log scale."""
    reference = dc_gain(ladder) / math.sqrt(2)
    magnitude = lambda f: abs(response(ladder, [f])[0])
    if magnitude(low) < reference or magnitude(high) > reference:
        raise ValueError("corner outside the search range")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if magnitude(middle) > reference:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def butterworth_db(f, fc, order=5):
    return -10 * np.log10(1 + (np.asarray(f) / fc) ** (2 * order))


def passband_deviation(ladder, fc=None, points=200):
    fc = fc or corner(ladder)
    freqs = np.linspace(fc / points, 0.8 * fc, points)
    measured = 20 * np.log10(np.abs(response(ladder, freqs)) / dc_gain(ladder))
    return float(np.max(np.abs(measured - butterworth_db(freqs, fc))))


def attenuation(ladder, f=10e6):
    return float(-20 * math.log10(abs(response(ladder, [f])[0]) / dc_gain(ladder)))


def poles(ladder):
    """Finite poles of the ladder, in rad/s."""
    g, c, _, _, _ = _system(ladder)
    values = scipy.linalg.eigvals(-g, c)
    values = values[np.isfinite(values)]
    return values[np.abs(values) < 1e12]


def pole_pairs(ladder, limit=10e6):
    """(natural frequency in Hz, Q) of each pole pair and real pole under limit Hz, lowest first."""
    found = []
    for pole in poles(ladder):
        if abs(pole) > 2 * math.pi * limit or pole.imag < -1e-6 * abs(pole):
            continue
        wn = abs(pole)
        q = wn / (-2 * pole.real) if abs(pole.imag) > 1e-6 * wn else 0.5
        found.append((wn / (2 * math.pi), q))
    return sorted(found)


def corner_factor(ladder):
    """D: the corner with these CDBAs against the corner with ideal CDBAs and the same passives."""
    ideal = replace(ladder, cdba=tuple(Cdba() for _ in range(5)), rz=(0.0,) * 5)
    return corner(ladder) / corner(ideal)


def offset_weights(ladder):
    """DC weight on out of a current offset at each z (V per A) and of a voltage offset at each input (V per V)."""
    g, c, b, idx, _ = _system(ladder)
    out = idx["w", 5]
    matrix = g + 2j * math.pi * F_DC * c
    weights = {}
    for j in range(1, 6):
        rhs = np.zeros(len(b))
        rhs[idx["z", j]] = 1.0
        weights[f"z{j}"] = float(np.linalg.solve(matrix, rhs)[out].real)
        for side in ("p", "n"):
            rhs = np.zeros(len(b))
            rhs[idx["i" + side, j]] = 1.0
            weights[f"{side}{j}"] = float(np.linalg.solve(matrix, rhs)[out].real)
    return weights


def spice_netlist(ladder, title="linearised cdba ladder"):
    """The same linearised ladder as an ngspice deck with ideal elements, AC from 10 kHz to 20 MHz."""
    lines = [f"* {title}", "iin 0 p1 dc 0 ac 1"]
    if math.isfinite(ladder.source_r):
        lines.append(f"rsrc p1 0 {ladder.source_r:.6g}")
    if ladder.source_c:
        lines.append(f"csrc p1 0 {ladder.source_c:.6g}")
    for j, part in enumerate(ladder.cdba, start=1):
        for side, rin, lin, beta, tau, zero, sign in (
                ("p", part.rin_p, part.lin_p, part.beta_p, part.tau_p, part.zero_p, 1),
                ("n", part.rin_n, part.lin_n, part.beta_n, part.tau_n, part.zero_n, -1)):
            lines.append(f"v{side}{j} {side}{j} {side}{j}a 0")
            lines.append(f"r{side}{j} {side}{j}a {side}{j}b {max(rin, 1e-9):.6g}")
            lines.append(f"l{side}{j} {side}{j}b 0 {lin:.6g}" if lin else f"r{side}{j}l {side}{j}b 0 1e-9")
            # one pole as a current into an RC node, then a transconductance into z
            lines.append(f"f{side}{j} 0 u{side}{j} v{side}{j} {beta:.9g}")
            lines.append(f"ru{side}{j} u{side}{j} 0 1")
            if tau:
                lines.append(f"cu{side}{j} u{side}{j} 0 {tau:.6g}")
            if zero:
                # the zero: beta i on a node, its derivative through a capacitor into an ammeter, added into u
                lines.append(f"hq{side}{j} q{side}{j} 0 v{side}{j} {beta:.9g}")
                lines.append(f"cq{side}{j} q{side}{j} r{side}{j}q {abs(zero):.6g}")
                lines.append(f"vr{side}{j} r{side}{j}q 0 0")
                lines.append(f"fz{side}{j} 0 u{side}{j} vr{side}{j} {1 if zero > 0 else -1}")
            direction = "0 z{0}".format(j) if sign > 0 else "z{0} 0".format(j)
            lines.append(f"g{side}{j} {direction} u{side}{j} 0 1")
        if part.gz:
            lines.append(f"rz{j}g z{j} 0 {1 / part.gz:.6g}")
        if part.cpar:
            lines.append(f"cz{j}p z{j} 0 {part.cpar:.6g}")
        rz = ladder.rz[j - 1] * ladder.r_factor
        lines.append(f"rz{j} z{j} zc{j} {max(rz, 1e-9):.6g}")
        lines.append(f"cz{j} zc{j} 0 {ladder.cap[j - 1]:.6g}")
        if part.alpha_pole or part.alpha_zero:
            # the follower's pole and zero: z's current through a capacitor into the pole's RC node
            lines.append(f"ga{j} 0 a{j} z{j} 0 1")
            lines.append(f"ra{j} a{j} 0 1")
            lines.append(f"ca{j} a{j} 0 {part.alpha_pole:.6g}")
            lines.append(f"ea{j} za{j} 0 z{j} 0 1")
            lines.append(f"cza{j} za{j} rza{j} {part.alpha_zero:.6g}")
            lines.append(f"vza{j} rza{j} 0 0")
            lines.append(f"fa{j} 0 a{j} vza{j} 1")
            lines.append(f"e{j} w{j}e 0 a{j} 0 {part.alpha:.9g}")
        else:
            lines.append(f"e{j} w{j}e 0 z{j} 0 {part.alpha:.9g}")
        lines.append(f"ro{j} w{j}e w{j}l {max(part.rout, 1e-9):.6g}")
        lines.append(f"lo{j} w{j}l w{j} {part.lout:.6g}" if part.lout else f"ro{j}l w{j}l w{j} 1e-9")
    for number, (source, target, side) in enumerate(CONNECTIONS):
        resistor = ladder.scale[source - 1] * ladder.r * ladder.r_factor
        lines.append(f"r{number}w w{source} {side}{target} {resistor:.9g}")
    if ladder.load_c:
        lines.append(f"rload w5 wl {max(ladder.load_r, 1e-9):.6g}")
        lines.append(f"cload wl 0 {ladder.load_c:.6g}")
    lines += [".ac dec 50 10k 20meg", ".control", "run", "wrdata ladder.txt vm(w5)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# mismatch of the kit, per device: sigma(Vth) in V*um and sigma(beta)/beta in um
MISMATCH = {"nmos": (3.9e-3, 0.005), "pmos": (2.2e-3, 0.0033)}


def pair_sigma(kind, w_um, l_um, current, gm):
    """Sigma of the current difference of a matched pair, in A."""
    avt, abeta = MISMATCH[kind]
    area = w_um * l_um
    threshold = math.sqrt(2) * avt / math.sqrt(area)
    factor = math.sqrt(2) * abeta / math.sqrt(area)
    return math.hypot(gm * threshold, current * factor)


def voltage_sigma(kind, w_um, l_um):
    return math.sqrt(2) * MISMATCH[kind][0] / math.sqrt(w_um * l_um)


def offset_estimate(ladder, current_sigma, voltage_sigma_in, replica_sigma, systematic):
    """Systematic part and sigma of the output offset, in V.

    current_sigma: sigma of the offset current at each z; voltage_sigma_in: at each input;
    replica_sigma: of the bias cell's replica, which moves every input together."""
    weights = offset_weights(ladder)
    variance = sum((weights[f"z{j}"] * current_sigma) ** 2 for j in range(1, 6))
    variance += sum((weights[f"{side}{j}"] * voltage_sigma_in) ** 2 for j in range(1, 6) for side in "pn")
    common = sum(weights[f"{side}{j}"] for j in range(1, 6) for side in "pn")
    variance += (common * replica_sigma) ** 2
    return systematic, math.sqrt(variance)


def ladder_from(record):
    """A Ladder from a dict as written by the block benches (see load)."""
    parts = tuple(Cdba(**{key: record["cdba"][key] for key in Cdba.__dataclass_fields__ if key in record["cdba"]})
                  for _ in range(5))
    return Ladder(cap=tuple(record["cap"]), scale=tuple(record["scale"]), rz=tuple(record["rz"]),
                  r=record.get("r", R_LADDER), r_factor=record.get("r_factor", 1.0), cdba=parts,
                  source_r=record.get("source_r", math.inf), source_c=record.get("source_c", 0.0),
                  load_c=record.get("load_c", 0.0), load_r=record.get("load_r", 0.0))


def summary(ladder):
    fc = corner(ladder)
    return {"dc_gain_ohm": dc_gain(ladder), "corner_mhz": fc / 1e6, "passband_dev_db": passband_deviation(ladder, fc),
            "atten_10mhz_db": attenuation(ladder), "corner_factor": corner_factor(ladder),
            "pairs": [(f / 1e6, q) for f, q in pole_pairs(ladder)]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="JSON files of ladder records, one per corner")
    args = parser.parse_args(argv)
    for path in args.records:
        with open(path) as handle:
            record = json.load(handle)
        print(path, json.dumps(summary(ladder_from(record)), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
