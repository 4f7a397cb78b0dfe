import math
import subprocess
from dataclasses import replace

import numpy as np
import pytest

import budget


def test_ideal_ladder_is_exact_butterworth():
    ladder = budget.Ladder(cap=budget.ideal_caps())
    assert budget.corner(ladder) == pytest.approx(2e6, rel=1e-6)
    assert budget.dc_gain(ladder) == pytest.approx(10e3, rel=1e-9)
    pairs = budget.pole_pairs(ladder)
    assert [f for f, _ in pairs] == pytest.approx([2e6] * 3, rel=1e-6)
    assert sorted(q for _, q in pairs) == pytest.approx([0.5, 1 / (2 * math.sin(math.radians(54))), 1 / (2 * math.sin(math.radians(18)))], rel=1e-6)
    assert budget.passband_deviation(ladder) < 1e-6


def test_node_scaling_keeps_the_response():
    scale = (0.5, 0.6, 0.8, 1.0, 1.0)
    ladder = budget.Ladder(cap=budget.ideal_caps(scale=scale), scale=scale)
    assert budget.corner(ladder) == pytest.approx(2e6, rel=1e-6)
    assert budget.offset_weights(ladder)["n1"] == pytest.approx(1 + 0.5 / 0.6, rel=1e-6)


def test_capacitors_five_percent_high():
    ladder = budget.Ladder(cap=tuple(1.05 * c for c in budget.ideal_caps()))
    assert budget.corner(ladder) == pytest.approx(1.905e6, abs=1e3)


def test_offset_weights_of_the_plan():
    weights = budget.offset_weights(budget.Ladder(cap=budget.ideal_caps()))
    assert weights["z3"] == pytest.approx(10e3)
    assert weights["n1"] == pytest.approx(1.0)
    assert weights["p1"] == pytest.approx(0.0, abs=1e-9)
    assert weights["p2"] == pytest.approx(-0.5)
    assert weights["n4"] == pytest.approx(0.5)


def test_slow_path_lowers_the_corner_and_peaks():
    slow = budget.Cdba(tau_p=10e-9, tau_n=10e-9)
    ladder = budget.Ladder(cap=budget.ideal_caps(), cdba=(slow,) * 5)
    assert budget.passband_deviation(ladder) > 0.3
    assert budget.corner_factor(ladder) != pytest.approx(1.0, abs=1e-3)


def test_agrees_with_ngspice(tmp_path):
    part = budget.Cdba(beta_p=0.97, beta_n=1.01, tau_p=8e-9, tau_n=4e-9, zero_p=3e-9, zero_n=-1e-9, alpha=0.93, alpha_pole=120e-9, alpha_zero=125e-9,
                       rin_p=80, lin_p=20e-6, rin_n=90, lin_n=25e-6, gz=2e-7, cpar=0.3e-12, rout=200, lout=1e-6)
    scale = (0.5, 0.6, 0.8, 1.0, 1.0)
    ladder = budget.Ladder(cap=budget.ideal_caps(scale=scale), scale=scale, rz=(1e3,) * 5, cdba=(part,) * 5,
                           source_r=1e6, source_c=2e-12, load_c=2e-12, load_r=1.5e3)
    (tmp_path / "ladder.sp").write_text(budget.spice_netlist(ladder))
    subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "ladder.txt")
    assert len(data) > 100
    mine = 20 * np.log10(np.abs(budget.response(ladder, data[:, 0])))
    assert np.max(np.abs(mine - 20 * np.log10(data[:, 1]))) < 0.1
