"""Figures that ngspice's measures can't give: corner and passband against Butterworth, and THD."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class BadInput(Exception):
    pass


def _number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def load(path, columns):
    """Rows of a wrdata file, checked for shape and for numbers."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = 1 if lines and lines[0].split() and not _number(lines[0].split()[0]) else 0
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=header)
    except ValueError as error:
        raise BadInput(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 8 or data.shape[1] < columns:
        raise BadInput(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, {columns} wanted")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path} holds nan or inf")
    return data


def butterworth_db(freq, corner, order=5):
    return -10 * np.log10(1 + (np.asarray(freq) / corner) ** (2 * order))


def response_figures(freq, magnitude, f_stop=10e6):
    """Corner, passband deviation up to 0.8 of it, attenuation at f_stop and DC gain, from a magnitude sweep."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(np.diff(freq) <= 0):
        raise BadInput("frequencies must rise")
    if np.any(magnitude <= 0):
        raise BadInput("magnitude must be positive")
    db = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(db < -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        raise BadInput("the sweep does not cross -3 dB")
    k = below[0]

    # interpolate on log frequency between the two points around -3 dB
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    corner = math.exp(x0 + (x1 - x0) * (-3.0103 - db[k - 1]) / (db[k] - db[k - 1]))

    band = freq <= 0.8 * corner
    if band.sum() < 5:
        raise BadInput("too few points in the passband")
    deviation = float(np.max(np.abs(db[band] - butterworth_db(freq[band], corner))))
    if not freq[0] <= f_stop <= freq[-1]:
        raise BadInput(f"the sweep does not reach {f_stop:g} Hz")
    attenuation = -float(np.interp(math.log(f_stop), np.log(freq), db))
    return {"f3db_mhz": corner / 1e6, "passband_dev_db": deviation, "atten_10mhz_db": attenuation,
            "gain_db": 20 * math.log10(magnitude[0])}


def thd_figures(time, value, frequency, periods=4, start=None, harmonics=10, points=256):
    """THD over whole periods ending at the last sample: harmonics 2 to harmonics against the fundamental."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise BadInput("time must rise")
    # steps under the file's 11 digits repeat a time stamp near the clock's edges; the last sample of each stands
    last = np.append(np.diff(time) > 0, True)
    time, value = time[last], value[last]
    span = periods / frequency
    begin = time[-1] - span if start is None else start
    slack = 1e-6 * span
    if begin < time[0] - slack or begin + span > time[-1] + slack:
        raise BadInput(f"the record does not hold {periods} periods from {begin:g} s")
    grid = begin + np.arange(periods * points) * (span / (periods * points))
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / len(samples)
    if harmonics * periods >= len(spectrum):
        raise BadInput("too few samples for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise BadInput("no signal at the fundamental")
    rest = math.sqrt(sum(spectrum[h * periods] ** 2 for h in range(2, harmonics + 1)))
    figures = {"thd_db": 20 * math.log10(rest / fundamental) if rest > 0 else -300.0,
               "fundamental_mvpp": 4 * fundamental * 1e3}
    for h in range(2, harmonics + 1):
        figures[f"hd{h}_db"] = 20 * math.log10(max(spectrum[h * periods], 1e-30) / fundamental)
    return figures


def tone_figures(time, value, frequency, amplitude, periods=2):
    """Transimpedance of a tone, in dB Ohm, from its fundamental over the last whole periods."""
    if amplitude <= 0:
        raise BadInput("the input amplitude must be positive")
    figures = thd_figures(time, value, frequency, periods)
    peak = figures["fundamental_mvpp"] / 2e3
    return {"gain_db": 20 * math.log10(peak / amplitude), "tone_thd_db": figures["thd_db"]}


def settle_time(time, signal, begin, end, tolerance=0.05):
    """Time from begin until signal last leaves tolerance of its final value, the mean of the window's last 5%."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= begin) & (time < end)
    if window.sum() < 20:
        raise BadInput(f"too few samples between {begin:g} and {end:g} s")
    tail = window & (time >= end - 0.05 * (end - begin))
    final = signal[tail].mean()
    if final == 0:
        raise BadInput("a signal settles at zero, so no relative tolerance applies")
    outside = np.nonzero(window & (np.abs(signal - final) > tolerance * abs(final)))[0]
    still = np.ptp(signal[tail]) > 0.2 * tolerance * abs(final)
    if still or (len(outside) and time[outside[-1]] >= end - 0.05 * (end - begin)):
        raise BadInput(f"a signal has not settled by {end:g} s")
    return float(time[outside[-1]] - begin) if len(outside) else 0.0


def crossing(time, value, level, rising=True, after=0.0):
    """First time after a given time at which value crosses level."""
    above = np.asarray(value) > level
    for k in range(1, len(time)):
        if time[k] > after and above[k] == rising and above[k - 1] != rising:
            return float(time[k])
    raise BadInput(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def startup_figures(data):
    """Columns: time, vdd, en, vref pin current, iin excursion, then the bias currents."""
    time, vdd, enable, vref_current, excursion = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    currents = data[:, 5:].T
    if len(currents) == 0:
        raise BadInput("no bias current to judge")
    supply = vdd[-1]
    ramp = crossing(time, vdd, 0.9 * supply)
    off = crossing(time, enable, supply / 2, rising=False, after=ramp)
    on = crossing(time, enable, supply / 2, rising=True, after=off)
    # the supply's window stops short of the enable's falling edge, whose first samples already move
    guard = 0.02 * (off - ramp)
    supply_settle = max(settle_time(time, current, ramp, off - guard) for current in currents)
    enable_settle = max(settle_time(time, current, on, np.nextafter(time[-1], np.inf)) for current in currents)
    return {"settle_us": 1e6 * max(supply_settle, enable_settle), "settle_supply_us": 1e6 * supply_settle,
            "settle_enable_us": 1e6 * enable_settle, "vref_peak_ua": 1e6 * float(np.max(np.abs(vref_current))),
            "iin_excursion_mv": 1e3 * float(np.max(np.abs(excursion)))}


def loop_gain(data):
    """Loop gain by Tian's method. Columns: frequency, v(a) and v(b) of the voltage run, i(vx) of the current run,
    each complex as real and imaginary parts; vx has its plus node on b (the loop's input) and ix drives b."""
    freq = data[:, 0]
    va, vb, ix = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5))
    if np.any(vb == 0) or np.any(ix == 1):
        raise BadInput("a probe record holds a zero that the method divides by")
    tv = -va / vb
    ti = ix / (1 - ix)
    return freq, (tv * ti - 1) / (tv + ti + 2)


def loop_figures(freq, gain):
    """Phase margin at the first unity-gain crossing, unity-gain frequency and DC loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise BadInput("the loop gain is not above 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise BadInput(f"the loop's phase starts at {phase[0]:.0f} degrees, so it is not negative feedback as probed")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise BadInput("the loop gain never falls below 1")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = -y0 / (y1 - y0)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return {"pm_deg": 180 + crossing_phase, "ugf_mhz": math.exp(x0 + share * (x1 - x0)) / 1e6,
            "dc_gain_db": 20 * math.log10(magnitude[0])}


def pairs(words):
    found = []
    for word in words:
        name, _, label = word.rpartition(":")
        if not name or not label:
            raise BadInput(f"{word} is not FILE:NAME")
        found.append((name, label))
    return found


def worst_loops(results):
    """Figures of each loop; where a name repeats, each is numbered and the name takes the least phase margin."""
    figures, count, seen = {}, {}, {}
    for label, _ in results:
        count[label] = count.get(label, 0) + 1
    for label, loop in results:
        if count[label] > 1:
            seen[label] = seen.get(label, 0) + 1
            figures.update({f"{label}{seen[label]}_{key}": value for key, value in loop.items()})
            if f"{label}_pm_deg" in figures and figures[f"{label}_pm_deg"] <= loop["pm_deg"]:
                continue
        figures.update({f"{label}_{key}": value for key, value in loop.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["response", "thd", "tone", "startup", "loop"])
    parser.add_argument("file", nargs="+", help="wrdata output, relative to SIGNOFF_DIR when that is set; "
                        "for loop, FILE:NAME pairs")
    parser.add_argument("--frequency", type=float, default=200e3)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--start", type=float)
    parser.add_argument("--amplitude", type=float, help="input current amplitude of a tone, in A")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / args.file[0]
    try:
        if args.kind == "response":
            data = load(path, 2)
            figures = response_figures(data[:, 0], data[:, 1])
        elif args.kind == "thd":
            data = load(path, 2)
            figures = thd_figures(data[:, 0], data[:, 1], args.frequency, args.periods, args.start)
        elif args.kind == "loop":
            figures = worst_loops(
                [(label, loop_figures(*loop_gain(load(folder / name, 7)))) for name, label in pairs(args.file)])
        elif args.kind == "startup":
            figures = startup_figures(load(path, 6))
        else:
            data = load(path, 2)
            if args.amplitude is None:
                raise BadInput("a tone needs --amplitude")
            figures = tone_figures(data[:, 0], data[:, 1], args.frequency, args.amplitude, args.periods)
    except BadInput as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
