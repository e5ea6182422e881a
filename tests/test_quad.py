import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import quad  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 2.56e9
ENABLE = 2.0e-9
DISABLE = 2.2e-9 + 24.75 * PERIOD
SECOND = (DISABLE + (4 + 2 / 3) * PERIOD, DISABLE + (9 + 1 / 6) * PERIOD)


def load(name):
    data = np.loadtxt(CASES / f"quad_{name}.txt")
    return data[:, 0], data[:, 1], data[:, 2]


def figures(name):
    time, i_value, q_value = load(name)
    return quad.output_figures(time, i_value, q_value, [(ENABLE, DISABLE)])


# known answers, with the worst on I in one case and on Q in the other

def test_rising_edges_carry_the_worst_phase_error():
    found = figures("rising")
    assert found["iq_error_signed_deg"] == pytest.approx(-2.0, abs=0.01)
    assert found["iq_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert found["iq_error_ps"] == pytest.approx(2.0 / 360 * PERIOD, abs=0.01e-12)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_falling_edges_carry_the_worst_phase_error():
    found = figures("falling")
    assert found["iq_error_signed_deg"] == pytest.approx(-3.1, abs=0.01)
    assert found["iq_error_ps"] == pytest.approx(3.1 / 360 * PERIOD, abs=0.01e-12)


def test_duty_cycle_extremes_from_either_output():
    for name in ("rising", "falling"):
        found = figures(name)
        assert found["duty_min_pct"] == pytest.approx(48.0, abs=0.01)
        assert found["duty_max_pct"] == pytest.approx(49.0, abs=0.01)


def test_shortest_pulse_after_the_enable_on_either_output():
    assert figures("rising")["first_pulse_pct"] == pytest.approx(30.0, abs=0.01)
    assert figures("falling")["first_pulse_pct"] == pytest.approx(35.0, abs=0.01)


def test_shortest_pulse_at_the_enable_fall_on_either_output():
    assert figures("rising")["last_pulse_pct"] == pytest.approx(42.0, abs=0.01)
    assert figures("falling")["last_pulse_pct"] == pytest.approx(44.0, abs=0.01)


def test_later_windows_give_their_own_first_and_last_pulses():
    time, i_value, q_value = load("windows")
    found = quad.output_figures(time, i_value, q_value, [(ENABLE, DISABLE), SECOND], rest=4)
    assert found["first_pulse_pct"] == pytest.approx(28.0, abs=0.01)
    assert found["last_pulse_pct"] == pytest.approx(41.0, abs=0.01)
    assert found["misaligned_starts"] == 1
    assert found["iq_error_signed_deg"] == pytest.approx(-2.0, abs=0.01)


def test_output_moving_between_windows_fails():
    time, i_value, q_value = load("windows")
    with pytest.raises(BenchError):
        quad.output_figures(time, i_value, q_value, [(ENABLE, DISABLE - 5 * PERIOD), SECOND], rest=4)


def test_schedule_steps_its_edges_across_the_period():
    windows = quad.schedule(0.0, PERIOD, 5)
    rising = np.array([on for on, _ in windows]) / PERIOD % 1
    falling = np.array([off for _, off in windows]) / PERIOD % 1
    assert np.allclose(np.sort(rising), np.arange(6) / 6)
    assert np.allclose(np.sort(falling), np.arange(6) / 6)
    assert all(following - off >= 4 * PERIOD for (_, off), (following, _) in zip(windows, windows[1:]))


def test_smaller_swing_of_either_output():
    for name in ("rising", "falling"):
        assert figures(name)["swing_v"] == pytest.approx(0.80, abs=1e-6)


def test_an_inverted_q_is_half_a_period_off():
    # Q's edges swap: its rising crossings come 84.4 degrees after I's, its falling ones 95.2 degrees after
    assert figures("inverted")["iq_error_deg"] == pytest.approx(360 - (95.2 + 90), abs=0.01)


def test_q_lagging_by_a_quarter_period_is_half_a_period_off():
    rising = np.arange(10) * PERIOD
    errors = quad.phase_errors(rising, rising + PERIOD / 4, PERIOD)
    assert np.allclose(np.abs(errors), 180.0)
    assert np.allclose(quad.phase_errors(rising, rising - PERIOD / 4 + 1e-12, PERIOD), 1e-12 / PERIOD * 360)


def test_duty_cycle_of_a_known_square_wave():
    rising = np.arange(6) * PERIOD
    assert np.allclose(quad.duty_cycles(rising, rising + 0.3 * PERIOD, 0, 6 * PERIOD), 30.0)
    assert np.allclose(quad.duty_cycles(rising, rising + 0.7 * PERIOD, 0, 6 * PERIOD), 70.0)


def test_pulses_between_start_and_stop():
    time, i_value, _ = load("rising")
    widths = quad.pulse_widths(time, i_value, ENABLE)
    assert widths[0] == pytest.approx(0.30 * PERIOD, abs=1e-15)
    assert widths[1] == pytest.approx(0.70 * PERIOD, abs=1e-15)
    between = quad.pulse_widths(time, i_value, 2.2e-9 + 3 * PERIOD, DISABLE - PERIOD)
    assert between.min() == pytest.approx(0.48 * PERIOD, abs=1e-14)
    assert between.max() == pytest.approx(0.52 * PERIOD, abs=1e-14)


# wake of the quadrature path

def test_start_time_of_an_exponential_rise():
    data = np.loadtxt(CASES / "quad_wake.txt")
    assert quad.start_time(data[:, 0], data[:, 1], 20e-9) == pytest.approx(20e-9 * np.log(50), abs=0.5e-9)


def test_a_current_still_rising_or_never_started_has_no_start_time():
    data = np.loadtxt(CASES / "quad_wake.txt")
    with pytest.raises(BenchError):
        quad.start_time(data[:, 0], data[:, 1] * data[:, 0] / data[-1, 0], 20e-9)
    with pytest.raises(BenchError):
        quad.start_time(data[:, 0], np.zeros_like(data[:, 1]), 20e-9)
    late = np.where(data[:, 0] < 500e-9, 0.0, data[:, 1])
    with pytest.raises(BenchError):
        quad.start_time(data[:, 0], late, 20e-9)


# missing and garbled input

def test_garbled_waveform_fails():
    time, i_value, q_value = load("garbled")
    with pytest.raises(BenchError):
        quad.output_figures(time, i_value, q_value, [(ENABLE, DISABLE)])


def test_stopped_output_fails():
    time, i_value, q_value = load("rising")
    with pytest.raises(BenchError):
        quad.output_figures(time, i_value, np.full_like(q_value, -0.45), [(ENABLE, DISABLE)])
    with pytest.raises(BenchError):
        quad.output_figures(time, np.full_like(i_value, -0.4), q_value, [(ENABLE, DISABLE)])


def test_output_that_stops_inside_the_window_fails():
    time, i_value, q_value = load("rising")
    q_value = np.where(time > DISABLE - 12 * PERIOD, -0.45, q_value)
    with pytest.raises(BenchError):
        quad.output_figures(time, i_value, q_value, [(ENABLE, DISABLE)])


def test_output_still_running_after_the_enable_falls_fails():
    time, i_value, q_value = load("rising")
    with pytest.raises(BenchError):
        quad.output_figures(time, i_value, q_value, [(ENABLE, DISABLE - 6 * PERIOD)], rest=4)


def test_missing_vector_fails():
    time, i_value, _ = load("rising")
    vectors = {"time": time, "v(clk_ip)": i_value / 2, "v(clk_in)": -i_value / 2}
    with pytest.raises((BenchError, waveform.WaveformError)):
        quad.measure(vectors, [(ENABLE, DISABLE)], DISABLE + 4 * PERIOD, 1.2)


def test_run_that_stopped_early_fails():
    time, _, _ = load("rising")
    vectors = {"time": time[time < DISABLE / 2]}
    with pytest.raises(BenchError):
        quad.measure(vectors, [(ENABLE, DISABLE)], DISABLE + 4 * PERIOD, 1.2)
