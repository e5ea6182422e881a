#!/usr/bin/env python3
"""Closed loop of NAPLO on transistors at one corner: preset, phase step, settling and lock."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

REFERENCE = 160e6
DIVIDE = 32
TARGET = REFERENCE * DIVIDE
PERIOD = 1 / REFERENCE
INITIAL_ERROR = 200e-12
RELEASE = 25e-9  # divider reset released once the oscillator has started
SETTLE_CYCLES = 100  # reference cycles after the first edge: settling and its slow tail, then the judged 20
START = 12e-9  # oscillator start-up before a frequency is read
SEGMENT = 4e-9  # one band code in the stepped oscillator run
SWEPT_CODES = (0, 8, 16, 24, 31)
JUDGED_CYCLES = 20
MAX_STEP = 1 / TARGET / 50
ICP_CODE = 4
ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class BenchError(Exception):
    pass


def corner():
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ.get("SIGNOFF_DIR", ".")), "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None


def deck(setup, *, code, vctrl, hold, release, reference_start, stop, saved):
    """The whole loop with its bench around it."""
    vdd = setup["vdd"]
    steps = code if isinstance(code, list) else [(0.0, code)]
    icp = [(ICP_CODE >> bit) & 1 for bit in range(3)]
    level = lambda on: f"{vdd * on:g}"
    reference = "0" if reference_start is None else (
        f"pulse(0 {vdd:g} {reference_start:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})")
    lines = [
        "naplo closed loop",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        f'.include "{ROOT / "blocks" / "naplo_pll.spice"}"',
        f'.include "{STANDARD_CELLS}"',
        "vdd vdd 0 {vdd}",
        "",
        "* reference through 200 ohm with 50 ps edges",
        f"vref refsource 0 {reference}",
        "rref refsource ref 200",
        "",
        "* controls that the logic drives",
        *[f"vb{bit} b{bit} 0 {band_source(steps, bit, vdd)}" for bit in range(5)],
        *[f"vs{bit} s{bit} 0 {level(value)}" for bit, value in enumerate(icp)],
        "vpdbias pdbias 0 0",
        "vpd pdn 0 0",
        f"vhold hold 0 {level(hold)}",
        "vpreset preset 0 0",
        f"vdivrst divrst 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 50e-12:.6e} 0)" if release
        else f"vdivrst divrst 0 {vdd:g}",
        f"voe outen 0 {level(1)}",
        "vpeclr peclr 0 0",
        "",
        "xpll vdd 0 ref outp outn fb fb2 b0 b1 b2 b3 b4 s0 s1 s2 pdbias pdn hold preset divrst outen pe peclr naplo_pll",
        "",
        "* output load: 100 fF per side and 200 um of wire",
        "xloadp outp 0 cparasitic c=100f",
        "xloadn outn 0 cparasitic c=100f",
        "xwirep outp 0 cparasitic c=40f",
        "xwiren outn 0 cparasitic c=40f",
        "",
        "* the logic's synchroniser takes pe on fb2",
        "xsync pe fb2 vdd pesync pesyncb vdd 0 sg13g2_dfrbp_1",
        "",
        "* preset tuning voltage, and a 20 mV imbalance that starts the oscillator",
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlpf.mid)={vctrl:.6f} v(xpll.tankp)=0.61 v(xpll.tankn)=0.59",
        ".options method=trap",
        f".save {' '.join(saved)}",
        f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def band_source(steps, bit, vdd):
    """A band bit as a constant, or as a staircase with 50 ps edges for a stepped run."""
    levels = [((code >> bit) & 1) * vdd for _, code in steps]
    if len(steps) == 1:
        return f"{levels[0]:g}"
    points = [f"0 {levels[0]:g}"]
    for (time, _), before, after in zip(steps[1:], levels, levels[1:]):
        points.append(f"{time:.6e} {before:g} {time + 50e-12:.6e} {after:g}")
    return f"pwl({' '.join(points)})"


def simulate(setup, name, text):
    folder = setup["folder"]
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = re.search(r"(?im)^(error|fatal)\b.*|timestep too small.*|simulation\(s\) aborted", text)
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {name}: {failed[0] if failed else 'exit ' + str(result.returncode)}")
    vectors = waveform.read_raw(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()
    return vectors, cpu


def tank_edges(vectors):
    difference = waveform.vector(vectors, "xpll.tankp") - waveform.vector(vectors, "xpll.tankn")
    return waveform.crossings(vectors["time"], difference, 0.0)


def oscillator(setup, steps, vctrl, runs, stop):
    """Frequency over the last 2.5 ns before each step ends, oscillator loaded as in the loop, pump on hold."""
    text = deck(setup, code=steps, vctrl=vctrl, hold=1, release=None, reference_start=None, stop=stop,
                saved=["v(xpll.tankp)", "v(xpll.tankn)"])
    vectors, cpu = simulate(setup, f"oscillator_{len(runs)}", text)
    runs.append(cpu)
    edges = tank_edges(vectors)
    ends = [time for time, _ in steps[1:]] + [stop]
    found = []
    for end in ends:
        window = edges[(edges > end - 2.5e-9) & (edges < end)]
        if len(window) < 8:
            raise BenchError(f"the oscillator is not running before {end * 1e9:.1f} ns at vctrl {vctrl:.3f} V")
        found.append(waveform.frequency(window))
    return found


def preset(setup, runs):
    """Band code and tuning voltage for the target from short runs of the loaded oscillator.

    The code is the largest whose frequency at vdd/2 is at or above the target, as the logic's search keeps it,
    interpolated from a stepped run; the tuning voltage then comes from secants at that code.
    """
    middle = setup["vdd"] / 2
    steps = [(0.0 if index == 0 else START + (index - 1) * SEGMENT, code) for index, code in enumerate(SWEPT_CODES)]
    swept = oscillator(setup, steps, middle, runs, START + (len(SWEPT_CODES) - 1) * SEGMENT)
    if any(later >= earlier for earlier, later in zip(swept, swept[1:])):
        raise BenchError(f"frequency does not fall with the band code: {swept}")
    codes = np.arange(32)
    estimate = np.interp(codes, SWEPT_CODES, swept)
    code = int(codes[estimate >= TARGET].max()) if np.any(estimate >= TARGET) else 0
    low, high = 0.3, setup["vdd"] - 0.3
    points = []
    for vctrl in (middle, middle + 0.1):
        points.append((vctrl, oscillator(setup, [(0.0, code)], vctrl, runs, START + 3e-9)[0]))
    for _ in range(2):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise BenchError(f"no tuning gain at code {code}")
        guess = float(np.clip(v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0), low, high))
        points.append((guess, oscillator(setup, [(0.0, code)], guess, runs, START + 3e-9)[0]))
        if abs(points[-1][1] - TARGET) < 2e6:
            break
    vctrl, frequency = points[-1]
    gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    return code, vctrl, frequency, gain, swept


def main():
    setup = corner()
    runs = []
    code, vctrl, frequency, gain, swept = preset(setup, runs)

    # first feedback edge after the divider's release, with no reference yet
    saved = ["v(ref)", "v(fb)", "v(xpll.tankp)", "v(xpll.tankn)", "v(xpll.vctrl)", "i(vdd)"]
    text = deck(setup, code=code, vctrl=vctrl, hold=0, release=RELEASE, reference_start=None,
                stop=RELEASE + 2 * PERIOD, saved=saved)
    vectors, cpu = simulate(setup, "start", text)
    runs.append(cpu)
    feedback = waveform.crossings(vectors["time"], waveform.vector(vectors, "fb"), setup["vdd"] / 2)
    feedback = feedback[feedback > RELEASE]
    if len(feedback) == 0:
        raise BenchError("no feedback edge after the divider's release")
    # the 50 ps source edge and the 200 ohm reach mid-swing about 35 ps after the pulse starts
    reference_start = feedback[0] - INITIAL_ERROR - 35e-12

    stop = reference_start + SETTLE_CYCLES * PERIOD
    text = deck(setup, code=code, vctrl=vctrl, hold=0, release=RELEASE, reference_start=reference_start,
                stop=stop, saved=saved)
    vectors, cpu = simulate(setup, "loop", text)
    runs.append(cpu)

    time = vectors["time"]
    half = setup["vdd"] / 2
    reference = waveform.crossings(time, waveform.vector(vectors, "ref"), half)
    feedback = waveform.crossings(time, waveform.vector(vectors, "fb"), half)
    times, errors = waveform.phase_errors(reference, feedback, PERIOD)
    result = waveform.judge_lock(times, errors, tank_edges(vectors), TARGET, JUDGED_CYCLES)

    window = time >= times[-JUDGED_CYCLES - 1]
    supply = -waveform.vector(vectors, "i(vdd)")[window]
    power = setup["vdd"] * np.trapezoid(supply, time[window]) / (time[window][-1] - time[window][0])
    tuning = waveform.vector(vectors, "xpll.vctrl")

    sampled = np.interp(times, time, tuning)
    np.savetxt(setup["folder"] / "vctrl.csv", np.column_stack([times - times[0], sampled]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    np.savetxt(setup["folder"] / "phase_error.csv", np.column_stack([times - times[0], errors]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    for swept_code, swept_frequency in zip(SWEPT_CODES, swept):
        print(f"f_code{swept_code}_mid_ghz = {swept_frequency / 1e9:.4f}")
    print(f"band_code = {code}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settled_error_ps = {result.mean_error * 1e12:.2f}")
    print(f"settled_spread_ps = {result.spread * 1e12:.2f}")
    print(f"frequency_error_ppm = {result.frequency_ppm:.2f}")
    if np.isfinite(result.lock_time):
        print(f"lock_time_us = {result.lock_time * 1e6:.3f}")
    print(f"vctrl_final_v = {tuning[-1]:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {sum(runs):.0f}")
    print(f"locked = {int(result.locked)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
