"""The datasheet's plots, from the tables of a full signoff run of cumlad and of make linearity."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def response(run, png):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        data = measure.load(run / "ac" / corner / "response.txt", 2)
        corner_mhz = measure.response_figures(data[:, 0], data[:, 1])["f3db_mhz"]
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1] / data[0, 1]), label=f"{corner}, {corner_mhz:.3f} MHz")
    axis.semilogx(data[:, 0], measure.butterworth_db(data[:, 0], 2e6), "k--", linewidth=0.8, label="Butterworth, 2 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain re DC (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("Response at the five corners (extracted CDBA)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


def distortion(linearity, values, png):
    rows = list(csv.DictReader(linearity.open()))
    corners = sorted({row["corner"] for row in rows}, key=CORNERS.index)
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for index, corner in enumerate(corners):
        for frequency in ("20000", "200000", "1e+06"):
            points = sorted((float(row["amplitude_fs"]), float(row["thd_db"])) for row in rows
                            if row["corner"] == corner and row["load"] == "tracking" and row["frequency_hz"] == frequency)
            if points:
                amplitude, thd = zip(*points)
                left.plot(amplitude, thd, marker="o", markersize=3, label=f"model, {corner}, {float(frequency) / 1e3:g} kHz")
        for load, style, name in (("tracking", "-", "model"), ("transistors", "--", "transistors")):
            points = sorted((float(row["frequency_hz"]), float(row["thd_db"])) for row in rows
                            if row["corner"] == corner and row["load"] == load and row["amplitude_fs"] == "1")
            if points:
                frequency, thd = zip(*points)
                right.semilogx(frequency, thd, style, color=f"C{index}", marker="o", markersize=3, label=f"{name}, {corner}")
    transistors = [float(row["value"]) for row in csv.DictReader(values.open()) if row["row"] == "thd"]
    left.plot([1.0] * len(transistors), transistors, "k^", markersize=5, label="transistors, clocked load, 200 kHz")
    for axis in (left, right):
        axis.axhline(-40, color="red", linewidth=0.8, label="limit at 200 kHz")
        axis.set_ylabel("THD (dB)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=6)
    left.set_xlabel("amplitude (of 15 uApp full scale)")
    left.set_title("THD over amplitude")
    right.set_xlabel("frequency (Hz), full scale, switch held closed")
    right.set_title("THD over frequency")
    fig.tight_layout()
    fig.savefig(png)


def noise(run, png):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        data = measure.load(run / "noise" / corner / "noise_density.txt", 2)
        total = np.sqrt(np.trapezoid(data[:, 1] ** 2, data[:, 0])) * 1e6
        axis.semilogx(data[:, 0], data[:, 1] * 1e9, label=f"{corner}, {total:.0f} uVrms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("Output noise density from .noise (extracted CDBA)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


def ripple(run, png):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        data = measure.load(run / "psrr" / corner / "psrr.txt", 2)
        axis.semilogx(data[:, 0], data[:, 1], label=f"{corner}, worst {data[:, 1].max():.1f} dB")
    axis.axhline(-30, color="k", linestyle="--", linewidth=0.8, label="row limit, -30 dB")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("out / vdd ripple (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("Supply ripple at the output, en on vdd")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


def startup(run, png, corner="tt"):
    data = measure.load(run / "startup" / f"{corner}_ramp_us_1" / "startup.txt", 7)
    time = data[:, 0] * 1e6
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.5, 4.6), dpi=100, sharex=True)
    top.plot(time, data[:, 1], label="vdd")
    top.plot(time, data[:, 2], "--", label="en")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="right")
    middle.plot(time, data[:, 5] * 1e6)
    middle.set_ylabel("I_B probe (uA)")
    bottom.plot(time, data[:, 4] * 1e3)
    bottom.set_ylabel("iin - vref (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"Start-up and enable at {corner}, 1 us ramp (extracted CDBA)")
    fig.tight_layout()
    fig.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/cumlad/spec", help="spec folder of a full signoff run")
    parser.add_argument("--linearity", default="build/linearity/linearity.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        response(run, out / "datasheet_response.png")
        distortion(Path(args.linearity), run / "values.csv", out / "datasheet_thd.png")
        noise(run, out / "datasheet_noise.png")
        startup(run, out / "datasheet_startup.png")
        ripple(run, out / "datasheet_ripple.png")
    except (measure.BadInput, FileNotFoundError, KeyError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
