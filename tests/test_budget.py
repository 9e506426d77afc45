import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402


# Resistors

def test_resistor_noise_12k_at_85c():
    assert budget.thermal_noise_density(12e3, 85) == pytest.approx(15.41e-9, rel=2e-3)
    assert budget.thermal_noise_density(5e3, 85) == pytest.approx(9.946e-9, rel=2e-3)


def test_resistor_factor():
    assert budget.resistor_factor("nominal", 27) == pytest.approx(1.0)
    # 277/325 at -40 C with tc1 5.14e-4 and tc2 1.22e-6 about 30 C, against nominal at 27 C
    assert budget.resistor_factor("low", -40) == pytest.approx(0.8280, abs=2e-4)
    assert budget.resistor_factor("high", 85) == pytest.approx(1.1766, abs=2e-4)


def test_unit_sigma():
    assert budget.unit_sigma(660) == pytest.approx(0.000802, rel=1e-3)


# Gain enhancement

def test_conductance_ratio():
    assert budget.conductance_delta(1 / (3e3 * 0.831), 1e-3) == pytest.approx(-0.203, abs=1e-3)
    assert budget.conductance_delta(1 / (3e3 * 1.1), 1e-3) == pytest.approx(0.0909, abs=1e-3)


def test_main_gain_rule():
    assert budget.required_main_gain(-0.19, 0.03) == pytest.approx(46.85, abs=0.01)
    assert budget.effective_gain(48, -0.19, 0.03) == pytest.approx(61.15, abs=0.01)
    assert budget.effective_gain(48, 0.19, 0.03) == pytest.approx(61.15, abs=0.01)


def test_corner_delta_signs():
    assert budget.corner_delta("tt") == pytest.approx(0.0, abs=1e-12)
    assert budget.corner_delta("ss_cold") > 0.05
    assert budget.corner_delta("ff_hv_cold_rlow") < budget.corner_delta("ff_hot") < -0.05


# Ladder

def test_ideal_ladder_weights():
    unit = 12e3
    weights = budget.ladder_weights([2 * unit] * 8, [unit] * 7, 2 * unit)
    assert weights == pytest.approx([2 ** bit / 256 for bit in range(8)] + [1 / 256])
    dnl, inl = budget.endpoint_errors(budget.ladder_levels(weights))
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


def test_r2r_dnl_sensitivity():
    # 1 % more on every 2Ru leg makes the major carry about 0.83 LSB short.
    assert budget.common_leg_dnl(0.01) == pytest.approx(-0.826, abs=0.005)
    assert budget.common_leg_dnl(-0.01) == pytest.approx(0.826, abs=0.02)


def test_ladder_mismatch_three_sigma():
    inl, dnl = budget.ladder_mismatch(0.0008)
    assert dnl == pytest.approx(0.274, abs=0.003)
    assert inl == pytest.approx(0.137, abs=0.003)
    inl_half, dnl_half = budget.ladder_mismatch(0.0004)
    assert dnl_half == pytest.approx(dnl / 2, rel=1e-3)


def test_switch_on_resistance_dnl():
    dnl, _ = budget.endpoint_errors(budget.ladder_with_switches(12e3, 17.0, 17.0))
    assert np.abs(dnl).max() == pytest.approx(0.0585, abs=0.002)
    dnl_low, _ = budget.endpoint_errors(budget.ladder_with_switches(12e3, 8.5, 8.5))
    assert np.abs(dnl_low).max() == pytest.approx(np.abs(dnl).max() / 2, rel=0.02)


def test_ladder_settling_scales_with_capacitance():
    fast = budget.ladder_settling(12e3, 0.05e-12, 0.0)
    slow = budget.ladder_settling(12e3, 0.1e-12, 0.0)
    assert slow == pytest.approx(2 * fast, rel=0.01)
    # The slowest mode of 12 kOhm units with 0.1 pF per node is 2.28 ns, and ln(512) of it is 14.2 ns.
    assert 13.5e-9 < slow < 15.5e-9


# Output stage

def test_driven_current_known_answer():
    # 3 x (2.28/3 + 0.2/60k - 0.6/3 - 0.79/3k) mA
    assert budget.driven_current(1.98, 1.0, spread=0) == pytest.approx(0.90e-3, rel=1e-6)
    assert budget.driven_current(1.98, 0.8, spread=0) < budget.driven_current(1.98, 1.2, spread=0)


def test_fall_current_known_answer():
    assert budget.fall_current(1.98, 1.0, 28e6, slew_mismatch=0) == pytest.approx(0.32e-3, rel=1e-6)
    assert budget.fall_current(1.98, 1.2, 28e6, slew_mismatch=0) == pytest.approx(0.18833e-3, rel=1e-4)


def test_source_current_high():
    current = budget.source_current_high(1.62, 1.0, output=1.42)
    expected = 2.28e-3 * (1 + budget.SINK_GDS_PER_ID * 1.22) + 0.61e-3 + 1.42 / 20e3
    assert current == pytest.approx(expected, rel=1e-6)


# Amplifier

def test_thermal_noise_of_pair_and_loads():
    pair_only = budget.amplifier_thermal_noise(1e-3, 27, 1.0, 0.0, 1.0, 0.0, 1.0)
    assert pair_only == pytest.approx(5.757e-9, rel=2e-3)
    with_loads = budget.amplifier_thermal_noise(1e-3, 27, 1.0, 2.0, 1.0, 0.0, 1.0)
    assert with_loads == pytest.approx(pair_only * math.sqrt(5), rel=1e-9)


def test_flicker_noise_of_pair():
    assert budget.amplifier_flicker_noise(40e-9, 16, 0, 1, 0, 0, 1, 0) == pytest.approx(14.14e-9, rel=1e-3)


def test_settling_formulas():
    assert budget.gain_bandwidth(8, 0.2e-3, 7e-12) == pytest.approx(18.19e6, rel=1e-3)
    assert budget.slew_rate(0.2e-3, 7e-12) == pytest.approx(28.57e6, rel=1e-3)
    assert budget.linear_settling(9e6) == pytest.approx(143.4e-9, rel=2e-3)


# Worst corner picks

def test_worst_in_both_orders():
    assert budget.worst({"a": 0.3, "b": 0.1}) == ("a", 0.3)
    assert budget.worst({"b": 0.1, "a": 0.3}) == ("a", 0.3)
    assert budget.worst({"a": 0.3, "b": 0.1}, min) == ("b", 0.1)
    assert budget.worst({"b": 0.1, "a": 0.3}, min) == ("b", 0.1)


def test_worst_delta_is_ff_hv_cold_rlow():
    deltas = {name: abs(budget.corner_delta(name)) for name in ("tt", "ff_hot", "ff_hv_cold_rlow")}
    assert budget.worst(deltas)[0] == "ff_hv_cold_rlow"
    assert budget.worst(dict(reversed(list(deltas.items()))))[0] == "ff_hv_cold_rlow"


# Garbled input

def test_negative_resistance_raises():
    with pytest.raises(ValueError):
        budget.thermal_noise_density(-12e3, 85)
    with pytest.raises(ValueError):
        budget.ladder_weights([-24e3] + [24e3] * 7, [12e3] * 7, 24e3)
    with pytest.raises(ValueError):
        budget.driven_current(1.98, -1.0)


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        budget.corner_settings("fs_cold")
    with pytest.raises(ValueError):
        budget.resistor_factor("nokit", 27)
    with pytest.raises(ValueError):
        budget.worst({})


def test_corner_missing_a_field_raises(monkeypatch):
    monkeypatch.setitem(budget.CORNERS, "tt", {"vdd": 1.8, "res": "nominal", "cap": "nominal"})
    with pytest.raises(KeyError):
        budget.corner_delta("tt")


def test_wrong_ladder_size_raises():
    with pytest.raises(ValueError):
        budget.ladder_weights([24e3] * 7, [12e3] * 7, 24e3)


# Report

def test_report_prints_every_group():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py")], capture_output=True, text=True)
    assert result.returncode == 0
    for group in ("INL", "DNL", "gain", "drive", "noise", "settling", "supply"):
        assert f"\n{group}\n" in result.stdout
    assert "output, x 2" in result.stdout
    statuses = [line.split()[-1] for line in result.stdout.splitlines() if line.startswith("  ")]
    assert set(statuses) <= {"within", "over", "reported"}
    assert "within" in statuses
