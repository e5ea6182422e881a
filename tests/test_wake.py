import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import runs  # noqa: E402
import wake  # noqa: E402
from spice_run import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 6.25e-9


# the logic's counts and the control timing

def test_logic_parameter_read_and_missing():
    assert wake.logic_parameter("STARTUP_CYCLES", CASES / "wake_logic.sv") == 6
    assert wake.logic_parameter("BIAS_CYCLES", CASES / "wake_logic.sv") == 82
    with pytest.raises(BenchError):
        wake.logic_parameter("STARTUP_CYCLES", CASES / "wake_logic_missing.sv")


def test_timing_follows_the_startup_count():
    four, eight = wake.timing(4), wake.timing(8)
    assert four["release"] - four["wake"] == pytest.approx(8 * PERIOD)
    assert eight["release"] - eight["wake"] == pytest.approx(16 * PERIOD)
    assert four["enable"] - four["release"] == pytest.approx(2 * wake.CLK80 * PERIOD)
    assert four["standby"][1] - four["standby"][0] == pytest.approx(PERIOD)
    assert four["standby"][1] < four["wake"]


def test_instrumented_top_meters_every_block(tmp_path):
    text = wake.instrumented_top(tmp_path).read_text()
    for block in wake.BLOCKS:
        assert f"\n{block} vdd_{block} " in text
        assert f"vsupply_{block} vdd vdd_{block} 0" in text
    assert "pump_out naplo_cp" in text and "vpump_out pump_out vctrl 0" in text


# measurements

def test_tail_file_known_garbled_and_missing(tmp_path):
    voltage, current = wake.read_tail(CASES / "wake_tail.txt")
    assert voltage[0] == pytest.approx(0.30) and current[0] == pytest.approx(6.05e-3)
    with pytest.raises(BenchError):
        wake.read_tail(CASES / "wake_tail_garbled.txt")
    with pytest.raises(BenchError):
        wake.read_tail(tmp_path / "tail_dc.txt")


def test_tail_deficit_of_a_square_law_tail():
    voltage, current = wake.read_tail(CASES / "wake_tail.txt")
    # 10 mV above the diode on a 0.32 V overdrive: 1 - (0.31 / 0.32)^2
    deficit = wake.tail_deficit(np.array([0.54]), np.array([0.53]), voltage, current)
    assert deficit[0] == pytest.approx(1 - (0.31 / 0.32) ** 2, rel=2e-3)
    assert wake.tail_deficit(np.array([0.52]), np.array([0.53]), voltage, current)[0] < 0


def test_standby_currents_by_block():
    time = np.linspace(0, 10e-9, 101)
    vectors = {"time": time, "i(vdd)": np.full(101, -1.5e-3)}
    for index, block in enumerate(wake.BLOCKS):
        vectors[f"i(v.xpll.vsupply_{block})"] = np.where(time < 5e-9, (index + 1) * 1e-6, 1e-3)
    found = wake.standby_currents(vectors, 1e-9, 4e-9)
    assert found["xbias"] == pytest.approx(1e-6) and found["xobuf"] == pytest.approx(10e-6)
    assert found["xsync"] == pytest.approx(8e-6)
    assert found["total"] == pytest.approx(1.5e-3)
    assert wake.standby_currents(vectors, 6e-9, 9e-9)["xcore"] == pytest.approx(1e-3)


def test_envelope_start_of_a_growing_sine():
    time = np.linspace(0, 40e-9, 40001)
    envelope = 0.7 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 3e-9))
    difference = envelope * np.sin(2 * math.pi * 5e9 * time)
    start, final = wake.envelope_start(time, difference, 2e-9)
    assert final == pytest.approx(0.7, rel=1e-3)
    assert start == pytest.approx(3e-9 * math.log(10), abs=0.1e-9)


def test_envelope_that_never_grows_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError):
        wake.envelope_start(time, np.zeros_like(time), 1e-9)


def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 30e-9, 30001)
    current = np.zeros_like(time)
    current[(time > 6e-9) & (time < 6.2e-9)] = -500e-6
    current[(time > 12.5e-9) & (time < 12.6e-9)] = 300e-6
    charges = dict(wake.cycle_charges(time, current, [6.1e-9, 12.35e-9, 18.6e-9, 29e-9]))
    assert charges[6.1e-9] == pytest.approx(-100e-15, rel=2e-2)
    assert charges[12.35e-9] == pytest.approx(30e-15, rel=5e-2)
    assert charges[18.6e-9] == pytest.approx(0.0)
    # a cycle that runs past the end of the run is left out
    assert 29e-9 not in charges


def test_first_correction_sign_both_ways():
    gain = -290e6
    # feedback late: the pump must lower the tuning line, so the charge into it is negative
    assert wake.first_correction([60e-12, 40e-12, 20e-12], [-80e-15, -50e-15, -20e-15], gain)
    assert not wake.first_correction([60e-12, 40e-12, 20e-12], [80e-15, -50e-15, -20e-15], gain)
    # feedback early
    assert wake.first_correction([-60e-12, -30e-12, -5e-12], [80e-15, 40e-15, -3e-15], gain)
    assert not wake.first_correction([-60e-12, -30e-12, -5e-12], [-80e-15, -40e-15, -3e-15], gain)
    # an error below the judged size does not count either way
    assert wake.first_correction([-5e-12, 30e-12, 25e-12], [20e-15, -40e-15, -30e-15], gain)


def test_first_correction_needs_its_cycles():
    with pytest.raises(BenchError):
        wake.first_correction([60e-12, 40e-12], [-80e-15, -50e-15], -290e6)
    with pytest.raises(BenchError):
        wake.first_correction([5e-12, 4e-12, 3e-12], [-8e-15, -5e-15, -2e-15], -290e6)


def output_wave(runt=None):
    time = np.linspace(0, 20e-9, 200001)
    period = 1 / 5.12e9
    difference = np.where(time < 5e-9, -0.3, 0.3 * np.sign(np.sin(2 * math.pi * (time - 5.05e-9) / period)))
    if runt is not None:
        difference[(time > 5.05e-9 + period / 2) & (time < 5.05e-9 + period / 2 + runt)] = 0.3
    return time, difference, period


def test_output_pulses_whole_and_a_runt():
    time, difference, period = output_wave()
    widths, measured = wake.output_pulses(time, difference, 4.9e-9)
    assert measured == pytest.approx(period, rel=1e-3)
    assert widths.min() / measured == pytest.approx(0.5, abs=0.01)
    time, difference, period = output_wave(runt=0.35 * period)
    widths, measured = wake.output_pulses(time, difference, 4.9e-9)
    assert widths.min() / period == pytest.approx(0.15, abs=0.01)


def test_disabled_output_from_power_up_to_enable():
    time, difference, period = output_wave()
    # both sides at vdd in standby, then the gate settles low through a small overshoot
    rise = np.clip((time - 0.5e-9) / 1e-9, 0, 1)
    difference = np.where(time < 5e-9, -0.3 * rise + 0.02 * np.sin(math.pi * rise), difference)
    level, settled, stray = wake.disabled_output(time, difference, 0.2e-9, 4.9e-9)
    assert level == pytest.approx(-0.3) and len(stray) == 0
    assert 0.5e-9 < settled < 1.5e-9
    # a pulse after the output has settled is a stray edge pair
    difference[(time > 3e-9) & (time < 3.1e-9)] = 0.3
    level, settled, stray = wake.disabled_output(time, difference, 0.2e-9, 4.9e-9)
    assert len(stray) == 2 and stray[0] == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(BenchError):
        wake.disabled_output(time, np.zeros_like(time), 0.2e-9, 4.9e-9)


def test_output_pulses_need_their_edges():
    time, difference, period = output_wave()
    with pytest.raises(BenchError):
        wake.output_pulses(time, difference, 19.5e-9)


# the oscillator's wake run and the model's comparison

def test_exponential_fit_of_a_known_decay_either_sign():
    times = np.linspace(15e-9, 100e-9, 43)
    amplitude, tau = blocks.exponential_fit(times, 6e-3 * np.exp(-times / 250e-9))
    assert amplitude == pytest.approx(6e-3, rel=1e-3) and tau == pytest.approx(250e-9, rel=1e-3)
    amplitude, tau = blocks.exponential_fit(times, -2e-3 * np.exp(-times / 30e-9))
    assert amplitude == pytest.approx(-2e-3, rel=1e-3) and tau == pytest.approx(30e-9, rel=1e-3)


def test_recovery_fit_of_a_fast_and_a_slow_term():
    times = np.linspace(15e-9, 100e-9, 43)
    offset = -3e-4 * np.exp(-times / 20e-9) + 1e-4 * np.exp(-times / 250e-9)
    share, tau, slow_share = blocks.recovery_fit(times, 5.1e9 * (1 + offset), 5.1e9, 250e-9)
    assert share == pytest.approx(-3e-4, rel=1e-2) and tau == pytest.approx(20e-9, rel=1e-2)
    assert slow_share == pytest.approx(1e-4, rel=1e-2)
    share, tau, slow_share = blocks.recovery_fit(times, 5.1e9 * (1 - offset), 5.1e9, 250e-9)
    assert share == pytest.approx(3e-4, rel=1e-2) and slow_share == pytest.approx(-1e-4, rel=1e-2)


def test_fits_need_points_a_final_frequency_and_room():
    with pytest.raises(BenchError):
        blocks.exponential_fit([1e-9, 2e-9], [1e-3, 1e-3])
    with pytest.raises(BenchError):
        blocks.recovery_fit(np.linspace(0, 1e-8, 6), [5e9, 5e9, np.nan, 5e9, 5e9, 5e9], 5e9, 250e-9)
    with pytest.raises(BenchError):
        blocks.recovery_fit(np.linspace(0, 1e-8, 6), np.full(6, 5e9), 0.0, 250e-9)
    with pytest.raises(BenchError):
        blocks.recovery_fit(np.linspace(0, 1e-8, 6), np.full(6, 5e9), 5e9, 3e-9)


def oscillator_wake(charge=2e-12, share=-3e-4, tau=20e-9, tail_share=1e-4, tail_tau=250e-9):
    time = np.arange(0, 101e-9, 2e-12)
    wake_at = 1.0e-9
    after = np.clip(time - wake_at, 0, None)
    frequency = 5.1e9 * (1 + share * np.exp(-after / tau) + tail_share * np.exp(-after / tail_tau))
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) * frequency[1:])])
    amplitude = np.where(time > wake_at, 0.7 * (1 - np.exp(-after / 2e-9)), 0.0)
    current = 1e-12 + np.where(time > wake_at, charge / 3e-9 * np.exp(-after / 3e-9), 0.0)
    pd = np.where(time < wake_at, 1.2, 0.0)
    diode = np.full_like(time, 0.527)
    return {"time": time, "tankp": 0.5 + 0.5 * amplitude * np.sin(2 * math.pi * phase),
            "tankn": 0.5 - 0.5 * amplitude * np.sin(2 * math.pi * phase), "i(vctrl)": current, "pd": pd,
            "ib_tail": diode, "xcore.ibf": diode + np.where(time > wake_at, 6e-3 * np.exp(-after / tail_tau), 0.0)}


def test_wake_figures_of_a_known_oscillator():
    found = blocks.wake_figures(oscillator_wake(), 1.2, 5.1e9)
    assert found["charge"] == pytest.approx(2e-12, rel=1e-3)
    assert found["tail_tau"] == pytest.approx(250e-9, rel=1e-2)
    assert found["share"] == pytest.approx(-3e-4, rel=0.05) and found["tau"] == pytest.approx(20e-9, rel=0.05)
    assert found["tail_share"] == pytest.approx(1e-4, rel=0.05)
    assert found["osc_start"] == pytest.approx(2e-9 * math.log(10), abs=0.1e-9)
    other = blocks.wake_figures(oscillator_wake(charge=-1e-12, share=2e-4, tail_share=-5e-4), 1.2, 5.1e9)
    assert other["charge"] == pytest.approx(-1e-12, rel=2e-3) and other["share"] == pytest.approx(2e-4, rel=0.05)
    assert other["tail_share"] == pytest.approx(-5e-4, rel=0.05)


def test_wake_figures_refuse_an_unsettled_tuning_line():
    vectors = oscillator_wake()
    vectors["i(vctrl)"] = vectors["i(vctrl)"] + 1e-4 * (vectors["time"] > 90e-9)
    with pytest.raises(BenchError):
        blocks.wake_figures(vectors, 1.2, 5.1e9)


def test_paired_difference_both_orders_and_no_pairs():
    times = np.arange(10) * PERIOD
    errors = np.linspace(-60e-12, 20e-12, 10)
    other = errors.copy()
    other[4] += 7e-12
    other[7] -= 3e-12
    largest, pairs = runs.paired_difference(times, errors, times + 1e-12, other)
    assert largest == pytest.approx(7e-12) and pairs == 10
    assert runs.paired_difference(times + 1e-12, other, times, errors)[0] == pytest.approx(7e-12)
    # only the common edges count
    assert runs.paired_difference(times, errors, times[5:], other[5:]) == (pytest.approx(3e-12), 5)
    with pytest.raises(runs.RunError):
        runs.paired_difference(times, errors, times + 3 * PERIOD / 7, other)


# the model's wake charge and frequency offset, in Icarus

def model_wake(tmp_path, params, release_ps, cycles=60, extra=()):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    build = tmp_path / "wake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "naplo_analog.sv"),
                    str(ROOT / "model" / "tb_wake.sv")], check=True)
    trace = tmp_path / f"trace_{release_ps}.txt"
    result = subprocess.run(["vvp", "-n", str(build), f"+naplo_params={params}", f"+naplo_band={CASES / 'model_band.txt'}",
                             "+naplo_powered", "+naplo_vctrl0=0.6", "+band=14", "+icp=4", "+ref_start=1000",
                             "+period=6250", f"+cycles={cycles}", "+wake=10000", f"+release={release_ps}",
                             f"+enable={release_ps + 25000}", f"+trace={trace}", *extra],
                            capture_output=True, text=True)
    return result, trace


def test_model_wake_charge_settles_into_c1(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text((CASES / "wake_model_params.txt").read_text().replace("wake_offset -1e-3", "wake_offset 0"))
    result, trace = model_wake(tmp_path, params, 300000)
    assert result.returncode == 0, result.stdout
    edges = runs.read_trace(trace)
    before = edges["c1"][edges["ref"] < 9e-9][-1]
    settled = edges["c1"][edges["ref"] < 300e-9][-1]
    # 2 pC over C1 (160 pF) and the gate nodes (4.8 pF); the hold leakage moves C1 by less than 0.1 mV here
    assert settled - before == pytest.approx(2e-12 / 164.8e-12, abs=0.2e-3)


def assert_offset_delays_first_edge(folder, slow, plain):
    """A -1e-3 frequency offset with a 30 ns time constant delays the first feedback edge after a release at
    40 ns by share * tau * (exp(-30 ns / tau) - exp(-(30 ns + t) / tau)), t being the plain run's wait."""
    first = []
    for params in (slow, plain):
        (folder / params.stem).mkdir()
        result, trace = model_wake(folder / params.stem, params, 40000, cycles=10)
        assert result.returncode == 0, result.stdout
        feedback = runs.read_trace(trace)["fb"]
        first.append(feedback[feedback > 40e-9][0])
    elapsed = first[1] - 40e-9
    lost = 1e-3 * 30e-9 * (math.exp(-1.0) - math.exp(-(30e-9 + elapsed) / 30e-9))
    assert first[0] - first[1] == pytest.approx(lost, rel=0.1)


def test_model_wake_offset_delays_the_first_feedback_edge(tmp_path):
    with_offset = tmp_path / "offset.txt"
    with_offset.write_text((CASES / "wake_model_params.txt").read_text().replace("wake_charge 2e-12", "wake_charge 0"))
    without = tmp_path / "plain.txt"
    without.write_text(with_offset.read_text().replace("wake_offset -1e-3", "wake_offset 0"))
    assert_offset_delays_first_edge(tmp_path, with_offset, without)


def test_model_tail_offset_alone_delays_the_first_feedback_edge_alike(tmp_path):
    plain = tmp_path / "plain.txt"
    plain.write_text((CASES / "wake_model_params.txt").read_text().replace("wake_charge 2e-12", "wake_charge 0")
                     .replace("wake_offset -1e-3", "wake_offset 0"))
    tail = tmp_path / "tail.txt"
    tail.write_text(plain.read_text() + "tail_offset -1e-3\ntail_tau 30e-9\n")
    assert_offset_delays_first_edge(tmp_path, tail, plain)


def test_model_refuses_a_garbled_wake_offset(tmp_path):
    result, _ = model_wake(tmp_path, CASES / "wake_model_params_garbled.txt", 40000, cycles=4)
    assert result.returncode != 0 and "wake_offset" in result.stdout


def wake_edges(offset, release=10e-9, vdd=1.2, step=2e-12, stop=40e-9):
    """div_rst falling once at release, the reference every period and fb offset from it after the release."""
    time = np.arange(0.0, stop, step)
    square = lambda edges: vdd * np.isin(np.floor((time[:, None] - edges[None, :]) / 1e-9), [0, 1]).any(axis=1)
    reference = np.arange(1e-9, stop, PERIOD)
    feedback = reference[reference > release] + offset
    return {"time": time, "v(divrst)": vdd * (time < release), "v(ref)": square(reference),
            "v(fb)": square(feedback)}


def test_landing_error_is_the_first_error_after_the_release_either_sign():
    assert wake.landing_error(wake_edges(120e-12), 1.2) == pytest.approx(120e-12, abs=3e-12)
    assert wake.landing_error(wake_edges(-200e-12), 1.2) == pytest.approx(-200e-12, abs=3e-12)


def test_landing_error_without_a_release_or_feedback_fails():
    vectors = wake_edges(120e-12)
    vectors["v(divrst)"] = np.zeros_like(vectors["time"])
    with pytest.raises(wake.BenchError):
        wake.landing_error(vectors, 1.2)
    vectors = wake_edges(120e-12)
    vectors["v(fb)"] = np.zeros_like(vectors["time"])
    with pytest.raises((wake.BenchError, wake.waveform.WaveformError)):
        wake.landing_error(vectors, 1.2)


def test_reversed_kick_swaps_the_tank_nodes():
    assert wake.kick_nodes(False).split() == ["xpll.tankn", "xpll.tankp"]
    assert wake.kick_nodes(True).split() == ["xpll.tankp", "xpll.tankn"]
