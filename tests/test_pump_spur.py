"""Measurements of the spur bench (benches/spur.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spur  # noqa: E402

CASES = ROOT / "tests" / "cases"


def known():
    data = np.loadtxt(CASES / "pump_ripple_known.txt")
    return data[:, 0], data[:, 1]


# fundamental of the tuning-line ripple

def test_fundamental_of_the_known_ripple():
    time, value = known()
    assert spur.fundamental(time, value, 160e6, 1e-9, 2) == pytest.approx(300e-6, rel=0.01)


def test_fundamental_ignores_the_window_start_and_the_harmonics():
    time, value = known()
    for start in (0.0, 2.3e-9, 7.1e-9):
        assert spur.fundamental(time, value, 160e6, start, 1) == pytest.approx(300e-6, rel=0.01)
    assert spur.fundamental(time, value, 480e6, 1e-9, 6) == pytest.approx(150e-6, rel=0.01)


def test_fundamental_of_a_square_wave():
    time = np.linspace(0, 12.5e-9, 5001)
    value = np.where((time % 6.25e-9) < 3.125e-9, 1e-3, -1e-3)
    assert spur.fundamental(time, value, 160e6, 0.0, 2) == pytest.approx(4e-3 / math.pi, rel=0.01)


def test_fundamental_needs_whole_cycles_inside_the_waveform():
    time, value = known()
    with pytest.raises(spur.BenchError):
        spur.fundamental(time, value, 160e6, 15e-9, 2)
    with pytest.raises(spur.BenchError):
        spur.fundamental(time, value, 160e6, 1e-9, 1.5)


@pytest.mark.filterwarnings("ignore:Some errors were detected")
def test_fundamental_refuses_a_garbled_waveform():
    data = np.genfromtxt(CASES / "pump_ripple_garbled.txt", invalid_raise=False)
    with pytest.raises(spur.BenchError):
        spur.fundamental(data[:, 0], data[:, 1], 160e6, 0.0, 1)
    time, value = known()
    with pytest.raises(spur.BenchError):
        spur.fundamental(time[::-1], value[::-1], 160e6, 1e-9, 2)
    with pytest.raises(spur.BenchError):
        spur.fundamental(time[::100], value[::100], 160e6, 1e-9, 2)


def test_missing_ripple_case_fails():
    with pytest.raises(OSError):
        np.loadtxt(CASES / "pump_ripple_missing.txt")


# spur from ripple and gain

def test_spur_of_a_known_ripple():
    # 285 MHz/V and 1 mV at 160 MHz: beta = 1.78e-3 and a sideband of beta/2
    assert spur.spur_dbc(-285e6, 1e-3) == pytest.approx(20 * math.log10(285e6 * 1e-3 / 320e6), abs=1e-9)
    assert spur.spur_dbc(-285e6, 1e-3) == pytest.approx(-61.006, abs=0.001)
    assert spur.spur_dbc(285e6, 2e-3) - spur.spur_dbc(285e6, 1e-3) == pytest.approx(6.02, abs=0.01)


def test_spur_needs_a_ripple_and_a_gain():
    with pytest.raises(spur.BenchError):
        spur.spur_dbc(-285e6, 0.0)
    with pytest.raises(spur.BenchError):
        spur.spur_dbc(0.0, 1e-3)


# band code and tuning voltage

def test_band_code_is_the_largest_at_or_above_the_target():
    frequencies = [5.5474e9, 5.3071e9, 5.0793e9, 4.8917e9, 4.7518e9]
    assert spur.band_code(frequencies) == 14
    assert spur.band_code(frequencies, target=5.30e9) == 8
    assert spur.band_code(frequencies, target=5.5474e9) == 0


def test_band_code_refuses_rising_or_unreachable_frequencies():
    with pytest.raises(spur.BenchError):
        spur.band_code([4.7518e9, 4.8917e9, 5.0793e9, 5.3071e9, 5.5474e9])
    with pytest.raises(spur.BenchError):
        spur.band_code([5.0e9, 4.9e9, 4.8e9, 4.7e9, 4.6e9])
    with pytest.raises(spur.BenchError):
        spur.band_code([5.5e9, 5.3e9], codes=(0, 8, 16))


def test_crossing_in_either_order():
    low, high = (0.6842, 5.1276e9), (0.7442, 5.1114e9)
    for points in ([low, high], [high, low]):
        vctrl, gain = spur.crossing(points)
        assert gain == pytest.approx(-270e6, rel=1e-3)
        assert vctrl == pytest.approx(0.6842 + (5.12e9 - 5.1276e9) / -270e6, abs=1e-4)


def test_crossing_needs_a_gain():
    with pytest.raises(spur.BenchError):
        spur.crossing([(0.6, 5.12e9), (0.7, 5.12e9)])
    with pytest.raises(spur.BenchError):
        spur.crossing([(0.6, 5.11e9), (0.6, 5.13e9)])
