#!/usr/bin/env python3
"""NAPLO's model bench: the blocks measured at this corner, the loop equations, and the real-number model
around the logic RTL. `loop` goes on to the transistor closed loop and compares it with the model; `pump` measures
the pump's currents alone."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import jitter  # noqa: E402
import loopcalc  # noqa: E402
import runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = blocks.REFERENCE * blocks.DIVIDE
BAND_LOW, BAND_HIGH = 4.99e9, 5.25e9
BAND_STEP = 0.025
BALANCE_CODE = 4  # the pump code of the balance run
WINDOW_EDGE = 0.3
# the event-driven model against its own equations, in percent of the step
EQUATION_BOUND = 10.0


def window(vdd):
    return WINDOW_EDGE, vdd - WINDOW_EDGE


def measure(setup, runner):
    vdd = setup["vdd"]
    low, high = window(vdd)
    middle = round(vdd / 2, 4)
    netlist = Path(setup["netlist"]).read_text()
    gates = blocks.gate_nodes(netlist)
    curve_points = [low, round(low + 0.15, 4), middle, round(high - 0.15, 4), high]
    check_vctrl = round(low + 0.075, 4)

    decks = {}
    decks["startup"], startup_release = blocks.startup_deck(setup, middle, 16)
    decks["bias"], bias_release = blocks.bias_deck(setup)
    decks["pump"] = blocks.pump_deck(setup)
    decks["network"] = blocks.network_deck(setup, curve_points)
    results = runner.run(decks)
    osc_start, amplitude, common = blocks.startup_time(results["startup"], startup_release)
    charge = blocks.wake_charge(results["startup"], startup_release)
    bias = blocks.bias_figures(results["bias"], vdd, bias_release)
    pump = blocks.pump_figures(setup["folder"], vdd)
    names = ["filter_r1", "filter_c1"] + [f"gate_{kind}_{index}" for index in range(len(curve_points))
                                          for kind in ("rg", "cg")]
    network = blocks.read_echoes(setup["folder"] / "network.log", names)

    chain_text, release, enable = blocks.chain_deck(setup, middle, 16, common)
    band_decks = {"chain": chain_text}
    measured = {}
    band_results = run_band(runner, curve_points, middle, check_vctrl, common, band_decks)
    chain = blocks.chain_figures(band_results.pop("chain"), vdd, release, enable)
    measured.update(band_results["measured"])

    grid = np.round(np.arange(0.0, vdd + 1e-9, BAND_STEP), 4)
    table = blocks.band_table(measured, curve_points, middle, grid)
    check = measured[(blocks.CHECK_CODE, round(check_vctrl, 6))][0]
    check_table = loopcalc.interpolate_inverse(grid, table[blocks.CHECK_CODE], check_vctrl)

    # balance at the tuning voltage where the loop locks on 160 MHz
    code, vctrl = search_pick(grid, table, TARGET, vdd, pump["vpreset"])
    count = blocks.feedback_start(runner.run({"feedback_start": blocks.feedback_start_deck(setup)})["feedback_start"],
                                  vdd)
    balance_text = blocks.balance_deck(setup, vctrl if vctrl is not None else middle, count, chain["latency"])
    balance = blocks.balance_figures(runner.run({"balance": balance_text})["balance"], vdd)
    near = blocks.near_lock(runner, vctrl if vctrl is not None else middle, count, chain["latency"], balance)

    pulse = pulse_tables(pump, balance, near, vctrl if vctrl is not None else middle)

    rg = [network[f"gate_rg_{index}"] for index in range(len(curve_points))]
    cg = [network[f"gate_cg_{index}"] for index in range(len(curve_points))]
    return {
        "grid": grid, "table": table, "measured": measured, "pump": pump, "chain": chain, "balance": balance,
        "near": near, "pulse": pulse, "osc_start": osc_start, "amplitude": amplitude, "common": common, "bias": bias,
        "wake_charge": charge,
        "r1": network["filter_r1"], "c1": network["filter_c1"], "gate_points": curve_points, "rg": rg, "cg": cg,
        "gates": gates, "check": (check, check_table, check_vctrl), "lock_code": code, "lock_vctrl": vctrl,
        "feedback_count": count,
    }


def pulse_tables(pump, balance, near, vctrl):
    """The pump in the PFD's pulses against its DC currents I (the mean of up's and dn's at this tuning voltage).
    Near lock it gives the held runs' gain, which at the two measured codes lies on a line a I + b, so code c's
    near-lock tables are its DC tables times (a I_c + b) / I_c. For large errors it follows the balance run's
    line on each side, whose slope over code 4's DC current is the share that gives every code's far tables;
    a lone pulse runs on the near-lock tables up to that side's knee."""
    mean = {code: 0.5 * sum(float(np.interp(vctrl, pump["grid"], pump[side][code])) for side in ("up", "dn"))
            for code in range(8)}
    (low, low_gain), (high, high_gain) = sorted((mean[code], gain) for code, gain in near["gains"].items())
    slope = (high_gain - low_gain) / (high - low)
    shares = {code: (low_gain + slope * (mean[code] - low)) / mean[code] for code in range(8)}
    lines = blocks.far_lines(balance["delays"], balance["charges"], near["zero"], near["gains"][BALANCE_CODE])
    large = tuple(line / float(np.interp(vctrl, pump["grid"], pump[side][BALANCE_CODE]))
                  for (line, _), side in zip(lines, ("up", "dn")))
    return {"grid": pump["grid"],
            "up": {code: pump["up"][code] * shares[code] for code in range(8)},
            "dn": {code: pump["dn"][code] * shares[code] for code in range(8)},
            "far_up": {code: pump["up"][code] * large[0] for code in range(8)},
            "far_dn": {code: pump["dn"][code] * large[1] for code in range(8)},
            "near_shares": shares, "large_share": large, "knee": tuple(knee for _, knee in lines)}


def run_band(runner, curve_points, middle, check_vctrl, common, extra):
    decks, windows, plan = {}, {}, {}
    for index, vctrl in enumerate(list(curve_points) + [check_vctrl]):
        codes = list(range(32)) if vctrl == middle else list(blocks.CURVE_CODES)
        if index == len(curve_points):
            codes = [blocks.CHECK_CODE]
        name = f"band_{index}"
        decks[name], windows[name] = blocks.stepped_deck(runner.setup, vctrl, codes, common)
        plan[name] = (vctrl, codes)
    # the longest run first, so that the two processes end together
    ordered = dict(sorted(decks.items(), key=lambda item: -len(plan[item[0]][1])))
    ordered.update(extra)
    results = runner.run(ordered)
    measured = {}
    for name, (vctrl, codes) in plan.items():
        for code, found in zip(codes, blocks.tank_frequencies(results[name], windows[name])):
            measured[(code, round(vctrl, 6))] = found
    found = {"measured": measured}
    for name in extra:
        found[name] = results[name]
    return found


def search_pick(grid, table, target, vdd, preset):
    """Band as the logic's search keeps it (the largest code at or above the target at the preset voltage),
    and the tuning voltage where it locks, or None when the window cannot reach the target."""
    low, high = window(vdd)
    fast = [code for code in range(32) if loopcalc.interpolate_inverse(grid, table[code], preset) >= target]
    code = max(fast) if fast else 0
    return code, loopcalc.locked_voltage(grid, table[code], target, low, high)


def model_parameters(found, vdd):
    switch = found["pump"]
    balance = found["balance"]
    middle_index = found["gate_points"].index(round(vdd / 2, 4))
    reset = balance["reset_pulse"]
    delay_up = balance["delay_up"]
    # the pump's currents build up too slowly to deliver net charge within the reset pulse, so they start a
    # reset pulse behind the PFD; up and dn then balance where their edges meet, the zero near lock
    delay_dn = delay_up - found["near"]["zero"]
    if delay_dn < 0:
        delay_up, delay_dn = delay_up - delay_dn, 0.0
    chain = found["chain"]
    return {
        "vdd": vdd, "vpreset": switch["vpreset"], "window_low": window(vdd)[0], "window_high": window(vdd)[1],
        "divide": blocks.DIVIDE, "r1": found["r1"], "c1": found["c1"],
        "rg": found["rg"][middle_index], "cg": found["cg"][middle_index], "preset_r": switch["preset_r"],
        "pfd_reset": reset, "pfd_delay_up": delay_up, "pfd_delay_dn": delay_dn, "pe_delay": balance["pe_delay"],
        "div_delay": chain["div_delay"], "div2_delay": chain["div2_delay"], "div_restart": chain["div_restart"],
        "osc_start": found["osc_start"], "bias_start": found["bias"]["bias_start"], "gate_delay": chain["gate_delay"],
        "lock_error": balance["pe_delay"], "pump_delay": reset, "wake_charge": found["wake_charge"],
        "pump_knee_up": found["pulse"]["knee"][0], "pump_knee_dn": found["pulse"]["knee"][1],
    }


def write_files(folder, parameters, found, name="naplo", symmetric=False):
    """The model's two files; symmetric gives up and dn each the mean of both at the near-lock gain for every
    error, as the loop equations take the pump, for the equations' check."""
    pulse = found["pulse"]
    if symmetric:
        mean = {code: 0.5 * (pulse["up"][code] + pulse["dn"][code]) for code in range(8)}
        pulse = {**pulse, "up": mean, "dn": mean, "far_up": mean, "far_dn": mean}
    lines = ["# naplo_analog parameters measured by the model bench at this corner"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    shares = " ".join(f"{pulse['near_shares'][code]:.4f}" for code in range(8))
    if symmetric:
        lines.append(f"# pump tables: DC currents times the near-lock shares {shares} (codes 0 to 7), up and dn each "
                     "the mean of both, and the same for large errors")
    else:
        lines.append(f"# pump tables: DC currents times the near-lock shares {shares} (codes 0 to 7), and for large "
                     f"errors times {pulse['large_share'][0]:.4f} (up) and {pulse['large_share'][1]:.4f} (dn)")
    lines.append("pump_vctrl " + " ".join(f"{v:.4f}" for v in pulse["grid"]))
    for table in ("up", "dn", "far_up", "far_dn"):
        for code in range(8):
            lines.append(f"pump_{table}{code} " + " ".join(f"{max(i, 0.0):.6e}" for i in pulse[table][code]))
    lines.append("hold_leak " + " ".join(f"{i:.6e}" for i in found["pump"]["leak"]))
    lines.append("band_vctrl " + " ".join(f"{v:.4f}" for v in found["grid"]))
    (folder / f"{name}_params.txt").write_text("\n".join(lines) + "\n")
    rows = [f"{code} " + " ".join(f"{f:.6e}" for f in found["table"][code]) for code in range(32)]
    (folder / f"{name}_band.txt").write_text("\n".join(rows) + "\n")
    return folder / f"{name}_params.txt", folder / f"{name}_band.txt"


def loop_at(found, parameters, code, vctrl, icp_code):
    """The loop equations' parameters at a band and tuning voltage, the pump's gain the mean of its up and dn
    near-lock tables."""
    pump = found["pulse"]
    up = float(np.interp(vctrl, pump["grid"], pump["up"][icp_code]))
    dn = float(np.interp(vctrl, pump["grid"], pump["dn"][icp_code]))
    return {"icp": 0.5 * (up + dn), "kvco": loopcalc.gain(found["grid"], found["table"][code], vctrl),
            "divide": blocks.DIVIDE, "r1": parameters["r1"], "c1": parameters["c1"],
            "rg": float(np.interp(vctrl, found["gate_points"], found["rg"])),
            "cg": float(np.interp(vctrl, found["gate_points"], found["cg"])),
            "delay": blocks.PERIOD / 2 + parameters["div_delay"]}


def lockable(found, vdd, samples=5):
    """(code, frequency, vctrl) for every band that reaches part of 4.99 to 5.25 GHz inside the window."""
    low, high = window(vdd)
    points = []
    for code in range(32):
        row = found["table"][code]
        top = loopcalc.interpolate_inverse(found["grid"], row, low)
        bottom = loopcalc.interpolate_inverse(found["grid"], row, high)
        start, stop = max(bottom, BAND_LOW), min(top, BAND_HIGH)
        if start > stop:
            continue
        for frequency in np.linspace(start, stop, samples):
            vctrl = loopcalc.locked_voltage(found["grid"], row, frequency, low, high)
            if vctrl is not None:
                points.append((code, frequency, vctrl))
    if not points:
        raise blocks.BenchError("no band reaches 4.99 to 5.25 GHz inside the window")
    return points


def bandwidths(found, parameters, vdd, icp_by_band):
    rows = []
    for code, frequency, vctrl in lockable(found, vdd):
        bandwidth, margin = loopcalc.crossover(loop_at(found, parameters, code, vctrl, icp_by_band[code]))
        rows.append((code, frequency, vctrl, bandwidth, margin))
    return rows


def icp_centring(found, parameters, points):
    """For each band in points ((code, vctrl) pairs where the loop locks), the pump code whose bandwidths there
    lie best about 2.12 MHz, the geometric centre of 1.5 to 3 MHz (smallest largest log distance)."""
    centre = np.sqrt(1.5e6 * 3e6)
    by_code = {}
    for code, vctrl in points:
        by_code.setdefault(code, []).append(vctrl)
    table = {}
    for code, voltages in sorted(by_code.items()):
        scores = []
        for icp_code in range(8):
            spread = [abs(np.log(loopcalc.crossover(loop_at(found, parameters, code, vctrl, icp_code))[0] / centre))
                      for vctrl in voltages]
            scores.append((max(spread), icp_code))
        table[code] = min(scores)[1]
    return table


PS = 1e-12
RELEASE = 100e-9
COLD_STOP = 25e-6
SWEEP = np.linspace(156e6, 164e6, 33)
COLD_REFERENCES = (156e6, 160e6, 164e6)
STANDBYS = (1e-6, 100e-6, 1e-3, 100e-3)
RESTART_PHASES = (0.0, 195e-12, 390e-12, 585e-12)
# the logic's preset asserts 1 ms after standby starts; a longer standby is simulated to just past it
SIMULATED_STANDBY = 1.002e-3
FIRST_STANDBY = 25e-6
OBSERVED = 10e-6


STEP = 200e-12
STEP_CYCLES = 120
# the equations are held against a small step about the settled error, where the loop is linear; the run
# lasts until the slow tail of the filter's zero has settled too
SMALL_STEP = 50e-12
SMALL_STEP_CYCLES = 600


def step_run(setup, files, code, icp_code, vctrl, initial_error=STEP, cycles=STEP_CYCLES, name="step"):
    """The model alone from a preset code and tuning voltage with the reference placed initial_error ahead of
    the first feedback edge, as the transistor loop is started. Returns (times, errors) and the build."""
    sources = [runs.MODEL, ROOT / "model" / "tb_step.sv"]
    build = runs.Build(setup["folder"] / f"model_{name}", "tb_step", sources, "icarus")
    common = {**files, "naplo_powered": None, "naplo_vctrl0": f"{vctrl:.6f}", "band": code, "icp": icp_code,
              "release": f"{STEP_RELEASE / PS:.1f}", "period": f"{blocks.PERIOD / PS:.4f}"}
    first = build.folder / "first.txt"
    build.run("first", {**common, "ref_start": -1, "cycles": 1, "trace": first})
    feedback = runs.read_trace(first)["fb"]
    if len(feedback) == 0:
        raise blocks.BenchError("the model gives no feedback edge after the release")
    path = build.folder / f"{name}.txt"
    build.run(name, {**common, "ref_start": f"{(feedback[0] - initial_error) / PS:.4f}", "cycles": cycles, "trace": path})
    trace = runs.read_trace(path)
    times, errors = runs.errors_between(trace, blocks.PERIOD)
    build.c1 = np.interp(times, trace["ref"], trace["c1"])
    return times - times[0], errors, build


STEP_RELEASE = 25e-9


def equation_check(setup, found, parameters, icp_by_band):
    """The model's phase step at the 160 MHz lock point against the loop equations' step response, both
    about the settled error, in percent of the step."""
    code, vctrl = found["lock_code"], found["lock_vctrl"]
    if vctrl is None:
        raise blocks.BenchError("160 MHz cannot lock inside the window at this corner")
    initial = found["near"]["zero"] + SMALL_STEP
    # the equations take the mean of up's and dn's currents, so the model is checked on the same pump
    params, band = write_files(setup["folder"], parameters, found, name="equations", symmetric=True)
    times, errors, build = step_run(setup, {"naplo_params": params, "naplo_band": band}, code, icp_by_band[code],
                                    vctrl, initial, cycles=SMALL_STEP_CYCLES, name="equations")
    if build.failures:
        raise blocks.BenchError(f"{build.failures} assertions fired in the model's step run")
    settled = float(np.mean(errors[-20:]))
    loop = loop_at(found, parameters, code, vctrl, icp_by_band[code])
    bandwidth, margin = loopcalc.crossover(loop)
    predicted = loopcalc.step_response(loop, times, errors[0] - settled)
    error = loopcalc.largest_difference(errors - settled, predicted, errors[0] - settled)
    step = errors[0] - settled
    undershoot = (-100 * np.min(errors - settled) / step, -100 * np.min(predicted) / step)
    half = (times[np.argmax(errors - settled < step / 2)], times[np.argmax(predicted < step / 2)])
    return {"bandwidth": bandwidth, "margin": margin, "settled": settled, "error": error, "cpu": build.cpu,
            "undershoot": undershoot, "half": half,
            "times": times, "errors": errors, "predicted": predicted + settled}


def model_build(setup):
    sources = [runs.MODEL, ROOT / "model" / "tb_loop.sv", *runs.LOGIC]
    return runs.Build(setup["folder"] / "model_loop", "tb_loop", sources, "verilator")


def cold_runs(build, files, references, prefix):
    found = {}
    for reference in references:
        name = f"{prefix}_{reference / 1e6:.2f}mhz".replace(".", "p")
        path = build.folder / f"{name}.txt"
        build.run(name, {**files, "ref_period": f"{1 / reference / PS:.4f}", "release": f"{RELEASE / PS:.1f}",
                         "stop": f"{COLD_STOP / PS:.1f}", "trace": path})
        found[reference] = runs.cold_start(runs.read_trace(path), 1 / reference)
    return found


def relock_runs(build, files, vdd, prefix="relock"):
    """Standby episodes at 160 MHz: each length at four restart phases, and a long standby from C1 at either
    rail. Returns (length, phase, rail, relock time) for each episode."""
    found = []
    plans = {}
    for length in STANDBYS:
        episodes, start = [], FIRST_STANDBY
        rails = [-1.0] * len(RESTART_PHASES) + ([0.0, vdd] if length > SIMULATED_STANDBY else [])
        phases = list(RESTART_PHASES) + [0.0] * (len(rails) - len(RESTART_PHASES))
        for phase, rail in zip(phases, rails):
            simulated = min(length, SIMULATED_STANDBY)
            jump = length - simulated
            episodes.append((start / PS, simulated / PS, phase / PS, jump, rail))
            start += simulated + OBSERVED
        name = f"{prefix}_{length * 1e6:g}us"
        runs.write_episodes(build.folder / f"{name}_episodes.txt", episodes)
        plans[name] = (length, phases, rails, start)
    for name, (length, phases, rails, stop) in plans.items():
        path = build.folder / f"{name}.txt"
        build.run(name, {**files, "ref_period": f"{1 / blocks.REFERENCE / PS:.4f}", "release": f"{RELEASE / PS:.1f}",
                         "stop": f"{stop / PS:.1f}", "trace": path, "episodes": build.folder / f"{name}_episodes.txt"})
        trace = runs.read_trace(path)
        times = runs.relocks(trace, blocks.PERIOD)
        if len(times) != len(phases):
            raise blocks.BenchError(f"{name}: {len(times)} standby episodes ran, {len(phases)} planned")
        for phase, rail, time in zip(phases, rails, times):
            found.append((length, phase, rail, time))
    return found


# the pump's design current: 90 uA for each code step above -3 (630 uA at code 4) from the bias's 50 uA
# reference, so 1.8 times the reference for each step; the reference itself follows vdd over an rppd, and with it
# the pump follows R1 over the process
PUMP_UNIT = 90e-6
PUMP_REFERENCE = 50e-6
PUMP_OFFSET = 3


def pump_bench(setup, runner):
    """The pump's up and down currents by code at vdd/2 against its design ratio to the bias's reference, in
    seconds: the short bench on which a slip of the pump's mirrors shows, where the bandwidth rows take the model
    bench at every corner."""
    vdd = setup["vdd"]
    runner.run({"pump": blocks.pump_deck(setup)})
    pump = blocks.pump_figures(setup["folder"], vdd)
    middle = int(np.argmin(np.abs(pump["grid"] - vdd / 2)))
    ratio_error, current_error = 0.0, 0.0
    for code in range(8):
        design = PUMP_UNIT * (code + PUMP_OFFSET)
        reference = float(pump["reference"][code][middle])
        for side in ("up", "dn"):
            current = float(pump[side][code][middle])
            print(f"{side}{code}_ua = {current * 1e6:.1f}")
            ratio_error = max(ratio_error, abs(current / reference / (design / PUMP_REFERENCE) - 1))
            current_error = max(current_error, abs(current / design - 1))
    print(f"reference_ua = {float(pump['reference'][4][middle]) * 1e6:.2f}")
    print(f"at_v = {pump['grid'][middle]:.4f}")
    print(f"design_error_pct = {current_error * 100:.2f}")
    print(f"cpu_s = {sum(runner.cpu.values()):.1f}")
    print(f"ratio_error_pct = {ratio_error * 100:.2f}")
    return 0


def main(mode):
    setup = blocks.corner()
    vdd = setup["vdd"]
    runner = blocks.Runner(setup)
    if mode == "pump":
        return pump_bench(setup, runner)
    found = measure(setup, runner)
    parameters = model_parameters(found, vdd)
    # the relock row's model carries the oscillator's own recovery after a wake, at the 160 MHz lock point
    if mode == "model" and found["lock_vctrl"] is not None:
        woken, _ = oscillator_wake(setup, runner, found, found["lock_code"], found["lock_vctrl"])
        parameters.update(wake_charge=woken["charge"], wake_offset=woken["share"], wake_tau=woken["tau"],
                          tail_offset=woken["tail_share"], tail_tau=woken["tail_tau"])
    params_path, band_path = write_files(setup["folder"], parameters, found)
    cpu_blocks = sum(runner.cpu.values())

    for name, seconds in runner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    check, check_table, check_vctrl = found["check"]
    print(f"band_check_code{blocks.CHECK_CODE}_{check_vctrl:.3f}v_measured_ghz = {check / 1e9:.5f}")
    print(f"band_check_code{blocks.CHECK_CODE}_{check_vctrl:.3f}v_table_ghz = {check_table / 1e9:.5f}")
    print(f"band_check_error_mhz = {(check_table - check) / 1e6:.2f}")
    for name in ("r1", "c1", "rg", "cg", "preset_r", "vpreset", "pfd_reset", "pfd_delay_up", "pfd_delay_dn", "pe_delay",
                 "div_delay", "div2_delay", "div_restart", "osc_start", "bias_start", "gate_delay", "wake_charge",
                 "wake_offset", "wake_tau", "tail_offset", "tail_tau"):
        if name in parameters:
            print(f"param_{name} = {parameters[name]:.6g}")
    print(f"balance_ps = {found['balance']['balance'] * 1e12:.1f}")
    print(f"pump_large_share_up = {found['pulse']['large_share'][0]:.4f}")
    print(f"pump_large_share_dn = {found['pulse']['large_share'][1]:.4f}")
    for code, points in found["near"]["points"].items():
        for delay, charge in points:
            label = f"{'m' if delay < 0 else 'p'}{abs(delay) * 1e12:.1f}".replace(".", "p")
            print(f"held_code{code}_{label}ps_charge_fc = {charge * 1e15:.3f}")
    print(f"near_lock_zero_ps = {found['near']['zero'] * 1e12:.1f}")
    for code, gain in found["near"]["gains"].items():
        print(f"pump_near_gain_code{code}_ua = {gain * 1e6:.1f}")
    for code, share in found["pulse"]["near_shares"].items():
        print(f"pump_near_share_code{code} = {share:.4f}")
    print(f"pump_knee_up_ps = {found['pulse']['knee'][0] * 1e12:.1f}")
    print(f"pump_knee_dn_ps = {found['pulse']['knee'][1] * 1e12:.1f}")
    print(f"feedback_count = {found['feedback_count']}")
    print(f"chain_latency_ps = {found['chain']['latency'] * 1e12:.1f}")
    print(f"gate_nodes = {len(found['gates'])}")
    print(f"tank_common_v = {found['common']:.4f}")
    print(f"lock_code_160mhz = {found['lock_code']}")
    if found["lock_vctrl"] is not None:
        print(f"lock_vctrl_160mhz_v = {found['lock_vctrl']:.4f}")

    icp_by_band = blocks.pump_code.by_band()
    rows = bandwidths(found, parameters, vdd, icp_by_band)
    print(f"bw_window_min_mhz = {min(row[3] for row in rows) / 1e6:.3f}")
    print(f"bw_window_max_mhz = {max(row[3] for row in rows) / 1e6:.3f}")
    print(f"pm_window_min_deg = {min(row[4] for row in rows):.2f}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    if mode == "wake":
        return wake_bench(setup, runner, found, parameters)

    files = {"naplo_params": params_path, "naplo_band": band_path}
    check = equation_check(setup, found, parameters, icp_by_band)
    print(f"step_check_code = {found['lock_code']}")
    print(f"step_check_bw_mhz = {check['bandwidth'] / 1e6:.3f}")
    print(f"step_check_pm_deg = {check['margin']:.2f}")
    print(f"step_check_settled_ps = {check['settled'] * 1e12:.2f}")
    print(f"step_check_model_undershoot_pct = {check['undershoot'][0]:.2f}")
    print(f"step_check_equations_undershoot_pct = {check['undershoot'][1]:.2f}")
    print(f"step_check_model_half_ns = {check['half'][0] * 1e9:.1f}")
    print(f"step_check_equations_half_ns = {check['half'][1] * 1e9:.1f}")
    print(f"step_check_error_pct = {check['error']:.2f}")
    print(f"step_check_bound_pct = {EQUATION_BOUND:.1f}")
    if check["error"] > EQUATION_BOUND:
        raise blocks.BenchError(f"the model's step response departs from the loop equations by {check['error']:.1f}% "
                                f"of the step (bound {EQUATION_BOUND:g}%)")
    build = model_build(setup)
    colds = cold_runs(build, files, COLD_REFERENCES, "cold")
    for reference, result in colds.items():
        print(f"cold_start_{reference / 1e6:.0f}mhz_us = {result['time'] * 1e6:.3f}")
    print(f"cold_start_us = {max(result['time'] for result in colds.values()) * 1e6:.3f}")
    sweep = cold_runs(build, files, SWEEP, "sweep")
    low, high = window(vdd)
    voltages, points = [], []
    for reference, result in sweep.items():
        label = f"sweep_{reference / 1e6:.2f}mhz".replace(".", "p")
        if result["vctrl"] is None:
            print(f"{label}_locked = 0")
            voltages.append(np.nan)
            continue
        print(f"{label}_band = {result['band']}")
        print(f"{label}_vctrl_v = {result['vctrl']:.4f}")
        voltages.append(result["vctrl"])
        points.append((result["band"], result["vctrl"]))
    margin = loopcalc.window_margin(voltages, low, high) if np.all(np.isfinite(voltages)) else -1.0
    print(f"vctrl_margin_min_mv = {margin * 1e3:.1f}")

    # bandwidth and margin where the loop locks over 156 to 164 MHz: each band the search keeps, at its
    # locked tuning voltage, with the logic's pump code for that band
    rows = []
    for (code, vctrl), reference in zip(points, [r for r, v in zip(SWEEP, voltages) if np.isfinite(v)]):
        bandwidth, phase = loopcalc.crossover(loop_at(found, parameters, code, vctrl, icp_by_band[code]))
        rows.append((bandwidth, phase))
        label = f"sweep_{reference / 1e6:.2f}mhz".replace(".", "p")
        print(f"{label}_bw_mhz = {bandwidth / 1e6:.3f}")
        print(f"{label}_pm_deg = {phase:.2f}")
    if not rows:
        raise blocks.BenchError("no reference of the sweep locked")
    print(f"bw_min_mhz = {min(row[0] for row in rows) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(row[0] for row in rows) / 1e6:.3f}")
    print(f"pm_min_deg = {min(row[1] for row in rows):.2f}")
    for code, icp_code in icp_centring(found, parameters, points).items():
        print(f"icp_centred_band{code} = {icp_code}")
        for vctrl in [v for c, v in points if c == code]:
            bandwidth, _ = loopcalc.crossover(loop_at(found, parameters, code, vctrl, icp_code))
            print(f"icp_centred_band{code}_{vctrl:.3f}v_bw_mhz = {bandwidth / 1e6:.3f}".replace("0.", "0p", 1))
    relock = relock_runs(build, files, vdd)
    for length, phase, rail, time in relock:
        label = f"relock_{length * 1e6:g}us_phase{phase * 1e12:.0f}ps" + (f"_rail{rail:.2f}v" if rail >= 0 else "")
        print(f"{label.replace('.', 'p')}_us = {time * 1e6:.3f}")
    print(f"relock_us = {max(time for *_, time in relock) * 1e6:.3f}")

    # jitter budget at the 160 MHz lock point, at typical only, where the specification states it
    if mode == "model" and setup["name"] == "tt":
        code = found["lock_code"]
        if found["lock_vctrl"] is None:
            raise jitter.JitterError("160 MHz cannot lock inside the window, so the budget has no lock point")
        locked = loop_at(found, parameters, code, found["lock_vctrl"], icp_by_band[code])
        result = jitter.budget(setup, found, parameters, locked, icp_by_band[code])
        jitter.write_table(setup["folder"] / "phase_noise.csv", result)
        print("\n".join(jitter.report(result)))

    print(f"model_runs = {build.runs}")
    print(f"cpu_model_s = {build.cpu + check['cpu']:.1f}")
    failures = build.failures
    if mode == "loop":
        failures += compare_with_transistors(setup, found)
    print(f"assertion_failures = {failures}")
    return 0


def compare_with_transistors(setup, found):
    """The loop bench's transistor run and the model from the same preset and phase step. The model's pump
    is measured again at the preset's tuning voltage, where its share of the DC current differs."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop  # noqa: E402
    transistor_setup = loop.corner()
    out, transistor_runs = loop.figures(transistor_setup)
    step = transistor_runs["step"]
    code, vctrl, initial = step["code"], step["vctrl"], step["initial_error"]
    start = transistor_setup["starts"][(code, round(vctrl, 6))]
    runner = blocks.Runner(setup)
    text = blocks.balance_deck(setup, vctrl, found["feedback_count"], found["chain"]["latency"])
    balance = blocks.balance_figures(runner.run({"compare_balance": text})["compare_balance"], setup["vdd"])
    near = blocks.near_lock(runner, vctrl, found["feedback_count"], found["chain"]["latency"], balance,
                            name="compare_near")
    there = {**found, "balance": balance, "near": near, "pulse": pulse_tables(found["pump"], balance, near, vctrl)}
    files = dict(zip(("naplo_params", "naplo_band"),
                     write_files(setup["folder"], model_parameters(there, setup["vdd"]), there, name="compare")))
    # the model starts at the preset code and where its band table gives the frequency that the transistor
    # start run measured at the preset, because the table's few MHz of error would otherwise add a frequency
    # step to the phase step; the run from the preset voltage itself is printed beside it
    grid, row = found["grid"], found["table"][code]
    table_frequency = loopcalc.interpolate_inverse(grid, row, vctrl)
    corrected = vctrl + (start["frequency"] - table_frequency) / loopcalc.gain(grid, row, vctrl)
    settled = loop.waveform.settled(step["errors"])
    count = len(step["errors"]) if settled is None else min(len(step["errors"]), settled + 10)
    failures = 0
    results = {}
    for name, voltage in (("model", corrected), ("preset_voltage", vctrl)):
        times, errors, build = step_run(setup, files, code, blocks.pump_code.for_band(code), voltage, initial,
                                        cycles=count + 5, name=f"compare_{name}")
        failures += build.failures
        results[name] = loopcalc.largest_difference(errors[:count], step["errors"][:count], initial)
        np.savetxt(setup["folder"] / f"compare_{name}.csv",
                   np.column_stack([step["times"][:count] - step["times"][0], step["errors"][:count],
                                    errors[:count], step["filter_trace"][:count], build.c1[:count]]),
                   delimiter=",", header="time_s,transistor_error_s,model_error_s,transistor_c1_v,model_c1_v",
                   comments="")
    for name, cpu in transistor_setup["cpu"]:
        print(f"cpu_loop_{name}_s = {cpu:.0f}")
    for name, value in out.items():
        print(f"loop_{name} = {value:.6g}")
    print(f"cpu_compare_balance_s = {runner.cpu['compare_balance']:.1f}")
    print(f"compare_balance_ps = {balance['balance'] * 1e12:.1f}")
    print(f"compare_near_lock_zero_ps = {near['zero'] * 1e12:.1f}")
    for measured, gain in near["gains"].items():
        print(f"compare_pump_near_gain_code{measured}_ua = {gain * 1e6:.1f}")
    print(f"compare_pump_large_share_up = {there['pulse']['large_share'][0]:.4f}")
    print(f"compare_pump_large_share_dn = {there['pulse']['large_share'][1]:.4f}")
    print(f"compare_pump_knee_up_ps = {there['pulse']['knee'][0] * 1e12:.1f}")
    print(f"compare_pump_knee_dn_ps = {there['pulse']['knee'][1] * 1e12:.1f}")
    print(f"compare_code = {code}")
    print(f"compare_vctrl_v = {vctrl:.4f}")
    print(f"compare_table_error_mhz = {(table_frequency - start['frequency']) / 1e6:.2f}")
    print(f"compare_model_vctrl_v = {corrected:.4f}")
    print(f"compare_step_ps = {initial * 1e12:.2f}")
    print(f"compare_cycles = {count}")
    print(f"model_error_preset_voltage_pct = {results['preset_voltage']:.2f}")
    print(f"# locked and power_mw: loop bench runs at {transistor_setup['name']} on transistors "
          f"({', '.join(sorted(transistor_runs))}); model_error_pct: run 'step' against model run 'compare_model'")
    print(f"locked = {out['locked']:.0f}")
    print(f"power_mw = {out['power_mw']:.4f}")
    print(f"model_error_pct = {results['model']:.2f}")
    return failures


def oscillator_wake(setup, runner, found, code, vctrl, extra=None):
    """The oscillator woken and settled on a held tuning line at code and vctrl, with any extra decks run beside
    it: its wake figures (blocks.wake_figures), its settled frequency, and the extra runs' results."""
    decks = {"wake_oscillator": blocks.wake_deck(setup, vctrl, code),
             "wake_steady": blocks.steady_deck(setup, vctrl, code, found["common"]), **(extra or {})}
    results = runner.run(decks)
    settled = blocks.steady_frequency(results["wake_steady"])
    woken = blocks.wake_figures(results["wake_oscillator"], setup["vdd"], settled)
    return {**woken, "settled": settled}, results


# the model's own wake run goes on for 3 us, so that it relocks inside it
WAKE_MODEL_CYCLES = 480
WAKE_ALIGN_STEPS = 2


def wake_bench(setup, runner, found, parameters):
    """The transistor wake of benches/wake.py from the tuning voltage where the kept band locks 160 MHz, and the
    model woken from the same state, with and without what the oscillator's own wake run measured."""
    sys.path.insert(0, str(ROOT / "benches"))
    import wake  # noqa: E402
    vdd, folder = setup["vdd"], setup["folder"]
    code, table_vctrl = found["lock_code"], found["lock_vctrl"]
    if table_vctrl is None:
        raise blocks.BenchError("160 MHz cannot lock inside the window at this corner")
    grid, row = found["grid"], found["table"][code]
    gain = loopcalc.gain(grid, row, table_vctrl)

    # the oscillator woken and settled on a held tuning line, the tail's current against its gate, and the
    # leakage into the tuning line in standby
    low, high = window(vdd)
    oscillator, _ = oscillator_wake(setup, runner, found, code, table_vctrl, {
        "wake_tail": wake.tail_deck(setup, found["common"], vdd / 2, span=vdd / 2 - 0.25),
        "wake_hold": wake.hold_deck(setup, code)})
    settled = oscillator["settled"]
    tail = wake.read_tail(folder / "tail_dc.txt")
    # the transistors lock where the settled frequency meets the target; the model's table gives the target
    # at table_vctrl, which is therefore where the model starts
    lock_vctrl = table_vctrl + (TARGET - settled) / gain
    held = parameters["c1"] + float(np.interp(lock_vctrl, found["gate_points"], found["cg"]))
    # the standby entry took the wake's charge off C1, so that the wake brings it back to the locked voltage
    entry = oscillator["charge"] / held

    startup = wake.logic_parameter("STARTUP_CYCLES")
    plan = wake.timing(startup)
    top = wake.instrumented_top(folder)
    vectors = runner.run({"wake": wake.deck(setup, top, code, lock_vctrl - entry, plan)})["wake"]
    reversed_kick = abs(wake.landing_error(vectors, vdd)) < wake.LANDING_LEAST
    if reversed_kick:
        vectors = runner.run({"wake_reversed": wake.deck(setup, top, code, lock_vctrl - entry, plan,
                                                         reversed_kick=True)})["wake_reversed"]
    out, trace = wake.figures(vectors, tail, plan, vdd, gain)
    out["kick_reversed"] = int(reversed_kick)

    # the model from the same state, its restart phase set so that its first feedback edge falls with the
    # transistors', with the oscillator's wake figures and without them
    additions = {"wake_charge": oscillator["charge"], "wake_offset": oscillator["share"], "wake_tau": oscillator["tau"],
                 "tail_offset": oscillator["tail_share"], "tail_tau": oscillator["tail_tau"]}
    files = {"wake": dict(zip(("naplo_params", "naplo_band"),
                              write_files(folder, {**parameters, **additions}, found, name="wake"))),
             "plain": dict(zip(("naplo_params", "naplo_band"),
                               write_files(folder, {**parameters, "wake_charge": 0.0}, found, name="plain")))}
    starts = {"wake": table_vctrl - entry, "plain": table_vctrl}
    build = runs.Build(folder / "model_wake", "tb_wake", [runs.MODEL, ROOT / "model" / "tb_wake.sv"], "icarus")
    times = {key: trace[key] for key in ("wake", "release", "enable")}
    first_feedback = trace["feedback"][0]
    released = int(round((plan["stop"] - trace["release"]) / blocks.PERIOD))

    def model_run(name, kind, phase, cycles):
        path = build.folder / f"{name}.txt"
        build.run(name, {**files[kind], "naplo_powered": None, "naplo_vctrl0": f"{starts[kind]:.6f}",
                         "naplo_restart_phase": f"{phase:.6e}", "band": code, "icp": blocks.pump_code.for_band(code),
                         "ref_start": f"{plan['reference'] / PS:.4f}", "period": f"{blocks.PERIOD / PS:.4f}",
                         "cycles": cycles, **{key: f"{value / PS:.4f}" for key, value in times.items()},
                         "trace": path})
        return runs.read_trace(path)

    compared = {}
    for kind in ("wake", "plain"):
        phase = 0.0
        for step in range(WAKE_ALIGN_STEPS):
            trial = model_run(f"{kind}_align_{step}", kind, phase, released)
            feedback = trial["fb"][trial["fb"] > trace["release"]]
            if len(feedback) == 0:
                raise blocks.BenchError(f"the model ({kind}) gives no feedback edge after the release")
            phase += first_feedback - feedback[0]
        model = model_run(f"{kind}_run", kind, phase, released + WAKE_MODEL_CYCLES)
        model_times, model_errors = runs.errors_between(model, blocks.PERIOD, start=trace["release"])
        largest, pairs = runs.paired_difference(trace["times"], trace["errors"], model_times, model_errors)
        settle = loopcalc.settle_time(model_times, model_errors, runs.LOCK_WINDOW, since=trace["wake"])
        compared[kind] = {"phase": phase, "largest": largest, "pairs": pairs, "relock": settle,
                         "times": model_times, "errors": model_errors}
        np.savetxt(folder / f"wake_{kind}.csv", np.column_stack([model_times - trace["wake"], model_errors]),
                   delimiter=",", header="time_after_wake_s,model_error_s", comments="")
    np.savetxt(folder / "wake_transistors.csv",
               np.column_stack([trace["times"] - trace["wake"], trace["errors"], trace["charges"]]),
               delimiter=",", header="time_after_wake_s,phase_error_s,pump_charge_c", comments="")

    # the transistors' relock, when their run has settled (six cycles within 8 ps)
    transistor_relock = None
    if wake.waveform.settled(trace["errors"]) is not None:
        transistor_relock = loopcalc.settle_time(trace["times"], trace["errors"], runs.LOCK_WINDOW, since=trace["wake"],
                                                 tail=6)
    relock_build = model_build(setup)
    relocks = {kind: relock_runs(relock_build, files[kind], vdd, prefix=f"relock_{kind}") for kind in ("wake", "plain")}

    # leakage into the tuning line on hold: as the model takes it (pump with up set, filter and tank), and the
    # pump with the pfd idle and the filter with the tank apart
    pump = found["pump"]
    # the pump's grid need not fall on the window's edges, so the leakage is read from it across the window
    across = np.linspace(low, high, 61)
    model_leak = np.interp(across, pump["grid"], pump["leak"])
    worst = wake.worst(model_leak)
    held_pump = blocks.read_sweep(folder / "hold_pump.txt")
    held_load = blocks.read_sweep(folder / "hold_load.txt")

    for name, seconds in runner.cpu.items():
        if name.startswith("wake"):
            print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"wake_code = {code}")
    print(f"wake_table_vctrl_v = {table_vctrl:.4f}")
    print(f"wake_lock_vctrl_v = {lock_vctrl:.4f}")
    print(f"wake_standby_vctrl_v = {lock_vctrl - entry:.4f}")
    print(f"wake_entry_mv = {entry * 1e3:.2f}")
    print(f"wake_startup_cycles = {startup}")
    print(f"oscillator_start_ns = {oscillator['osc_start'] * 1e9:.2f}")
    print(f"oscillator_settled_ghz = {settled / 1e9:.5f}")
    print(f"oscillator_wake_charge_pc = {oscillator['charge'] * 1e12:.4f}")
    print(f"oscillator_wake_offset_ppm = {oscillator['share'] * 1e6:.1f}")
    print(f"oscillator_wake_tau_ns = {oscillator['tau'] * 1e9:.1f}")
    print(f"oscillator_tail_offset_ppm = {oscillator['tail_share'] * 1e6:.1f}")
    print(f"oscillator_tail_tau_ns = {oscillator['tail_tau'] * 1e9:.1f}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    if abs(trace["errors"][0]) < 1e-12:
        raise blocks.BenchError("the first phase error after the release is too small to scale the model's difference")
    for kind, result in compared.items():
        label = "" if kind == "wake" else "_plain"
        print(f"model{label}_restart_phase_ps = {result['phase'] * 1e12:.1f}")
        print(f"model{label}_compared_cycles = {result['pairs']}")
        print(f"model{label}_relock_us = {result['relock'] * 1e6:.3f}")
        print(f"model_difference{label}_ps = {result['largest'] * 1e12:.2f}")
        print(f"model_difference{label}_pct = {100 * result['largest'] / abs(trace['errors'][0]):.1f}")
    if transistor_relock is None or not np.isfinite(transistor_relock):
        print("transistor_relock_reached = 0")
    else:
        print("transistor_relock_reached = 1")
        print(f"transistor_relock_us = {transistor_relock * 1e6:.3f}")
    for kind, episodes in relocks.items():
        label = "" if kind == "wake" else "_plain"
        print(f"relock{label}_us = {max(time for *_, time in episodes) * 1e6:.3f}")
    print(f"hold_leak_lock_na = {float(np.interp(lock_vctrl, pump['grid'], pump['leak'])) * 1e9:.3f}")
    leaks = {"": (across, model_leak), "_pump": held_pump, "_tank": held_load}
    for label, (voltages, currents) in leaks.items():
        print(f"hold_leak{label}_into_vctrl_na = {wake.worst(currents) * 1e9:.3f}")
        print(f"hold_leak{label}_at_v = {voltages[np.argmax(np.abs(currents))]:.3f}")
        print(f"hold_leak{label}_na = {abs(wake.worst(currents)) * 1e9:.3f}")
    # volts in 1 ms, in mV
    print(f"hold_drift_1ms_mv = {worst / held * 1e-3 * 1e3:.2f}")
    cpu = sum(runner.cpu.values()) + build.cpu + relock_build.cpu
    print(f"cpu_model_s = {build.cpu + relock_build.cpu:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    failures = build.failures + relock_build.failures
    print(f"assertion_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "model"))
    except (blocks.BenchError, loopcalc.LoopError, runs.RunError, blocks.waveform.WaveformError,
            blocks.pump_code.TableError, jitter.JitterError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
