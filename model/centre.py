"""Sizes of the z capacitors and their series resistors from the block bench at tt.

The capacitors absorb alpha, beta, L_in, C_par and what is left of the current paths' delay. A series
resistor rz, the same in every stage, or none, is chosen for the least passband deviation: its zero with each
z capacitor would cancel a lag of the next inputs' L_in against the ladder's resistors, and both follow the
filter's own R times C. A measured corner of the transistor filter (--measured, with the corner that the sizes in
cumlad.spice were drawn for as --drawn_for) scales every capacitor once more, for what the linear ladder
leaves out."""

import argparse
import math
import sys

import budget
import corners

TARGET = 1.982e6     # at tt, the geometric middle of the corner's range once the named corners' spread is known
SCALE = (0.45, 0.6, 0.75, 0.9, 1.0)
# no series resistor, or rppd of these lengths (2 um wide)
RZ_LENGTHS_UM = (None,) + tuple(0.5 + 0.25 * k for k in range(13))


def sized(part, factor, rz, extra=1.0):
    """Ladder with the ideal capacitors scaled by factor, then by extra on their total with C_par."""
    cap = tuple(c * factor for c in budget.ideal_caps(scale=SCALE))
    if extra != 1.0:
        cap = tuple((c + part.cpar) * extra - part.cpar for c in cap)
    return budget.Ladder(cap=cap, scale=SCALE, rz=(rz,) * 5, cdba=(part,) * 5, source_r=1e6, source_c=2e-12,
                         load_c=2e-12, load_r=1.5e3)


def centred(part, rz, target=TARGET):
    low, high = 0.4, 1.6
    for _ in range(40):
        middle = (low + high) / 2
        if budget.corner(sized(part, middle, rz)) > target:
            low = middle
        else:
            high = middle
    return middle


def side_um(c):
    a, b = corners.CMIM_AREA_PF, 4 * corners.CMIM_EDGE_PF
    return (-b + math.sqrt(b * b + 4 * a * c * 1e12)) / (2 * a)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--measured", type=float, help="corner of the transistor filter, MHz")
    parser.add_argument("--drawn_for", type=float, help="model corner that the drawn sizes were made for, MHz")
    parser.add_argument("--target", type=float, default=TARGET / 1e6, help="model corner at tt, MHz")
    parser.add_argument("--out", default="build/centre", help="run folder, relative to the project")
    args = parser.parse_args(argv)
    values = corners.block_values("tt", args.out)
    part = corners.ladder_at(values, (1e-12,) * 5, (0.0,) * 5, SCALE).cdba[0]

    best = None
    for length in RZ_LENGTHS_UM:
        rz = corners.rppd(length) if length else 0.0
        factor = centred(part, rz, args.target * 1e6)
        deviation = budget.passband_deviation(sized(part, factor, rz))
        if best is None or deviation < best[3]:
            best = (length, rz, factor, deviation)
    length, rz, factor, deviation = best
    extra = args.measured / args.drawn_for if args.measured and args.drawn_for else 1.0
    ladder = sized(part, factor, rz, extra)
    print(f"rz = {rz:.0f} Ohm  factor = {factor:.4f}  transistor correction = {extra:.4f}  "
          f"model passband = {deviation:.3f} dB  model corner = {budget.corner(ladder) / 1e6:.4f} MHz")
    for j, c in enumerate(ladder.cap, start=1):
        if length:
            print(f"xrz{j} z{j} zc{j} vss rppd w=2u l={length:.2f}u b=0 m=1")
        print(f"xc{j} {'zc' if length else 'z'}{j} vss cap_cmim w={side_um(c):.2f}u l={side_um(c):.2f}u m=1")
        print(f"*   {c * 1e12:.3f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
