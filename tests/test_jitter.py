import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHARGE = 5e-15
PERIOD = 195.3125e-12


def known_fast(theta):
    return 2.0e12 * np.cos(theta) + 0.5e12 * np.sin(2 * theta) + 0.2e12


def known_slow(theta):
    return 0.3e12 * np.sin(theta) + 0.1e12


def crossings_case():
    table = np.loadtxt(CASES / "jitter_crossings.csv", delimiter=",", skiprows=1)
    kicks = np.loadtxt(CASES / "jitter_kicks.csv", skiprows=1)
    return table[:, 0], table[:, 1], kicks


def loop_case():
    return {"icp": 450e-6, "kvco": -290e6, "divide": 32, "r1": 2852.0, "c1": 160e-12, "rg": 640.0, "cg": 4.8e-12,
            "delay": 3.8e-9}


# sensitivity from kicks

def test_sensitivity_of_known_kicks():
    reference, kicked, kicks = crossings_case()
    thetas, values, fast, tau = jitter.isf_from_kicks(reference, kicked, kicks, CHARGE)
    expected = known_fast(thetas) + known_slow(thetas)
    assert np.max(np.abs(values - expected)) < 0.01e12
    assert np.max(np.abs(fast - known_fast(thetas))) < 0.02e12
    assert tau == pytest.approx(2e-9, rel=0.15)


def test_sensitivity_rms_and_dc_of_a_sinusoid():
    reference, kicked, kicks = crossings_case()
    thetas, values, *_ = jitter.isf_from_kicks(reference, kicked, kicks, CHARGE)
    coefficients = jitter.fourier_fit(thetas, values)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    curve = jitter.fourier_value(coefficients, grid)
    exact = known_fast(grid) + known_slow(grid)
    assert coefficients[0] == pytest.approx(0.3e12, rel=0.02)
    assert np.sqrt(np.mean(curve ** 2)) == pytest.approx(np.sqrt(np.mean(exact ** 2)), rel=0.01)


def test_an_earlier_edge_is_a_positive_sensitivity():
    reference = np.arange(160) * PERIOD
    kicks = jitter.kick_times(2e-9, PERIOD) + 5e-12
    kicked = reference.copy()
    for start in kicks:
        kicked[reference > start] -= 1e-15
    _, values, *_ = jitter.isf_from_kicks(reference, kicked, kicks, CHARGE)
    expected = 2 * np.pi * 1e-15 / PERIOD / CHARGE
    assert np.allclose(values, expected, rtol=1e-3)
    _, opposite, *_ = jitter.isf_from_kicks(reference, 2 * reference - kicked, kicks, CHARGE)
    assert np.allclose(opposite, -expected, rtol=1e-3)


def test_the_slow_time_constant_does_not_hang_on_the_grid_order():
    reference, kicked, kicks = crossings_case()
    rising = jitter.isf_from_kicks(reference, kicked, kicks, CHARGE)
    falling = jitter.isf_from_kicks(reference, kicked, kicks, CHARGE, taus=jitter.SLOW_TAUS[::-1])
    assert rising[3] == falling[3]
    assert np.allclose(rising[1], falling[1])


@pytest.mark.parametrize("damage", ["short", "nan", "far", "late"])
def test_damaged_crossings_fail(damage):
    reference, kicked, kicks = crossings_case()
    if damage == "short":
        kicked = kicked[:-1]
    elif damage == "nan":
        kicked = kicked.copy()
        kicked[50] = np.nan
    elif damage == "far":
        kicked = kicked + 0.4 * PERIOD
    else:
        kicks = kicks + 30e-9
    with pytest.raises(jitter.JitterError):
        jitter.isf_from_kicks(reference, kicked, kicks, CHARGE)


# cyclostationary sum

def test_white_noise_through_a_cosine_sensitivity():
    points = 16
    theta = 2 * np.pi * np.arange(points) / points
    h = 1e12 * np.cos(theta)
    white = np.full(points, 1e-22)
    none = np.zeros((points, 3))
    offsets = np.array([1e5, 1e6, 1e7])
    density = jitter.oscillator_phase_noise(offsets, h, np.zeros(points), (white, np.zeros(points)), (none, none))
    assert density == pytest.approx(0.5e24 * 1e-22 / (2 * np.pi * offsets) ** 2, rel=1e-9)


def test_modulated_noise_follows_the_sensitivity_where_it_flows():
    points = 16
    theta = 2 * np.pi * np.arange(points) / points
    h = 1e12 * np.cos(theta)
    offsets = np.array([1e6])
    none = np.zeros((points, 1))
    # noise at the sensitivity's peak counts, noise at its zero does not
    at_peak = 1e-22 * (1 + np.cos(2 * theta))
    at_zero = 1e-22 * (1 - np.cos(2 * theta))
    peak = jitter.oscillator_phase_noise(offsets, h, np.zeros(points), (at_peak, np.zeros(points)), (none, none))
    zero = jitter.oscillator_phase_noise(offsets, h, np.zeros(points), (at_zero, np.zeros(points)), (none, none))
    scale = 1e24 * 1e-22 / (2 * np.pi * 1e6) ** 2
    assert peak[0] == pytest.approx(0.75 * scale, rel=1e-9)
    assert zero[0] == pytest.approx(0.25 * scale, rel=1e-9)


def test_flicker_reaches_the_phase_through_the_dc_part():
    points = 16
    theta = 2 * np.pi * np.arange(points) / points
    h = 1e12 * np.cos(theta) + 0.1e12
    offsets = np.array([1e4, 1e5])
    flat = np.outer(np.ones(points), 1e-18 * 1e4 / offsets)
    modulated = np.outer((1 + np.cos(theta)) ** 2, 1e-18 * 1e4 / offsets)
    zeros = np.zeros(points)
    none = np.zeros_like(flat)
    first = jitter.oscillator_phase_noise(offsets, h, zeros, (zeros, zeros), (flat, none))
    second = jitter.oscillator_phase_noise(offsets, h, zeros, (zeros, zeros), (modulated, none))
    assert first == pytest.approx((0.1e12) ** 2 * 1e-18 * 1e4 / offsets / (2 * np.pi * offsets) ** 2, rel=1e-9)
    assert second == pytest.approx((0.6e12) ** 2 * 1e-18 * 1e4 / offsets / (2 * np.pi * offsets) ** 2, rel=1e-9)


def test_a_differential_source_counts_both_nodes():
    points = 16
    theta = 2 * np.pi * np.arange(points) / points
    h_p = 1e12 * np.cos(theta)
    h_n = -h_p
    density = np.full(points, 1e-22)
    none = np.zeros((points, 1))
    offsets = np.array([1e6])
    apart = jitter.oscillator_phase_noise(offsets, h_p, h_n, (density, density), (none, none))
    opposed = jitter.oscillator_phase_noise(offsets, h_p, h_n, (density, density), (none, none), cross=-density)
    assert opposed[0] == pytest.approx(2 * apart[0], rel=1e-9)


def test_mismatched_cycle_points_fail():
    with pytest.raises(jitter.JitterError):
        jitter.oscillator_phase_noise([1e6], np.ones(16), np.ones(8), (np.ones(16), np.ones(16)),
                                      (np.zeros((16, 1)), np.zeros((16, 1))))


# the loop

def test_oscillator_noise_is_high_passed_and_the_pump_low_passed():
    loop = loop_case()
    transfer = jitter.closed_loop(np.array([1e4, 80e6]), loop)
    assert abs(transfer["oscillator"][0]) < 1e-3
    assert abs(transfer["oscillator"][1]) == pytest.approx(1.0, abs=0.02)
    assert abs(transfer["current"][0]) == pytest.approx(2 * math.pi * 32 / 450e-6, rel=1e-3)
    assert abs(transfer["current"][1]) < 0.01 * 2 * math.pi * 32 / 450e-6
    assert abs(transfer["divider"][0]) == pytest.approx(32, rel=1e-3)


def test_tuning_noise_reaches_the_phase_through_the_oscillator_gain():
    loop = loop_case()
    transfer = jitter.closed_loop(np.array([60e6]), loop)
    assert abs(transfer["tuning"][0]) == pytest.approx(290e6 / 60e6, rel=0.03)


# integration

def test_white_plateau_integral():
    offsets = np.logspace(4, np.log10(80e6), 40)
    density = np.full(len(offsets), 1e-14)
    carrier = 5.12e9
    expected = math.sqrt(1e-14 * (80e6 - 1e4)) / (2 * math.pi * carrier)
    assert jitter.rms_jitter(offsets, density, carrier) == pytest.approx(expected, rel=0.01)


def test_falling_density_integral():
    offsets = np.logspace(3, 9, 13)
    density = 1e-2 / offsets ** 2
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 80e6)) / (2 * math.pi * 5.12e9)
    assert jitter.rms_jitter(offsets, density, 5.12e9) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("damage", ["narrow", "negative", "nan", "falling"])
def test_damaged_density_fails(damage):
    offsets = np.logspace(4, np.log10(80e6), 40)
    density = np.full(len(offsets), 1e-14)
    if damage == "narrow":
        offsets, density = offsets[1:], density[1:]
    elif damage == "negative":
        density[3] = -1e-14
    elif damage == "nan":
        density[3] = np.nan
    else:
        offsets = offsets[::-1]
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(offsets, density, 5.12e9)


def test_divider_jitter_as_phase_noise():
    density = jitter.divider_density({"first": 1e-12})
    assert density == pytest.approx((2 * math.pi * 160e6) ** 2 * 2e-24 / 160e6, rel=1e-12)
    assert jitter.divider_density({"first": 3e-13, "second": 4e-13}) == pytest.approx(
        jitter.divider_density({"only": 5e-13}), rel=1e-12)


def test_reference_profile_reads_back():
    assert 10 * np.log10(jitter.reference_density(np.array([1e5]))[0] / 2) == pytest.approx(-158.0, abs=1e-9)


# ngspice noise plots

def test_noise_plot_keeps_each_generator_once():
    frequencies, total, contributions = jitter.read_noise(CASES / "jitter_noise.txt")
    assert sorted(contributions) == ["n.xcore.xm1.nsg13_lv_nmos", "r1"]
    assert contributions["r1"] == pytest.approx(np.full(4, 16e-24))
    assert np.allclose(total, contributions["r1"] + contributions["n.xcore.xm1.nsg13_lv_nmos"], rtol=1e-6)
    sources = jitter.grouped(contributions, {"xcore.xm1": "core pair", "r1": "bench"})
    assert sources["core pair"][0] == pytest.approx(9e-20)


def test_a_generator_without_a_source_fails():
    _, _, contributions = jitter.read_noise(CASES / "jitter_noise.txt")
    with pytest.raises(jitter.JitterError):
        jitter.grouped(contributions, {"r1": "bench"})


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_missing.txt"])
def test_damaged_noise_plot_fails(name):
    with pytest.raises((jitter.JitterError, blocks.waveform.WaveformError)):
        jitter.read_noise(CASES / name)


# sources by netlist and by measurement

def test_core_devices_fall_into_their_sources():
    groups = jitter.core_groups((CASES / "jitter_core.spice").read_text())
    assert groups["xcore.xm1"] == groups["xcore.xm2"] == "core pair"
    assert groups["xcore.xm4"] == groups["xcore.xm5"] == "tail"
    assert groups["xcore.xm3"] == groups["xcore.xm6"] == groups["xcore.xr1"] == "tail mirror"


def test_tuning_shares_of_unequal_gate_nodes():
    kinds = {"low": ["a", "b"], "high": ["c", "d"]}
    base = (5.0e9, {"a": 0.6, "b": 0.6, "c": 0.6, "d": 0.6})
    runs = {"low": (5.0e9 - 0.5e6, {"a": 0.61, "b": 0.61, "c": 0.6, "d": 0.6}),
            "high": (5.0e9 - 1.5e6, {"a": 0.6, "b": 0.6, "c": 0.61, "d": 0.61})}
    weights, sensitivity = jitter.tuning_weights(base, runs, kinds)
    assert sensitivity["a"] == pytest.approx(-25e6)
    assert sensitivity["c"] == pytest.approx(-75e6)
    assert weights["a"] == pytest.approx(0.125) and weights["d"] == pytest.approx(0.375)
    swapped = {"low": (runs["high"][0], runs["low"][1]), "high": (runs["low"][0], runs["high"][1])}
    weights, _ = jitter.tuning_weights(base, swapped, kinds)
    assert weights["a"] == pytest.approx(0.375) and weights["d"] == pytest.approx(0.125)


def test_unmoved_gate_nodes_fail():
    kinds = {"low": ["a"]}
    base = (5.0e9, {"a": 0.6})
    with pytest.raises(jitter.JitterError):
        jitter.tuning_weights(base, {"low": (5.0e9 - 1e6, {"a": 0.6})}, kinds)
    with pytest.raises(jitter.JitterError):
        jitter.tuning_weights(base, {"low": (5.0e9 + 1e6, {"a": 0.61})}, kinds)


def test_pump_noise_gated_by_its_duty():
    frequencies = np.logspace(3, 10, 71)
    density = 1e-22 + 1e-16 / frequencies
    gated = jitter.gated_pump(frequencies, density, 0.05, 160e6)
    white = 1e-22 + 1e-16 / 160e6
    expected = 0.05 * white + 0.05 ** 2 * (1e-16 / jitter.OFFSETS - 1e-16 / 160e6)
    assert gated == pytest.approx(expected, rel=1e-3)


def test_tie_resistor_in_the_tank_is_its_own_instance():
    assert jitter.instance_of("r.xtank.rfloat0") == "xtank.rfloat0"
    assert jitter.instance_of("r.xtank.xrblp.rrppd") == "xtank.xrblp"
