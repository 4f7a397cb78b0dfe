"""Sizes of the z capacitors and their series resistors from the block bench at tt.

The capacitors absorb alpha, beta, L_in and C_par, and rz cancels the mean delay of the p and n paths.
A measured corner of the transistor filter (--measured, with the corner that the sizes in cumlad.spice
were drawn for as --drawn_for) scales every capacitor once more, for what the linear ladder leaves out."""

import argparse
import math
import sys

import budget
import corners

TARGET = 1.982e6
SCALE = (0.45, 0.6, 0.75, 0.9, 1.0)


def sized(part, delay, factor, kz, extra=1.0):
    """Ladder with capacitors scaled by factor and rz = kz times the mean delay over each capacitor."""
    ideal = budget.ideal_caps(scale=SCALE)
    cap = tuple(c * factor for c in ideal)
    mean = delay
    rz = tuple(kz * mean / (c + part.cpar) for c in cap)
    if extra != 1.0:
        grown = tuple((c + part.cpar) * extra - part.cpar for c in cap)
        rz = tuple(r * (c + part.cpar) / (g + part.cpar) for r, c, g in zip(rz, cap, grown))
        cap = grown
    return budget.Ladder(cap=cap, scale=SCALE, rz=rz, cdba=(part,) * 5, source_r=1e6, source_c=2e-12,
                         load_c=2e-12, load_r=1.5e3)


def centred(part, delay, kz):
    low, high = 0.4, 1.6
    for _ in range(40):
        middle = (low + high) / 2
        if budget.corner(sized(part, delay, middle, kz)) > TARGET:
            low = middle
        else:
            high = middle
    return middle


def side_um(c):
    a, b = corners.CMIM_AREA_PF, 4 * corners.CMIM_EDGE_PF
    return (-b + math.sqrt(b * b + 4 * a * c * 1e12)) / (2 * a)


def length_um(r):
    return (r - corners.RPPD_END_OHM) / corners.RPPD_OHM_PER_UM


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--measured", type=float, help="corner of the transistor filter, MHz")
    parser.add_argument("--drawn_for", type=float, help="model corner that the drawn sizes were made for, MHz")
    parser.add_argument("--kz", type=float, help="rz against the mean delay, instead of the model's best")
    parser.add_argument("--out", default="build/centre")
    args = parser.parse_args(argv)
    values = corners.block_values("tt", args.out)
    part = corners.ladder_at(values, (1e-12,) * 5, (0.0,) * 5, SCALE).cdba[0]
    # the delay of each path is taken from its phase at 2 MHz
    delay = (values["tau_p_ns"] + values["tau_n_ns"]) / 2 * 1e-9

    best = None
    for step in range(0, 9):
        kz = args.kz or 0.8 + 0.05 * step
        factor = centred(part, delay, kz)
        deviation = budget.passband_deviation(sized(part, delay, factor, kz))
        if best is None or deviation < best[2]:
            best = (kz, factor, deviation)
    kz, factor, deviation = best
    extra = 1.0
    if args.measured and args.drawn_for:
        extra = args.measured / args.drawn_for
    ladder = sized(part, delay, factor, kz, extra)
    print(f"kz = {kz:.2f}  factor = {factor:.4f}  transistor correction = {extra:.4f}  "
          f"model passband = {deviation:.3f} dB  model corner = {budget.corner(ladder) / 1e6:.4f} MHz")
    for j, (c, r) in enumerate(zip(ladder.cap, ladder.rz), start=1):
        print(f"xrz{j} z{j} zc{j} vss rppd w=2u l={length_um(r):.2f}u b=0 m=1")
        print(f"xc{j} zc{j} vss cap_cmim w={side_um(c):.2f}u l={side_um(c):.2f}u m=1")
        print(f"*   {c * 1e12:.3f} pF, {r:.0f} Ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
