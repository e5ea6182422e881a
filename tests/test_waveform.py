import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"


def binary_raw(path, names, table):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def sine(frequency, phase=0.0, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * math.pi * frequency * time + phase)


# raw files

def test_ascii_raw_reads_both_vectors():
    vectors = waveform.read_raw(CASES / "ramp_raw.txt")
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["v(a)"].tolist() == [0.0, 1.2, 0.0, 1.2]
    assert vectors["v(b)"].tolist() == [1.2, 0.0, 1.2, 0.0]


def test_binary_raw_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0], [2e-9, 5.0, 6.5]])
    binary_raw(tmp_path / "x.raw", ["time", "v(ref)", "v(fb)"], table)
    vectors = waveform.read_raw(tmp_path / "x.raw")
    assert vectors["v(fb)"].tolist() == [2.0, 4.0, 6.5]
    assert waveform.vector(vectors, "ref").tolist() == [1.0, 3.0, 5.0]


@pytest.mark.parametrize("name", ["garbled_raw.txt", "truncated_raw.txt", "absent_raw.txt"])
def test_bad_raw_fails(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_raw(CASES / name)


def test_short_binary_fails(tmp_path):
    table = np.zeros((4, 2))
    binary_raw(tmp_path / "x.raw", ["time", "v(a)"], table)
    data = (tmp_path / "x.raw").read_bytes()
    (tmp_path / "x.raw").write_bytes(data[:-8])
    with pytest.raises(waveform.WaveformError):
        waveform.read_raw(tmp_path / "x.raw")


def test_missing_vector_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.vector(waveform.read_raw(CASES / "ramp_raw.txt"), "fb")


# edges and frequency

def test_rising_and_falling_edges_of_a_ramp():
    vectors = waveform.read_raw(CASES / "ramp_raw.txt")
    rising = waveform.crossings(vectors["time"], vectors["v(a)"], 0.6, rising=True)
    falling = waveform.crossings(vectors["time"], vectors["v(a)"], 0.6, rising=False)
    assert rising == pytest.approx([0.5e-9, 2.5e-9])
    assert falling == pytest.approx([1.5e-9])


def test_sine_frequency_and_edge_times():
    time, value = sine(1.0e9, phase=-math.pi / 2)
    edges = waveform.crossings(time, value, 0.0, rising=True)
    assert edges[0] == pytest.approx(0.25e-9, abs=1e-15)
    assert waveform.crossings(time, value, 0.0, rising=False)[0] == pytest.approx(0.75e-9, abs=1e-15)
    assert waveform.frequency(edges) == pytest.approx(1.0e9, rel=1e-6)
    time, value = sine(2.0e9)
    assert waveform.frequency(waveform.crossings(time, value, 0.0)) == pytest.approx(2.0e9, rel=1e-6)


def test_frequency_needs_two_edges():
    with pytest.raises(waveform.WaveformError):
        waveform.frequency([1e-9])


def test_crossings_reject_unequal_vectors():
    with pytest.raises(waveform.WaveformError):
        waveform.crossings([0, 1, 2], [0, 1], 0.5)


# phase error

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 6.25e-9
    late = waveform.phase_errors(reference, reference + 200e-12, 6.25e-9)[1]
    early = waveform.phase_errors(reference, reference - 150e-12, 6.25e-9)[1]
    assert late == pytest.approx(np.full(10, 200e-12))
    assert early == pytest.approx(np.full(10, -150e-12))


def test_phase_error_pairs_the_nearest_edge_in_both_orders():
    reference = np.array([0.0, 6.25e-9, 12.5e-9])
    feedback = np.array([1e-9, 6.0e-9, 13.0e-9])
    times, errors = waveform.phase_errors(reference, feedback, 6.25e-9)
    assert errors == pytest.approx([1e-9, -0.25e-9, 0.5e-9])
    times, errors = waveform.phase_errors(feedback, reference, 6.25e-9)
    assert errors == pytest.approx([-1e-9, 0.25e-9, -0.5e-9])


def test_phase_error_drops_unpaired_edges():
    times, errors = waveform.phase_errors(np.array([0.0, 10e-9]), np.array([0.1e-9]), 6.25e-9)
    assert times.tolist() == [0.0]


def test_phase_error_without_edges_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.phase_errors(np.array([0.0]), np.array([]), 6.25e-9)


# lock decision

def lock_case(errors, output_frequency=5.12e9):
    period = 6.25e-9
    times = np.arange(len(errors)) * period
    output = np.arange(0.0, times[-1] + period, 1 / output_frequency)
    return waveform.judge_lock(times, errors, output, 5.12e9)


def test_settled_loop_is_locked():
    errors = np.concatenate([np.linspace(200e-12, 0, 40), np.full(30, 5e-12)])
    result = lock_case(errors)
    assert result.locked
    assert result.mean_error == pytest.approx(5e-12)
    first_inside = np.nonzero(np.abs(errors - 5e-12) <= 20e-12)[0][0]
    assert first_inside == 35
    assert result.lock_time == pytest.approx(first_inside * 6.25e-9)


def test_wandering_phase_is_not_locked_in_either_order():
    last = np.concatenate([np.full(18, 0.0), [45e-12, -30e-12]])
    for order in (last, last[::-1]):
        result = lock_case(np.concatenate([np.zeros(20), order]))
        assert not result.locked
        assert result.spread == pytest.approx(45e-12 - result.mean_error)


def test_frequency_error_is_caught():
    errors = np.full(40, 1e-12)
    assert lock_case(errors, 5.12e9 * (1 + 50e-6)).locked
    assert not lock_case(errors, 5.12e9 * (1 + 300e-6)).locked
    assert lock_case(errors, 5.12e9 * (1 + 300e-6)).frequency_ppm == pytest.approx(300, abs=5)


def test_too_few_cycles_fail():
    with pytest.raises(waveform.WaveformError):
        lock_case(np.zeros(10))


def test_lock_reports_the_drift_of_the_judged_cycles():
    errors = np.concatenate([np.zeros(20), np.linspace(0, 3.8e-12, 20)])
    assert lock_case(errors).drift == pytest.approx(3.8e-12)
    assert lock_case(errors[::-1] * 0 + np.linspace(3.8e-12, 0, 40)).drift == pytest.approx(-3.8e-12 * 19 / 39)


# drift and settling

def test_drift_of_a_ramp_in_both_directions():
    ramp = np.arange(20) * 1e-12
    assert waveform.drift(ramp) == pytest.approx(19e-12)
    assert waveform.drift(ramp[::-1]) == pytest.approx(-19e-12)
    assert waveform.drift(np.full(20, 7e-12)) == pytest.approx(0.0, abs=1e-24)


def test_drift_needs_two_cycles():
    with pytest.raises(waveform.WaveformError):
        waveform.drift([1e-12])


def test_settling_by_default_takes_six_cycles_within_8_ps():
    errors = np.array([60, 40, 25, 15, 10, 7, 5, 4, 3.5, 3]) * -1e-12
    assert waveform.settled(errors) == 4
    assert waveform.settled(errors * 2) is None


def test_the_slow_start_of_a_step_is_not_settled():
    # a small step starts by moving a little faster each cycle, then slows down
    errors = np.array([51.0, 50.4, 49.3, 48.0, 46.3, 44.6, 42.0, 38.8, 35.0, 31.0, 27.2, 23.6, 20.4, 17.8, 15.6,
                       14.0, 12.8, 12.0, 11.5, 11.2, 11.0, 10.9, 10.8, 10.8]) * 1e-12
    assert waveform.settled(errors[:6]) is None
    assert waveform.settled(errors) == 13


def test_settling_finds_the_first_quiet_run_of_cycles():
    errors = np.array([200, 120, 60, 25, 9, 3, 1, 0, 0, 0, 0, 0]) * 1e-12
    assert waveform.settled(errors, cycles=4, span=4e-12) == 5
    assert waveform.settled(errors, cycles=4, span=10e-12) == 4
    assert waveform.settled(-errors, cycles=4, span=10e-12) == 4
    assert waveform.settled(errors[::-1], cycles=4, span=4e-12) is None


def test_a_creeping_error_never_settles():
    creep = -np.arange(40) * 0.5e-12
    assert waveform.settled(creep, cycles=10, span=4e-12) is None
    assert waveform.settled(creep, cycles=10, span=5e-12) is None
    assert waveform.settled(creep[:5], cycles=10) is None


def test_settling_of_garbled_errors_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.settled([1e-12, float("nan"), 1e-12], cycles=2)
    with pytest.raises(waveform.WaveformError):
        waveform.settled(np.zeros(5), cycles=1)


# start-up offsets and divider measurements

def ripple(stop=30e-9, step=1e-12, frequency=5e9):
    time = np.arange(0.0, stop, step)
    return time, 0.3 * np.sin(2 * math.pi * frequency * time), np.arange(1, int(stop * frequency)) / frequency


def test_mean_between_of_a_ramp_and_a_sine():
    time = np.linspace(0, 10e-9, 1001)
    assert waveform.mean_between(time, time * 1e8, 2e-9, 6e-9) == pytest.approx(0.4)
    time, wave, _ = ripple()
    assert waveform.mean_between(time, wave, 2e-9, 4e-9) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.mean_between(time, wave, 2e-9, 40e-9)


def test_integral_over_periods_ignores_the_ripple():
    time, wave, edges = ripple()
    value = 0.5 + wave
    assert waveform.integral_over_periods(time, value, 0.6, edges, 0.0, 10.05e-9) == pytest.approx(0.1 * 10e-9, rel=1e-3)


def relaxing_node(time, tau, dip, first, second, step_at):
    """A node pulled dip below its bias first at time 0, relaxing with tau, and biased at second from step_at."""
    before = first - dip * np.exp(-time / tau)
    at_step = first - dip * np.exp(-step_at / tau)
    return np.where(time < step_at, before, second - (second - at_step) * np.exp(-(time - step_at) / tau))


def test_charge_offset_of_a_known_node():
    # a node pulled 70 mV down at the start, relaxing with 2 ns, then stepped 60 mV up at 12 ns
    time, wave, edges = ripple()
    node = relaxing_node(time, 2e-9, 0.07, 0.6, 0.66, 12e-9) + wave
    assert waveform.charge_offset(time, node, edges, 0.6, 0.66, 12e-9, 24e-9) == pytest.approx(0.07, rel=0.01)
    pushed = relaxing_node(time, 2e-9, -0.07, 0.6, 0.66, 12e-9) + wave
    assert waveform.charge_offset(time, pushed, edges, 0.6, 0.66, 12e-9, 24e-9) == pytest.approx(-0.07, rel=0.01)


def test_charge_offset_fails_when_the_node_ignores_its_bias():
    time, wave, edges = ripple()
    with pytest.raises(waveform.WaveformError):
        waveform.charge_offset(time, 0.6 + wave, edges, 0.6, 0.66, 12e-9, 24e-9)


def test_edge_time_of_a_ramp():
    time = np.linspace(0, 1e-9, 10001)
    value = np.clip((time - 0.3e-9) / 100e-12, 0, 1) * 1.2
    assert waveform.edge_time(time, value, 0.0, 1.2, 0.35e-9) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(waveform.WaveformError):
        waveform.edge_time(time, np.zeros_like(time), 0.0, 1.2, 0.35e-9)


def test_stage_delay_takes_the_last_input_edge():
    inputs = np.arange(5) * 1e-9
    assert waveform.stage_delay(inputs, inputs[1:] + 0.3e-9) == pytest.approx(0.3e-9)
    assert waveform.stage_delay(inputs, np.array([-0.5e-9, 2.7e-9])) == pytest.approx(0.7e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.stage_delay(inputs, np.array([-1e-9]))


def test_cycle_counts_catch_a_missing_edge():
    edges = np.arange(200) * 1.0
    feedback = np.array([0.5, 32.5, 64.5, 96.5])
    assert waveform.cycle_counts(edges, feedback).tolist() == [32, 32, 32]
    assert waveform.cycle_counts(np.delete(edges, 40), feedback).tolist() == [32, 31, 32]
    with pytest.raises(waveform.WaveformError):
        waveform.cycle_counts(edges, feedback[:1])


def test_correction_sign_in_both_directions():
    # a later feedback edge must pull the filter voltage down, since the oscillator's gain is negative
    late, early = 50e-12 - np.arange(10) * 2e-12, 10e-12 + np.zeros(10)
    steeper, flatter = 0.70 - np.arange(10) * 150e-6, 0.70 - np.arange(10) * 20e-6
    assert waveform.corrects(late, steeper, early, flatter, -285e6)
    assert waveform.corrects(early, flatter, late, steeper, -285e6)
    assert not waveform.corrects(late, flatter, early, steeper, -285e6)
    assert not waveform.corrects(late, steeper, early, flatter, 285e6)


def test_correction_with_too_few_cycles_or_one_start_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.corrects(np.zeros(4), np.zeros(4), np.ones(10), np.zeros(10), -285e6)
    with pytest.raises(waveform.WaveformError):
        waveform.corrects(np.zeros(10), np.zeros(10), np.zeros(10), np.ones(10), -285e6)


def test_charge_offset_corrects_a_short_segment():
    # 4 ns against 10 ns segments leaves 8% of each relaxation unfinished
    time, wave, edges = ripple()
    node = relaxing_node(time, 4e-9, 0.07, 0.6, 0.66, 10e-9) + wave
    assert waveform.charge_offset(time, node, edges, 0.6, 0.66, 10e-9, 20e-9) == pytest.approx(0.07, rel=0.01)



def test_next_start_of_a_linear_node():
    # the window sees 60% of a start error, and the node settles where it started 5 mV higher
    error = lambda start: 0.6 * (0.605 - start)
    assert waveform.next_start([0.6], [error(0.6)], 0.6) == pytest.approx(0.605)
    # a guess of 1 undershoots; the secant of two runs then lands
    second = waveform.next_start([0.6], [error(0.6)], 1.0)
    assert second == pytest.approx(0.603)
    assert waveform.next_start([0.6, second], [error(0.6), error(second)], 1.0) == pytest.approx(0.605)
    assert waveform.next_start([second, 0.6], [error(second), error(0.6)], 1.0) == pytest.approx(0.605)


def test_next_start_keeps_the_guess_for_close_or_odd_runs():
    # starts 0.1 mV apart, or a secant of the wrong sign, give no share to trust
    assert waveform.next_start([0.6, 0.6001], [0.003, 0.0029], 0.5) == pytest.approx(0.6001 + 0.0029 / 0.5)
    assert waveform.next_start([0.6, 0.61], [0.003, 0.004], 0.5) == pytest.approx(0.61 + 0.004 / 0.5)


@pytest.mark.parametrize("starts, errors, guess", [([], [], 0.5), ([0.6, 0.61], [0.003], 0.5),
                                                   ([0.6], [float("nan")], 0.5), ([0.6], [0.003], 0.0)])
def test_next_start_of_garbled_runs_fails(starts, errors, guess):
    with pytest.raises(waveform.WaveformError):
        waveform.next_start(starts, errors, guess)
