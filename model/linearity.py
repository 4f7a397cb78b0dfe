"""THD of the Verilog-A filter over amplitude and frequency, from the model bench's own decks.

Reads the model_thd deck that the model bench left in each corner's folder (the corner's header, the
model's parameters from the block bench and the thd bench's body), and runs it over the sweep with the
ADC's switch held closed. Writes a table and doc/linearity.rst."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import measure  # noqa: E402

FULL_SCALE = 7.5e-6
AMPLITUDES = (0.25, 0.5, 1.0, 1.5, 2.0)
FREQUENCIES = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6)
COMPARED = (20e3, 200e3, 500e3, 1e6, 2e6)
PERIODS = 4


def tone_deck(text, amplitude, frequency, clocked):
    """The model_thd deck with its tone and load replaced; the record is PERIODS periods after settling."""
    settle = max(10e-6, 2 / frequency)
    stop = settle + PERIODS / frequency
    step = min(2e-9, 1 / frequency / 512) if clocked else 1 / frequency / 512
    if not clocked:
        text = re.sub(r"(?m)^xload out clock clkdd 0 sample_clocked$", "xload out vdd 0 sample_load", text)
    control = (f".control\nalter @ibus[sin] = [ 0 {amplitude:.6g} {frequency:.6g} ]\n"
               f"tran {step:.4g} {stop:.6g} {settle:.6g}\nlet vo = v(out) - v(vref)\nwrdata tone.txt vo\n.endc")
    return re.sub(r"(?s)\.control.*?\.endc", lambda _: control, text)


def run(folder, text, amplitude, frequency, clocked, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    if cells:
        (folder / "cells.spice").write_text(cells.read_text())
    (folder / "tone.sp").write_text(tone_deck(text, amplitude, frequency, clocked))
    done = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tone.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*Error|Timestep too small|aborted", done.stdout + done.stderr):
        raise RuntimeError(f"{folder}: ngspice failed")
    data = measure.load(folder / "tone.txt", 2)

    # ngspice repeats a time point at some breakpoints of the sine
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return measure.thd_figures(data[keep, 0], data[keep, 1], frequency, PERIODS)


def spiceinit(folder):
    """One thread, and the kit's and the model's compiled Verilog-A."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    lines.append(f"osdi {ROOT / 'build/model/cdba.osdi'}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="model bench folders, one a corner (their name is the corner's)")
    parser.add_argument("--out", default="build/linearity")
    parser.add_argument("--doc", default="doc/linearity.rst")
    parser.add_argument("--source", default="the project's own extraction of the drawn CDBA")
    parser.add_argument("--transistors", nargs="*", default=[],
                        help="thd bench folders of the transistor filter, one a corner, run at full scale beside the model")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    out = ROOT / args.out
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    jobs = {}
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        for corner_folder in map(Path, args.corners):
            corner = corner_folder.name
            if not (corner_folder / "model_thd.txt").is_file():
                print(f"linearity: {corner_folder} holds no finished model bench", file=sys.stderr)
                return 1
            text = (corner_folder / "model_thd.sp").read_text()
            for ratio in AMPLITUDES:
                for frequency in FREQUENCIES:
                    folder = out / "runs" / f"{corner}_{ratio:g}_{frequency:g}"
                    spiceinit(folder)
                    jobs[corner, ratio, frequency, False] = pool.submit(run, folder, text, ratio * FULL_SCALE, frequency, False)
            folder = out / "runs" / f"{corner}_clocked"
            spiceinit(folder)
            jobs[corner, 1.0, 200e3, True] = pool.submit(run, folder, text, FULL_SCALE, 200e3, True)
        transistor_jobs = {}
        for corner_folder in map(Path, args.transistors):
            corner = corner_folder.name
            text = (corner_folder / "run.sp").read_text()
            for frequency in COMPARED:
                folder = out / "transistors" / f"{corner}_{frequency:g}"
                spiceinit(folder)
                transistor_jobs[corner, frequency] = pool.submit(run, folder, text, FULL_SCALE, frequency, False,
                                                                 corner_folder / "cells.spice")
        try:
            results = {key: job.result() for key, job in jobs.items()}
            transistors = {key: job.result() for key, job in transistor_jobs.items()}
        except (RuntimeError, measure.BadInput) as error:
            print(f"linearity: {error}", file=sys.stderr)
            return 1

    lines = ["corner,amplitude_fs,frequency_hz,load,thd_db,hd2_db,hd3_db,out_mvpp"]
    for (corner, ratio, frequency, clocked), figures in results.items():
        lines.append(f"{corner},{ratio:g},{frequency:g},{'clocked' if clocked else 'tracking'},{figures['thd_db']:.2f},"
                     f"{figures['hd2_db']:.2f},{figures['hd3_db']:.2f},{figures['fundamental_mvpp']:.2f}")
    for (corner, frequency), figures in transistors.items():
        lines.append(f"{corner},1,{frequency:g},transistors,{figures['thd_db']:.2f},"
                     f"{figures['hd2_db']:.2f},{figures['hd3_db']:.2f},{figures['fundamental_mvpp']:.2f}")
    (out / "linearity.csv").write_text("\n".join(lines) + "\n")

    doc = ["Linearity of the model", "======================", "",
           f"This file is generated by ``make linearity`` (model/linearity.py) on revision {revision} and is not edited by hand.",
           f"The Verilog-A CDBA takes its parameters, small and large signal, from the block bench on {args.source},",
           "at each corner named below. The input is a tone of the given amplitude, where full scale is 15 uApp at iin,",
           f"and THD counts harmonics 2 to 10 over {PERIODS} periods after the filter has settled.",
           "The ADC's switch is held closed (tracking into 2 pF), because the 4 MHz sampling clock falls on the second,",
           "fourth and eighth harmonic of 2 MHz, 1 MHz and 500 kHz. The clocked load at the THD row's own point",
           "(200 kHz, full scale) is given last for each corner.", ""]
    for corner_folder in map(Path, args.corners):
        corner = corner_folder.name
        doc += [corner, "-" * len(corner), "", "THD in dB, amplitude (rows, of full scale) against frequency (columns).", ""]
        header = ["amplitude"] + [f"{frequency / 1e3:g} kHz" for frequency in FREQUENCIES]
        rows = [[f"{ratio:g}"] + [f"{results[corner, ratio, frequency, False]['thd_db']:.1f}" for frequency in FREQUENCIES]
                for ratio in AMPLITUDES]
        doc += rst_table(header, rows) + [""]
        clocked = results[corner, 1.0, 200e3, True]
        tracking = results[corner, 1.0, 200e3, False]
        doc += [f"At 200 kHz and full scale the clocked load gives {clocked['thd_db']:.1f} dB "
                f"(second harmonic {clocked['hd2_db']:.1f} dB, third {clocked['hd3_db']:.1f} dB) against "
                f"{tracking['thd_db']:.1f} dB tracking.", ""]
        if any(key[0] == corner for key in transistors):
            doc += [f"The transistor filter, with {args.source} in all five places, at the same corner, full scale, "
                    "with the same held switch, beside the model.",
                    "Where the two differ the model lacks a term (Design failures, Model THD against the transistors).", ""]
            header = ["frequency", "model THD", "transistors THD", "model HD2", "transistors HD2"]
            rows = [[f"{frequency / 1e3:g} kHz", f"{results[corner, 1.0, frequency, False]['thd_db']:.1f}",
                     f"{transistors[corner, frequency]['thd_db']:.1f}", f"{results[corner, 1.0, frequency, False]['hd2_db']:.1f}",
                     f"{transistors[corner, frequency]['hd2_db']:.1f}"] for frequency in COMPARED]
            doc += rst_table(header, rows) + [""]
    (ROOT / args.doc).write_text("\n".join(doc))
    print("\n".join(doc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
