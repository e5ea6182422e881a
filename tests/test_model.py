import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import loopcalc  # noqa: E402
import runs  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 6.25e-9


def second_order(omega, zeta, c1=160e-12):
    """A loop with G = wn^2 (1 + 2 zeta s / wn) / s^2: no gate nodes to speak of and no delay."""
    return {"icp": omega ** 2 * c1, "kvco": -1.0, "divide": 1, "r1": 2 * zeta / omega / c1, "c1": c1,
            "rg": 1.0, "cg": 1e-20, "delay": 0.0}


# loop equations

def test_crossover_of_a_known_loop():
    omega, zeta = 2 * math.pi * 1e6, 1.0
    loop = second_order(omega, zeta)
    tau = loop["r1"] * loop["c1"]
    gain = omega ** 2
    # |G|^2 = 1: x^2 - gain^2 tau^2 x - gain^2 = 0 with x = w^2
    x = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    expected = math.sqrt(x) / (2 * math.pi)
    frequency, margin = loopcalc.crossover(loop)
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(math.sqrt(x) * tau)), abs=1e-4)


def test_delay_takes_its_phase_from_the_margin():
    loop = second_order(2 * math.pi * 1e6, 1.0)
    frequency, margin = loopcalc.crossover(loop)
    loop["delay"] = 10e-9
    later, less = loopcalc.crossover(loop)
    assert later == pytest.approx(frequency, rel=1e-9)
    assert margin - less == pytest.approx(360 * frequency * 10e-9, rel=1e-6)


def test_more_pump_current_raises_the_crossover():
    loop = second_order(2 * math.pi * 1e6, 1.0)
    low = loopcalc.crossover(loop)[0]
    loop["icp"] *= 2
    assert loopcalc.crossover(loop)[0] > 1.2 * low


def test_gain_that_never_crosses_fails():
    loop = second_order(2 * math.pi * 1e6, 1.0)
    loop["icp"] = 1e-30
    with pytest.raises(loopcalc.LoopError):
        loopcalc.crossover(loop)


def test_step_response_of_a_second_order_loop():
    omega, zeta = 2 * math.pi * 1e6, 0.5
    times = np.linspace(0, 3e-6, 300)
    response = loopcalc.step_response(second_order(omega, zeta), times, 200e-12)
    damped = omega * math.sqrt(1 - zeta ** 2)
    expected = 200e-12 * np.exp(-zeta * omega * times) * (np.cos(damped * times)
                                                          - zeta * omega / damped * np.sin(damped * times))
    assert np.max(np.abs(response - expected)) < 0.2e-12
    assert response[0] == pytest.approx(200e-12, rel=1e-3)


def test_step_response_follows_the_sign_of_the_step():
    loop = second_order(2 * math.pi * 1e6, 0.7)
    times = np.linspace(0, 1e-6, 50)
    assert np.allclose(loopcalc.step_response(loop, times, -1.0), -loopcalc.step_response(loop, times, 1.0))


def test_unstable_loop_fails():
    loop = second_order(2 * math.pi * 1e6, 1.0)
    loop["delay"] = 300e-9
    with pytest.raises(loopcalc.LoopError):
        loopcalc.step_response(loop, np.linspace(0, 1e-6, 10), 1.0)


# band table reading

GRID = np.array([0.0, 0.6, 1.2])


def linear_capacitance_row(f0=5.0e9, slope=0.1):
    # 1/f^2 rises linearly with vctrl, so the model's interpolation is exact
    return 1 / np.sqrt(1 / f0 ** 2 * (1 + slope * GRID))


def test_table_reads_linear_in_inverse_square():
    row = linear_capacitance_row()
    expected = 1 / math.sqrt(1 / 5e9 ** 2 * (1 + 0.1 * 0.3))
    assert loopcalc.interpolate_inverse(GRID, row, 0.3) == pytest.approx(expected, rel=1e-12)


def test_gain_is_the_derivative_with_its_sign():
    row = linear_capacitance_row()
    exact = -0.5 * 5e9 * 0.1 / (1 + 0.1 * 0.6) ** 1.5
    assert loopcalc.gain(GRID, row, 0.6) == pytest.approx(exact, rel=1e-3)


def test_locked_voltage_known_and_unreachable():
    row = linear_capacitance_row()
    target = 1 / math.sqrt(1 / 5e9 ** 2 * (1 + 0.1 * 0.45))
    assert loopcalc.locked_voltage(GRID, row, target, 0.3, 0.9) == pytest.approx(0.45, abs=1e-6)
    assert loopcalc.locked_voltage(GRID, row, 5.1e9, 0.3, 0.9) is None


def test_garbled_band_rows_fail():
    with pytest.raises(loopcalc.LoopError):
        loopcalc.interpolate_inverse(GRID[::-1], linear_capacitance_row(), 0.3)
    with pytest.raises(loopcalc.LoopError):
        loopcalc.interpolate_inverse(GRID, np.array([5e9, -1.0, 5e9]), 0.3)
    with pytest.raises(loopcalc.LoopError):
        loopcalc.interpolate_inverse(GRID, np.array([5e9, 5e9]), 0.3)


def test_monotone_cubic_keeps_a_line_and_its_order():
    x = [0.3, 0.45, 0.6, 0.75, 0.9]
    assert np.allclose(blocks.monotone_cubic(x, [2 * v for v in x], [0.2, 0.5, 1.0]), [0.4, 1.0, 2.0])
    y = [0.0, 0.0, 1.0, 1.0, 3.0]
    values = blocks.monotone_cubic(x, y, np.linspace(0.3, 0.9, 61))
    assert np.all(np.diff(values) >= -1e-12)


# figures from runs

def test_window_margin_either_edge_and_order():
    assert loopcalc.window_margin([0.5, 0.35], 0.3, 0.9) == pytest.approx(0.05)
    assert loopcalc.window_margin([0.35, 0.5], 0.3, 0.9) == pytest.approx(0.05)
    assert loopcalc.window_margin([0.6, 0.88], 0.3, 0.9) == pytest.approx(0.02)
    assert loopcalc.window_margin([0.95, 0.6], 0.3, 0.9) == pytest.approx(-0.05)


def test_window_margin_without_voltages_fails():
    with pytest.raises(loopcalc.LoopError):
        loopcalc.window_margin([], 0.3, 0.9)
    with pytest.raises(loopcalc.LoopError):
        loopcalc.window_margin([0.5, float("nan")], 0.3, 0.9)


def test_largest_difference_either_order():
    assert loopcalc.largest_difference([0, 10, 5], [0, 2, 9], 20) == pytest.approx(40.0)
    assert loopcalc.largest_difference([0, 2, 9], [0, 10, 5], -20) == pytest.approx(40.0)
    with pytest.raises(loopcalc.LoopError):
        loopcalc.largest_difference([], [1.0], 1.0)


def test_settle_time_of_a_decay():
    times = np.arange(1000) * PERIOD
    errors = 300e-12 * np.exp(-times / 0.5e-6)
    # outside 20 ps while 300 exp(-t/tau) > 20, so the first cycle inside is the next one after tau ln 15
    expected = math.ceil(0.5e-6 * math.log(15) / PERIOD) * PERIOD
    assert loopcalc.settle_time(times, errors) == pytest.approx(expected, abs=1e-12)
    assert loopcalc.settle_time(times, -errors) == pytest.approx(expected, abs=1e-12)


def test_settle_time_that_never_settles_and_too_few_samples():
    times = np.arange(100) * PERIOD
    assert loopcalc.settle_time(times, 100e-12 * (-1.0) ** np.arange(100)) == float("inf")
    with pytest.raises(loopcalc.LoopError):
        loopcalc.settle_time(times[:10], np.zeros(10))


def test_balance_zero_between_cycles():
    delays = np.array([40e-12, -10e-12, -60e-12, -110e-12])
    charges = -0.6e-3 * (delays + 80e-12)
    assert blocks.balance_zero(delays, charges) == pytest.approx(-80e-12, abs=1e-15)
    assert blocks.balance_zero(delays[::-1], charges[::-1]) == pytest.approx(-80e-12, abs=1e-15)


def test_balance_with_swapped_pump_or_no_zero_fails():
    delays = np.array([40e-12, -10e-12, -60e-12, -110e-12])
    with pytest.raises(blocks.BenchError):
        blocks.balance_zero(delays, 0.6e-3 * (delays + 80e-12))
    with pytest.raises(blocks.BenchError):
        blocks.balance_zero(delays, -0.6e-3 * (delays + 300e-12))


def feedback_vectors(release, edges, vdd=1.2, step=1e-12, stop=12e-9):
    """div_rst falling at release, d4 rising every 781.25 ps from release + 0.2 ns, fb rising at each of
    edges, all with 20 ps ramps."""
    time = np.arange(0.0, stop, step)
    ramp = lambda start: vdd * np.clip((time - start) / 20e-12 + 0.5, 0, 1)
    d4 = np.zeros_like(time)
    for edge in np.arange(release + 0.2e-9, stop, 781.25e-12):
        d4 = np.where((time >= edge - 10e-12) & (time < edge + 390e-12), ramp(edge), d4)
    fb = np.zeros_like(time)
    for edge in edges:
        fb = np.where((time >= edge - 10e-12) & (time < edge + 1.5e-9), ramp(edge), fb)
    return {"time": time, "v(divrst)": vdd - ramp(release), "v(d4)": d4, "v(fb)": fb}


def test_feedback_start_counts_d4_edges_to_the_first_fb_edge():
    # d4 edges at 1.2, 1.98, ..., the seventh at 5.8875 ns; fb 500 ps after it
    assert blocks.feedback_start(feedback_vectors(1.0e-9, [0.5e-9, 6.3875e-9]), 1.2) == 7
    assert blocks.feedback_start(feedback_vectors(1.0e-9, [5.6e-9]), 1.2) == 6


def test_feedback_start_without_an_edge_or_a_release_fails():
    with pytest.raises(blocks.BenchError):
        blocks.feedback_start(feedback_vectors(1.0e-9, [0.5e-9]), 1.2)
    with pytest.raises(blocks.BenchError):
        blocks.feedback_start(feedback_vectors(1.0e-9, [1.1e-9]), 1.2)
    vectors = feedback_vectors(1.0e-9, [6.0e-9])
    vectors["v(divrst)"] = np.zeros_like(vectors["time"])
    with pytest.raises(blocks.BenchError):
        blocks.feedback_start(vectors, 1.2)
    del vectors["v(fb)"]
    with pytest.raises(blocks.waveform.WaveformError):
        blocks.feedback_start(vectors, 1.2)


def knee_charges(delays, zero, gain, lines):
    """Charge a cycle of a pump with gain near lock up to each side's knee and that side's slope after it."""
    error = delays - zero
    charges = []
    for e in error:
        slope, knee = lines[0] if e < 0 else lines[1]
        size = gain * min(abs(e), knee) + slope * max(abs(e) - knee, 0.0)
        charges.append(size if e < 0 else -size)
    return np.array(charges)


def test_far_lines_of_a_pump_with_a_knee():
    delays = np.array([185e-12, 115e-12, 45e-12, -25e-12, -95e-12, -165e-12, -235e-12, -305e-12])
    lines = ((500e-6, 55e-12), (580e-6, 35e-12))
    charges = knee_charges(delays, 3e-12, 900e-6, lines)
    found = blocks.far_lines(delays, charges, 3e-12, 900e-6)
    for (slope, knee), (true_slope, true_knee) in zip(found, lines):
        assert slope == pytest.approx(true_slope, rel=1e-9)
        assert knee == pytest.approx(true_knee, rel=1e-9)
    reversed_order = blocks.far_lines(delays[::-1], charges[::-1], 3e-12, 900e-6)
    assert np.ravel(reversed_order) == pytest.approx(np.ravel(found))


def test_a_knee_past_the_nearest_fitted_cycle_is_kept():
    # up's knee at 110 ps lies past its nearest cycle beyond 40 ps (98 ps), which then sits on the near-lock line
    delays = np.array([185e-12, 115e-12, 45e-12, -25e-12, -95e-12, -165e-12, -235e-12, -305e-12])
    charges = knee_charges(delays, 3e-12, 900e-6, ((500e-6, 110e-12), (580e-6, 35e-12)))
    (slope, knee), _ = blocks.far_lines(delays, charges, 3e-12, 900e-6)
    assert 98e-12 < knee < 308e-12 and 400e-6 < slope < 600e-6


def test_far_lines_need_two_cycles_a_side_a_knee_inside_and_the_right_sign():
    delays = np.array([185e-12, 115e-12, 45e-12, -25e-12, -95e-12, -165e-12])
    charges = knee_charges(delays, 3e-12, 900e-6, ((500e-6, 55e-12), (580e-6, 35e-12)))
    with pytest.raises(blocks.BenchError, match="fewer than two"):
        blocks.far_lines(delays[:4], charges[:4], 3e-12, 900e-6)
    # a line above the near-lock gain's reach puts the knee beyond the cycles it was fitted on
    with pytest.raises(blocks.BenchError, match="meets the near-lock gain"):
        blocks.far_lines(delays, charges * 1.5, 3e-12, 900e-6)
    with pytest.raises(blocks.BenchError, match="wrong sign"):
        blocks.far_lines(delays, -charges, 3e-12, 900e-6)


def test_straddled_zero_between_two_held_runs():
    late, early = (15e-12, -12e-12), (-25e-12, 28e-12)
    # 1 fC per ps on both sides of a zero at +3 ps
    assert blocks.straddled_zero(early, late, "here") == pytest.approx(3e-12, abs=1e-18)
    assert blocks.straddled_zero(late, early, "here") == pytest.approx(3e-12, abs=1e-18)


def test_held_runs_on_one_side_of_the_zero_fail():
    with pytest.raises(blocks.BenchError, match="do not straddle"):
        blocks.straddled_zero((-25e-12, 28e-12), (-5e-12, 8e-12), "here")
    # a pump of swapped polarity gives the charge rising with the delay
    with pytest.raises(blocks.BenchError, match="do not straddle"):
        blocks.straddled_zero((-25e-12, -28e-12), (15e-12, 12e-12), "here")


# files that the bench reads

def test_sweep_file_known_and_garbled():
    vctrl, current = blocks.read_sweep(CASES / "model_sweep_known.txt")
    assert vctrl.tolist() == [0.0, 0.3, 0.6, 0.9]
    assert current[1] == pytest.approx(70e-6)
    with pytest.raises(blocks.BenchError):
        blocks.read_sweep(CASES / "model_sweep_garbled.txt")
    with pytest.raises(blocks.BenchError):
        blocks.read_sweep(CASES / "model_sweep_missing.txt")


def test_echoes_known_missing_and_garbled():
    found = blocks.read_echoes(CASES / "model_echo_known.txt", ["filter_r1", "filter_c1"])
    assert found == {"filter_r1": 2852.01, "filter_c1": 1.60109e-10}
    with pytest.raises(blocks.BenchError):
        blocks.read_echoes(CASES / "model_echo_known.txt", ["gate_rg_0"])
    with pytest.raises(blocks.BenchError):
        blocks.read_echoes(CASES / "model_echo_garbled.txt", ["filter_c1"])


def test_gate_nodes_from_the_netlist():
    nodes = blocks.gate_nodes((CASES / "model_tank.spice").read_text())
    assert sorted(nodes) == ["gln", "glp"]
    assert nodes["glp"]["coupling"] == ["w=22.6e-6 l=22.6e-6 m=1"]
    assert nodes["gln"]["varactors"][0].startswith("sg13_lv_nmos w=14u")
    with pytest.raises(blocks.BenchError):
        blocks.gate_nodes((CASES / "model_tank_no_varactor.spice").read_text())
    with pytest.raises(blocks.BenchError):
        blocks.gate_nodes(".subckt nokit_tank a b\n.ends\n")


def test_tank_frequency_of_a_sine():
    time = np.arange(0, 4e-9, 1e-12)
    vectors = {"time": time, "v(tankp)": 0.5 + 0.2 * np.sin(2 * math.pi * 5.12e9 * time),
               "v(tankn)": 0.5 - 0.2 * np.sin(2 * math.pi * 5.12e9 * time)}
    (frequency, amplitude), = blocks.tank_frequencies(vectors, [(1e-9, 3e-9)])
    assert frequency == pytest.approx(5.12e9, rel=1e-5)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(blocks.BenchError):
        blocks.tank_frequencies(vectors, [(3.5e-9, 3.6e-9)])


def test_startup_time_of_a_growing_sine():
    time = np.arange(0, 30e-9, 1e-12)
    envelope = 0.4 / (1 + np.exp(-(time - 10e-9) / 1e-9))
    swing = envelope * np.sin(2 * math.pi * 5e9 * time)
    vectors = {"time": time, "v(tankp)": 0.5 + swing, "v(tankn)": 0.5 - swing}
    start, final, common = blocks.startup_time(vectors, 1e-9)
    # 90% of the final envelope at 10 ns + ln 9 ns, less the release
    assert start == pytest.approx(10e-9 + math.log(9) * 1e-9 - 1e-9, abs=0.1e-9)
    assert common == pytest.approx(0.5, abs=1e-6)


# traces of the model's runs

def test_cold_start_and_relock_from_a_known_trace():
    trace = runs.read_trace(CASES / "model_trace_known.txt")
    cold = runs.cold_start(trace, PERIOD)
    # the error is 70 ps exp(-t/1 us) about -10 ps from 200 ns on, so it stays outside 20 ps until
    # 1 us ln(70/20) after 200 ns; ready came earlier, at 1 us
    first_inside = 200e-9 + math.ceil(1e-6 * math.log(70 / 20) / PERIOD) * PERIOD
    assert cold["time"] == pytest.approx(first_inside - 100e-9, abs=1e-10)
    assert cold["band"] == 15
    assert cold["settled_error"] == pytest.approx(-10e-12, abs=0.2e-12)
    relock, = runs.relocks(trace, PERIOD)
    assert relock == pytest.approx(math.ceil(0.5e-6 * math.log(15) / PERIOD) * PERIOD, abs=1e-10)


def test_cold_start_waits_for_ready_when_it_comes_later(tmp_path):
    text = (CASES / "model_trace_known.txt").read_text().replace("ready 1000000.000 1", "ready 3000000.000 1")
    (tmp_path / "trace.txt").write_text(text)
    assert runs.cold_start(runs.read_trace(tmp_path / "trace.txt"), PERIOD)["time"] == pytest.approx(2.9e-6)


def test_garbled_or_missing_trace_fails():
    with pytest.raises(runs.RunError):
        runs.read_trace(CASES / "model_trace_garbled.txt")
    with pytest.raises(runs.RunError):
        runs.read_trace(CASES / "model_trace_missing.txt")


def test_cold_start_without_ready_never_locks(tmp_path):
    text = (CASES / "model_trace_known.txt").read_text().replace("ready 1000000.000 1", "ready 1000000.000 0")
    (tmp_path / "trace.txt").write_text(text)
    assert runs.cold_start(runs.read_trace(tmp_path / "trace.txt"), PERIOD)["time"] == float("inf")


# the model's own file checks, in Icarus

def icarus_model(tmp_path, *plusargs):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    build = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "naplo_analog.sv"),
                    str(ROOT / "model" / "tb_step.sv")], check=True)
    trace = tmp_path / "trace.txt"
    return subprocess.run(["vvp", "-n", str(build), *plusargs, "+band=14", "+icp=4", "+release=25000",
                           "+ref_start=25000", "+period=6250", "+cycles=40", f"+trace={trace}"],
                          capture_output=True, text=True), trace


def test_model_locks_on_the_example_files(tmp_path):
    result, trace = icarus_model(tmp_path, f"+naplo_params={CASES / 'model_params.txt'}",
                                 f"+naplo_band={CASES / 'model_band.txt'}", "+naplo_powered")
    assert result.returncode == 0
    assert "assertion_failures = 0" in result.stdout
    edges = runs.read_trace(trace)
    assert len(edges["fb"]) >= 38


def test_model_stops_on_garbled_or_missing_parameters(tmp_path):
    result, _ = icarus_model(tmp_path, f"+naplo_params={CASES / 'model_params_garbled.txt'}",
                             f"+naplo_band={CASES / 'model_band.txt'}")
    assert result.returncode != 0 and "not a number" in result.stdout
    result, _ = icarus_model(tmp_path, f"+naplo_params={CASES / 'model_params.txt'}")
    assert result.returncode != 0 and "naplo_band" in result.stdout
    lacking = tmp_path / "lacking.txt"
    lacking.write_text("".join(line for line in (CASES / "model_params.txt").read_text().splitlines(keepends=True)
                               if not line.startswith(("pump_far_dn3 ", "pump_knee_up "))))
    result, _ = icarus_model(tmp_path, f"+naplo_params={lacking}", f"+naplo_band={CASES / 'model_band.txt'}")
    assert result.returncode != 0 and "lacks parameters" in result.stdout
    lacking.write_text("".join(line for line in (CASES / "model_params.txt").read_text().splitlines(keepends=True)
                               if not line.startswith("pump_far_dn3 ")))
    result, _ = icarus_model(tmp_path, f"+naplo_params={lacking}", f"+naplo_band={CASES / 'model_band.txt'}")
    assert result.returncode != 0 and "or a pump code" in result.stdout


def test_a_lone_pump_pulse_drops_to_its_far_share_after_the_knee(tmp_path):
    """The first reference edge comes about 1.8 ns before the first feedback edge, so up runs alone for that
    long; past its 40 ps knee the pump gives 0.6 of its table, so the first cycle moves C1 by
    (40 ps + 0.6 (T - 40 ps)) / T of what a pump without a knee moves it by. Code 0 from 0.8 V keeps vctrl
    where the table is flat through the pulse."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    build = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "naplo_analog.sv"),
                    str(ROOT / "model" / "tb_step.sv")], check=True)
    text = (CASES / "model_params.txt").read_text()
    assert "pump_knee_up 40e-12" in text and "pump_knee_dn 40e-12" in text
    tables = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith("pump_"))
    # the example's far tables are 0.6 of its near-lock ones; the linear file takes the near-lock ones for both
    assert float(tables["pump_far_up0"].split()[-1]) == pytest.approx(0.6 * float(tables["pump_up0"].split()[-1]), rel=1e-3)
    linear = "\n".join(f"{line.split()[0]} {tables[line.split()[0].replace('far_', '')]}"
                       if line.startswith("pump_far_") else line for line in text.splitlines()) + "\n"
    moves = {}
    for name, content in (("knee", text), ("linear", linear)):
        params = tmp_path / f"{name}.txt"
        params.write_text(content)
        trace = tmp_path / f"{name}_trace.txt"
        result = subprocess.run(["vvp", "-n", str(build), f"+naplo_params={params}",
                                 f"+naplo_band={CASES / 'model_band.txt'}", "+naplo_powered", "+naplo_vctrl0=0.8",
                                 "+band=14", "+icp=0", "+release=25000", "+ref_start=25300", "+period=6250",
                                 "+cycles=3", f"+trace={trace}"], capture_output=True, text=True)
        assert result.returncode == 0 and "assertion_failures = 0" in result.stdout
        edges = runs.read_trace(trace)
        lone = edges["fb"][0] - edges["ref"][0]
        assert 0.5e-9 < lone < 2e-9
        moves[name] = (edges["c1"][1] - edges["c1"][0], lone)
    # the pulse tunes the oscillator while it lasts, so each run's own lone time counts
    (knee, lone), (linear, linear_lone) = moves["knee"], moves["linear"]
    assert knee / linear == pytest.approx((40e-12 + 0.6 * (lone - 40e-12)) / linear_lone, rel=0.02)
