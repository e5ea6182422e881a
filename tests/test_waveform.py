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
