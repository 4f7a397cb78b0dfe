import numpy as np
import pytest

import measure
import modelbench


def clipped(x, low, high):
    return np.clip(x, low, high)


def test_transfer_curvature_and_clip():
    current = np.arange(-60e-6, 60.25e-6, 0.5e-6)
    gain = 0.98
    output = gain * clipped(current + 2e3 * current**2 - 1e7 * current**3, -1, 33e-6)
    h2, h3, low, high = modelbench.transfer(current, output, 20e-6, 0.3e-6)
    assert h2 == pytest.approx(2e3, rel=0.02)
    assert h3 == pytest.approx(-1e7, rel=0.02)
    assert high == pytest.approx(33e-6, rel=0.02)
    assert low < -1e-3


def test_transfer_clip_on_the_low_side():
    current = np.arange(-60e-6, 60.25e-6, 0.5e-6)
    output = clipped(current, -25e-6, 1)
    h2, _, low, high = modelbench.transfer(current, output, 20e-6, 0.3e-6)
    assert abs(h2) < 1
    assert low == pytest.approx(-25e-6, rel=0.02)
    assert high > 1e-3


def test_transfer_with_a_falling_slope_fails():
    current = np.arange(-60e-6, 60.25e-6, 0.5e-6)
    with pytest.raises(RuntimeError):
        modelbench.transfer(current, -current, 20e-6, 0.3e-6)


def test_transfer_with_too_few_points_fails():
    current = np.linspace(-60e-6, 60e-6, 5)
    with pytest.raises(RuntimeError):
        modelbench.transfer(current, current, 20e-6, 0.3e-6)


def test_output_stage_gives_way_when_sourcing():
    current = np.arange(-200e-6, 200.5e-6, 1e-6)
    rout = 5.0
    limit = -45e-6
    level = rout * current + np.where(current < limit, 15e3 * (current - limit), 0.0)
    terms = modelbench.output_stage(current, level)
    assert terms["clip_low_out"] == pytest.approx(limit, abs=1.5e-6)
    assert terms["r_clip"] == pytest.approx(15e3, rel=0.05)
    assert terms["clip_high_out"] == 1.0
    assert abs(terms["h2_out"]) < 1


def test_output_stage_gives_way_when_sinking():
    current = np.arange(-200e-6, 200.5e-6, 1e-6)
    limit = 60e-6
    level = 5.0 * current + np.where(current > limit, 8e3 * (current - limit), 0.0)
    terms = modelbench.output_stage(current, level)
    assert terms["clip_high_out"] == pytest.approx(limit, abs=1.5e-6)
    assert terms["clip_low_out"] == -1.0
    assert terms["r_clip"] == pytest.approx(8e3, rel=0.05)


def test_causal_keeps_a_stable_pair_and_drops_an_unstable_one():
    pole, zero = modelbench.causal(20e-9, 0.995)
    assert pole > 0 and zero >= 0
    pole, zero = modelbench.causal(0.3e-9, 1.002)
    assert (pole, zero) == (0.3e-9, 0.0)


def test_large_signal_reads_missing_sweeps_as_failure(tmp_path):
    with pytest.raises(measure.BadInput):
        modelbench.large_signal(tmp_path, 0.5)
