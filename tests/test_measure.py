import math

import numpy as np
import pytest

import measure


def butterworth(freq, corner=2e6, gain=1e4):
    return gain * 10 ** (measure.butterworth_db(freq, corner) / 20)


FREQ = np.logspace(4, 7.3, 400)


def test_corner_and_gain_of_butterworth():
    figures = measure.response_figures(FREQ, butterworth(FREQ, 1.8e6))
    assert figures["f3db_mhz"] == pytest.approx(1.8, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["passband_dev_db"] < 0.01
    assert figures["atten_10mhz_db"] == pytest.approx(10 * math.log10(1 + (10 / 1.8) ** 10), abs=0.05)


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.3, 0.1), (0.1, -0.3)])
def test_passband_takes_the_largest_deviation_of_either_sign(first, second):
    bumps = first * np.exp(-((FREQ - 0.5e6) / 0.1e6) ** 2) + second * np.exp(-((FREQ - 1.2e6) / 0.1e6) ** 2)
    magnitude = butterworth(FREQ) * 10 ** (bumps / 20)
    figures = measure.response_figures(FREQ, magnitude)
    assert figures["passband_dev_db"] == pytest.approx(max(abs(first), abs(second)), abs=0.02)


def test_response_that_never_falls_fails():
    with pytest.raises(measure.BadInput):
        measure.response_figures(FREQ, np.ones_like(FREQ))


def test_thd_of_known_harmonics():
    f = 200e3
    time = np.linspace(0, 30e-6, 30001)
    wave = 0.075 * (np.sin(2 * math.pi * f * time) + 0.01 * np.sin(4 * math.pi * f * time) - 0.005 * np.cos(6 * math.pi * f * time))
    figures = measure.thd_figures(time, 0.27 + wave, f)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1e-4 + 0.25e-4), abs=0.05)
    assert figures["hd2_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["hd3_db"] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert figures["fundamental_mvpp"] == pytest.approx(150.0, rel=1e-3)


def test_thd_takes_repeated_time_stamps_and_refuses_falling_time():
    f = 200e3
    time = np.linspace(0, 30e-6, 30001)
    wave = 0.075 * np.sin(2 * math.pi * f * time)
    repeated = np.insert(time, 20000, time[20000])
    figures = measure.thd_figures(repeated, np.insert(wave, 20000, wave[20000]), f)
    assert figures["fundamental_mvpp"] == pytest.approx(150.0, rel=1e-3)
    falling = time.copy()
    falling[20000] = falling[19990]
    with pytest.raises(measure.BadInput):
        measure.thd_figures(falling, wave, f)


def test_thd_needs_four_whole_periods():
    time = np.linspace(0, 15e-6, 1000)
    with pytest.raises(measure.BadInput):
        measure.thd_figures(time, np.sin(2 * math.pi * 200e3 * time), 200e3, start=0.0)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.BadInput):
        measure.load(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 x\n" * 10)
    with pytest.raises(measure.BadInput):
        measure.load(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1\n2\n3\n4\n5\n6\n7\n8\n9\n")
    with pytest.raises(measure.BadInput):
        measure.load(short, 2)


def test_command_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["response", "absent.txt"]) == 1


def test_tone_gain_of_ten_kilohm():
    f = 100e3
    time = np.linspace(0, 40e-6, 8001)
    wave = 0.27 + 10e3 * 7.5e-6 * np.sin(2 * math.pi * f * time + 0.3)
    figures = measure.tone_figures(time, wave, f, 7.5e-6)
    assert figures["gain_db"] == pytest.approx(80.0, abs=0.01)
    half = measure.tone_figures(time, 0.27 + 0.5 * (wave - 0.27), f, 7.5e-6)
    assert half["gain_db"] == pytest.approx(80.0 - 6.0206, abs=0.01)


def startup_record(bump_at=None):
    time = np.linspace(0, 80e-6, 8001)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.2
    enable = np.where((time > 40e-6) & (time < 50e-6), 0.0, vdd)
    # bias current rises 2 us after the supply and after the enable, falls while disabled
    current = 27e-6 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6))
    current = np.where(time > 40e-6, 0.0, current)
    current = np.where(time > 50e-6, 27e-6 * (1 - np.exp(-(time - 50e-6) / 1e-6)), current)
    other = 40e-6 * (current / 27e-6)
    if bump_at is not None:
        other = other + np.where(np.abs(time - bump_at) < 0.1e-6, 10e-6, 0.0)
    vref_current = np.where(np.abs(time - 50.2e-6) < 0.05e-6, -3e-6, 0.0)
    excursion = np.where(np.abs(time - 1.5e-6) < 0.05e-6, 0.012, 0.0)
    return np.column_stack([time, vdd, enable, vref_current, excursion, current, other])


def test_startup_settling_of_known_exponentials():
    figures = measure.startup_figures(startup_record())
    # 5% of an exponential is three time constants
    assert figures["settle_enable_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["settle_supply_us"] == pytest.approx(0.1 + 1.5, abs=0.05)
    assert figures["settle_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["vref_peak_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["iin_excursion_mv"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("bump_at, settle", [(20e-6, 19.2), (60e-6, 10.1)])
def test_startup_takes_the_latest_current_either_event(bump_at, settle):
    figures = measure.startup_figures(startup_record(bump_at))
    assert figures["settle_us"] == pytest.approx(settle, abs=0.05)


def test_startup_that_never_settles_fails():
    record = startup_record()
    record[:, 5] = np.where(record[:, 0] > 70e-6, 27e-6 * (1 + (record[:, 0] - 70e-6) / 10e-6), record[:, 5])
    with pytest.raises(measure.BadInput):
        measure.startup_figures(record)


def test_phase_margin_of_a_known_loop(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path
    shutil.copy(Path(__file__).parent / "cases" / "known_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    freq, gain = measure.loop_gain(np.loadtxt(tmp_path / "loop.txt", skiprows=1))
    figures = measure.loop_figures(freq, gain)

    # the same loop by hand: gm1 Zm gm2 (Za || Zb)
    f = np.logspace(3, 9, 2000)
    s = 2j * np.pi * f
    parallel = lambda *admittances: 1 / sum(admittances)
    exact = 1e-3 * parallel(1 / 100e3, s * 2e-12) * 1e-3 * parallel(1 / 20e3, s * 0.5e-12, 1 / 10e3, s * 1e-12)
    expected = measure.loop_figures(f, exact)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1.0)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(1e-3 * 100e3 * 1e-3 * 20e3 / 3), abs=0.01)


def test_single_pole_loop_has_ninety_degrees():
    f = np.logspace(3, 9, 600)
    figures = measure.loop_figures(f, 1000 / (1 + 1j * f / 1e4))
    assert figures["pm_deg"] == pytest.approx(90.06, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(10.0, rel=0.01)


def test_positive_feedback_as_probed_fails():
    f = np.logspace(3, 9, 600)
    with pytest.raises(measure.BadInput):
        measure.loop_figures(f, -1000 / (1 + 1j * f / 1e4))


@pytest.mark.parametrize("first, second", [(50.0, 70.0), (70.0, 50.0)])
def test_repeated_loop_takes_the_least_margin(first, second):
    loops = [("sensor", {"pm_deg": first, "ugf_mhz": 1.0}), ("sensor", {"pm_deg": second, "ugf_mhz": 2.0}),
             ("follower", {"pm_deg": 80.0, "ugf_mhz": 3.0})]
    figures = measure.worst_loops(loops)
    assert figures["sensor_pm_deg"] == 50.0
    assert figures["sensor_ugf_mhz"] == (1.0 if first == 50.0 else 2.0)
    assert figures["sensor1_pm_deg"] == first and figures["sensor2_pm_deg"] == second
    assert figures["follower_pm_deg"] == 80.0


def test_startup_window_stops_before_the_enable_edge():
    record = startup_record()
    time = record[:, 0]
    # the enable falls over 50 ns and the current starts to fall with it, before the half-supply crossing
    record[:, 2] = np.where((time > 40e-6) & (time < 40.05e-6), 1.2 * (1 - (time - 40e-6) / 0.05e-6), record[:, 2])
    record[:, 5] = np.where((time > 39.99e-6) & (time <= 40e-6), 13e-6, record[:, 5])
    figures = measure.startup_figures(record)
    assert figures["settle_supply_us"] == pytest.approx(1.6, abs=0.05)
