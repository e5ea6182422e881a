import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gate  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = gate.PERIOD


def output(name):
    vectors = waveform.read_raw(CASES / name)
    return vectors["time"], waveform.vector(vectors, "outp") - waveform.vector(vectors, "outn")


def trapezoids(levels, width=20e-12, start=0.0, stop=None):
    """A differential output of +-0.3 V that changes level at each given crossing time, by ramps of width."""
    points = [(start, -0.3)]
    level = -0.3
    for when in levels:
        points += [(when - width / 2, level), (when + width / 2, -level)]
        level = -level
    points.append((stop if stop else points[-1][0] + 1e-9, level))
    time, value = zip(*points)
    grid = np.arange(start, time[-1], 0.5e-12)
    return grid, np.interp(grid, time, value)


# pulses from the case files

def test_runt_of_known_width_is_found():
    edges = gate.transitions(*output("gate_runt_raw.txt"))
    found = gate.pulses(edges)
    assert [level for _, _, level in found][:3] == [1, -1, 1]
    assert found[0][1] == pytest.approx(40e-12, abs=0.05e-12)
    assert found[1][1] == pytest.approx(160e-12, abs=0.05e-12)
    assert gate.shortest(found) / PERIOD * 100 == pytest.approx(20.48, abs=0.03)
    assert all(width == pytest.approx(PERIOD / 2, abs=0.05e-12) for _, width, _ in found[2:])


def test_clean_clock_gives_half_periods():
    found = gate.pulses(gate.transitions(*output("gate_clock_raw.txt")))
    assert len(found) == 7
    assert found[0][2] == 1
    assert gate.shortest(found) / PERIOD * 100 == pytest.approx(50.0, abs=0.03)


def test_crossing_times_sit_at_the_zero_crossings():
    edges = gate.transitions(*output("gate_runt_raw.txt"))
    assert [when for when, _ in edges[:3]] == pytest.approx([1010e-12, 1050e-12, 1210e-12], abs=0.01e-12)


@pytest.mark.parametrize("name", ["garbled_raw.txt", "gate_truncated_raw.txt", "gate_absent_raw.txt"])
def test_bad_output_file_fails(name):
    with pytest.raises(waveform.WaveformError):
        output(name)


# hysteresis and ordering

def test_wiggle_inside_the_hysteresis_is_no_pulse():
    time = np.linspace(0, 2e-9, 4001)
    value = -0.3 + 0.295 * np.exp(-((time - 1e-9) / 50e-12) ** 2)
    assert gate.transitions(time, value) == []
    value = -0.3 + 0.32 * np.exp(-((time - 1e-9) / 50e-12) ** 2)
    edges = gate.transitions(time, value)
    assert [level for _, level in edges] == [1, -1]


@pytest.mark.parametrize("first, second", [(60e-12, 30e-12), (30e-12, 60e-12)])
def test_shortest_of_two_runts_in_either_order(first, second):
    crossings = [1e-9, 1e-9 + first, 1.5e-9, 1.5e-9 + second, 2e-9]
    found = gate.pulses(gate.transitions(*trapezoids(crossings, width=10e-12)))
    assert gate.shortest(found) == pytest.approx(30e-12, abs=0.05e-12)


@pytest.mark.parametrize("high, low", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_high_and_low_runts_count_alike(high, low):
    crossings = [1e-9, 1e-9 + high, 1e-9 + high + low, 1.5e-9]
    found = gate.pulses(gate.transitions(*trapezoids(crossings, width=10e-12)))
    assert [level for _, _, level in found] == [1, -1, 1]
    assert gate.shortest(found) == pytest.approx(40e-12, abs=0.05e-12)


def test_shortest_counts_a_pulse_by_its_start():
    found = [(1e-9, 90e-12, 1), (2e-9, 30e-12, -1), (3e-9, 60e-12, 1)]
    assert gate.shortest(found, 1.5e-9, 2.5e-9) == 30e-12
    assert gate.shortest(found, 2e-9, 3e-9) == 30e-12
    assert gate.shortest(found, 2.5e-9) == 60e-12
    assert gate.shortest(found, 1e-9, 2e-9) == 90e-12
    assert gate.shortest(found, 4e-9) is None


def test_transition_is_taken_at_its_last_zero_crossing():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 10e-12
    value = np.array([-0.3, -0.3, 0.005, -0.005, 0.005, 0.3, 0.3])
    edges = gate.transitions(time, value)
    assert len(edges) == 1
    assert edges[0][0] == pytest.approx(35e-12)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-12, 2e-12], [0.1, math.nan, -0.1]),
    ([0, 2e-12, 1e-12], [0.1, 0.0, -0.1]),
    ([0, 1e-12], [0.1, 0.0, -0.1]),
    ([0], [0.1]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(BenchError):
        gate.transitions(time, value)


# bisection and offsets

@pytest.mark.parametrize("instant", [13.7e-12, 171.2e-12])
def test_bisection_finds_the_decision_instant(instant):
    low, high = gate.bisect(lambda when: when < instant, 0.0, 2 * PERIOD, 14)
    assert low <= instant < high
    assert high - low == pytest.approx(2 * PERIOD / 2 ** 14)


@pytest.mark.parametrize("instant", [-5e-12, 2 * PERIOD + 1e-12])
def test_bisection_refuses_a_bracket_without_the_instant(instant):
    with pytest.raises(BenchError):
        gate.bisect(lambda when: when < instant, 0.0, 2 * PERIOD, 14)


def test_offsets_fill_every_slot_of_the_synchronisers_period():
    slow = gate.DIVIDE * PERIOD
    found = gate.offsets(7, count=8)
    slots = [math.floor((shift / slow + 0.5) * 8) for shift in found]
    assert slots == list(range(8))
    assert found == gate.offsets(7, count=8)
    assert found != gate.offsets(8, count=8)
    assert [math.floor((shift / PERIOD + 0.5) * 8) for shift in gate.offsets(7, count=8, period=PERIOD)] == \
        list(range(8))


# the tuning voltage of a target frequency

def test_tuning_point_between_two_runs():
    points = [(0.5, (5.20e9, 0.70, 0.48)), (0.7, (5.10e9, 0.80, 0.50))]
    vctrl, swing, common = gate.tuning_point(points, 5.12e9)
    assert vctrl == pytest.approx(0.66, abs=1e-9)
    assert swing == pytest.approx(0.78, abs=1e-9)
    assert common == pytest.approx(0.496, abs=1e-9)
    assert gate.tuning_point(points[::-1], 5.12e9) == pytest.approx((vctrl, swing, common))


def test_tuning_point_refuses_a_rising_gain_or_a_far_target():
    with pytest.raises(BenchError):
        gate.tuning_point([(0.5, (5.10e9, 0.7, 0.5)), (0.7, (5.20e9, 0.8, 0.5))], 5.12e9)
    with pytest.raises(BenchError):
        gate.tuning_point([(0.5, (5.20e9, 0.7, 0.5)), (0.7, (5.10e9, 0.8, 0.5))], 5.25e9)


# the synchroniser's clock

def test_rising_edges_of_a_clock():
    time = np.arange(0, 6e-9, 1e-12)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 1.28e9 * time - 1.0))
    found = gate.rising_edges(time, clock, 0.6, 1e-9)
    assert np.all(found > 1e-9)
    assert np.diff(found) == pytest.approx(1 / 1.28e9, abs=2e-12)


def test_a_clock_starting_up_is_passed_over():
    time = np.arange(0, 6e-9, 1e-12)
    clock = np.where((time % 0.78e-9) < 0.39e-9, 1.2, 0.0)
    clock[(time > 1.5e-9) & (time < 1.7e-9)] = 0.0
    found = gate.rising_edges(time, clock, 0.6, 0.5e-9)
    assert found[0] > 1.7e-9
    assert np.diff(found) == pytest.approx(0.78e-9, abs=2e-12)


def test_uneven_or_missing_clock_fails():
    time = np.arange(0, 6e-9, 1e-12)
    clock = np.where((time % 0.78e-9) < 0.39e-9, 1.2, 0.0)
    clock[(time > 4.5e-9) & (time < 4.8e-9)] = 0.0
    with pytest.raises(BenchError):
        gate.rising_edges(time, clock, 0.6, 1e-9)
    with pytest.raises(BenchError):
        gate.rising_edges(time, np.zeros_like(time), 0.6, 1e-9)


# the tank's clock

def test_tank_clock_of_a_known_sine():
    time = np.arange(0, 8e-9, 0.5e-12)
    swing, common, frequency = 0.74, 0.49, 5.0e9
    positive = common + swing / 2 * np.sin(2 * math.pi * frequency * time)
    negative = common - swing / 2 * np.sin(2 * math.pi * frequency * time)
    found = gate.tank_clock(time, positive, negative)
    assert found[0] == pytest.approx(frequency, rel=1e-4)
    assert found[1] == pytest.approx(swing, rel=2e-3)
    assert found[2] == pytest.approx(common, abs=1e-3)


def test_tank_still_growing_fails():
    time = np.arange(0, 8e-9, 0.5e-12)
    envelope = 0.1 + 0.05 * time * 1e9
    positive = 0.5 + envelope * np.sin(2 * math.pi * 5e9 * time)
    with pytest.raises(BenchError):
        gate.tank_clock(time, positive, 1.0 - positive)


def test_tank_at_rest_fails():
    time = np.arange(0, 8e-9, 0.5e-12)
    with pytest.raises(BenchError):
        gate.tank_clock(time, np.full_like(time, 0.5), np.full_like(time, 0.49))


# the cases' functional checks

def test_output_that_never_starts_fails():
    time, value = trapezoids([], stop=3e-9)
    with pytest.raises(BenchError):
        gate.cases(gate.transitions(time, value), [(0, 1e-9, False), (1e-9, 3e-9, True)])


def test_output_that_keeps_running_fails():
    crossings = [1e-9 + k * PERIOD / 2 for k in range(20)]
    edges = gate.transitions(*trapezoids(crossings))
    with pytest.raises(BenchError):
        gate.cases(edges, [(0, 1e-9, False), (1e-9, 1.5e-9, True), (1.5e-9, 3e-9, False)])


def test_output_that_runs_and_stops_passes():
    crossings = [1e-9 + k * PERIOD / 2 for k in range(10)]
    edges = gate.transitions(*trapezoids(crossings))
    gate.cases(edges, [(0, 1e-9, False), (1e-9, 1e-9 + 4.8 * PERIOD, True), (1e-9 + 4.8 * PERIOD, 4e-9, False)])


# mismatch and starting guesses

def test_a_sample_header_loads_mismatch_models():
    assert gate.mismatch_applied((CASES / "gate_header_sample.spice").read_text())
    assert not gate.mismatch_applied((CASES / "gate_header_corner.spice").read_text())


def test_nodesets_take_the_first_point_of_every_node():
    vectors = {"time": np.array([0.0, 1e-12]), "v(xgate.q0p)": np.array([0.95, 0.9]),
               "i(vddg)": np.array([-3e-3, -3e-3]), "v(vdd)": np.array([1.2, 1.2])}
    assert gate.nodesets(vectors) == [".nodeset v(xgate.q0p)=0.95", ".nodeset v(vdd)=1.2"]
    with pytest.raises(BenchError):
        gate.nodesets({"time": np.array([0.0])})
