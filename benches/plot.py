"""Magnitude response of the filter against an ideal fifth-order Butterworth at the measured corner."""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("response", help="wrdata file of frequency and transimpedance")
    parser.add_argument("png")
    parser.add_argument("--title", default="Cumlad, tt")
    args = parser.parse_args(argv)
    data = measure.load(args.response, 2)
    freq, magnitude = data[:, 0], data[:, 1]
    figures = measure.response_figures(freq, magnitude)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    corner = figures["f3db_mhz"] * 1e6
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(freq, 20 * np.log10(magnitude / magnitude[0]), label="transistors")
    axis.semilogx(freq, measure.butterworth_db(freq, corner), "--", label="Butterworth at the same corner")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain re DC (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"{args.title}: {figures['f3db_mhz']:.3f} MHz")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
