#!/usr/bin/env python3
"""Reference spur: the pump bench locked at the corner's tuning voltage, and the loaded oscillator's gain there."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_code  # noqa: E402
import spice_run  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError, band_sources, corner  # noqa: E402

REFERENCE = 160e6
TARGET = 32 * REFERENCE
PERIOD = 1 / REFERENCE
SWEPT_CODES = (0, 8, 16, 24, 31)
START = 6e-9  # oscillator start-up before the first reading of the stepped run
SEGMENT = 3.5e-9  # one band code in the stepped run
SHORT = 5e-9  # a run at one code, started at the tank's mean level found by the stepped run
READ = 2.5e-9  # frequency read over the end of each segment
KICK = 0.3  # differential start of the tank, V
TANK_GUESS = 0.5  # tank's mean level for the stepped run, V
TUNING_POINTS = (0.06, 0.12)  # first two points above vdd/2, V; the kept band locks in between at the corners
NEAR = 0.03  # a lock point this far outside the two points gets a third point of its own, V
MAX_STEP = 1 / TARGET / 50
ROOT = Path(__file__).resolve().parents[1]


def fundamental(time, value, frequency, start, cycles):
    """Amplitude of the component of value at frequency over whole cycles from start (trapezoidal Fourier sum)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise BenchError("time and value must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must rise")
    if cycles < 1 or int(cycles) != cycles:
        raise BenchError(f"a whole number of cycles is needed, not {cycles}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the window {start:.4e} to {stop:.4e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    if np.max(np.diff(t)) > 0.05 / frequency:
        raise BenchError("the waveform is sampled too coarsely for its fundamental")
    v = v - np.trapezoid(v, t) / (stop - start)
    phasor = np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t) * 2 / (stop - start)
    return float(abs(phasor))


def spur_dbc(gain, amplitude, reference=REFERENCE):
    """Narrowband FM sideband of a tuning-line tone of amplitude (V) at reference (Hz) through gain (Hz/V)."""
    if amplitude <= 0 or gain == 0:
        raise BenchError("a spur needs a ripple and a gain")
    return 20 * math.log10(abs(gain) * amplitude / (2 * reference))


def band_code(frequencies, codes=SWEPT_CODES, target=TARGET):
    """Largest code whose frequency at vdd/2 is at or above the target, from a few measured codes.

    This is the code that the logic's search keeps. Frequency must fall with the code.
    """
    codes, frequencies = np.asarray(codes, float), np.asarray(frequencies, float)
    if len(codes) != len(frequencies) or len(codes) < 2:
        raise BenchError("one frequency for each code, two codes or more")
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError(f"frequency does not fall with the band code: {frequencies}")
    every = np.arange(int(codes[0]), int(codes[-1]) + 1)
    estimate = np.interp(every, codes, frequencies)
    above = every[estimate >= target]
    if len(above) == 0:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz at vdd/2")
    return int(above.max())


def crossing(points, target=TARGET):
    """Tuning voltage for the target frequency and the gain, from the secant of two (vctrl, frequency) points."""
    (v0, f0), (v1, f1) = points
    if v1 == v0 or f1 == f0:
        raise BenchError(f"no tuning gain between {v0:.3f} and {v1:.3f} V")
    gain = (f1 - f0) / (v1 - v0)
    return v0 + (target - f0) / gain, gain


def simulate(setup, name, text, runs, raw=True):
    """Run a deck in the bench's folder; raw=False leaves the raw file to the deck's own write command."""
    log, cpu = spice_run.batch(setup["folder"], name, text, raw)
    runs.append(cpu)
    return log


def oscillator(setup, name, steps, vctrl, stop, runs, tank):
    """Frequency at the end of each band step and the tank's mean level over the last reading.

    The whole top is loaded as in lock, with the pump on hold. The tank starts at the mean level that it
    oscillates about, because the coupling capacitors of the varactors would otherwise carry the
    difference and the gate nodes would take over 10 ns to recover through their bias resistors.
    """
    vdd = setup["vdd"]
    gates = " ".join(f"v(xpll.xtank.{node})={vctrl:.6f}" for node in ("glp", "gln", "ghp", "ghn"))
    text = "\n".join([
        "naplo oscillator loaded as in lock, tuning line held by the filter",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        f'.include "{ROOT / "blocks" / "naplo_pll.spice"}"',
        "vdd vdd 0 {vdd}",
        "vrefsource refsource 0 0",
        "rref refsource ref 200",
        *band_sources(steps, vdd),
        *[f"vs{bit} s{bit} 0 0" for bit in range(3)],
        "vpdbias pdbias 0 0",
        "vpd pdn 0 0",
        f"vhold hold 0 {vdd:g}",
        "vpreset preset 0 0",
        f"vdivrst divrst 0 pwl(0 {vdd:g} 2n {vdd:g} 2.05n 0)",
        f"voe outen 0 {vdd:g}",
        "vpeclr peclr 0 0",
        "xpll vdd 0 ref outp outn fb fb2 b0 b1 b2 b3 b4 s0 s1 s2 pdbias pdn hold preset divrst outen pe peclr naplo_pll",
        "xloadp outp 0 cparasitic c=100f",
        "xloadn outn 0 cparasitic c=100f",
        "xwirep outp 0 cparasitic c=40f",
        "xwiren outn 0 cparasitic c=40f",
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlpf.mid)={vctrl:.6f} {gates} "
        f"v(xpll.tankp)={tank + KICK:.4f} v(xpll.tankn)={tank - KICK:.4f}",
        # 1 Gohm from every node to ground: the dividers' symmetric DC point, from which Newton does not
        # converge at some tank levels with the synchroniser behind them, is left; 1.2 nA at most a node, and
        # over a run the held tuning line moves by microvolts
        ".options method=trap rshunt=1e9",
        ".save v(xpll.tankp) v(xpll.tankn)",
        f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        ".end",
        "",
    ])
    simulate(setup, name, text, runs)
    vectors = waveform.read_raw(setup["folder"] / f"{name}.raw")
    (setup["folder"] / f"{name}.raw").unlink()
    positive, negative = waveform.vector(vectors, "xpll.tankp"), waveform.vector(vectors, "xpll.tankn")
    edges = waveform.crossings(vectors["time"], positive - negative, 0.0)
    ends = [time for time, _ in steps[1:]] + [stop]
    found = []
    for end in ends:
        window = edges[(edges > end - READ) & (edges < end)]
        if len(window) < 8:
            raise BenchError(f"the oscillator is not running before {end * 1e9:.1f} ns in {name}")
        found.append(waveform.frequency(window))
    time = vectors["time"]
    last = time >= stop - READ
    level = np.trapezoid((positive[last] + negative[last]) / 2, time[last]) / (time[last][-1] - time[last][0])
    return found, float(level)


def tuning(setup, runs):
    """Band code that the search keeps, the tuning voltage for 5.12 GHz and the gain there."""
    middle = setup["vdd"] / 2
    steps = [(0.0 if index == 0 else START + (index - 1) * SEGMENT, code) for index, code in enumerate(SWEPT_CODES)]
    swept, tank = oscillator(setup, "codes", steps, middle, START + (len(SWEPT_CODES) - 1) * SEGMENT, runs,
                             TANK_GUESS)
    code = band_code(swept)
    low, high = 0.3, setup["vdd"] - 0.3
    single = lambda name, vctrl: oscillator(setup, name, [(0.0, code)], vctrl, SHORT, runs, tank)[0][0]
    near = [(vctrl, single(f"tune_{index}", vctrl)) for index, vctrl in enumerate(middle + step for step in TUNING_POINTS)]
    estimate, _ = crossing(near)
    if not near[0][0] - NEAR <= estimate <= near[1][0] + NEAR:
        # the gain is read between the lock point and the nearer of the first two
        estimate = float(np.clip(estimate, low, high))
        closer = min(near, key=lambda point: abs(point[0] - estimate))
        near = sorted([closer, (estimate, single("tune_2", estimate))])
    lock, gain = crossing(near)
    if not low <= lock <= high:
        raise BenchError(f"band {code} reaches 5.12 GHz at {lock:.3f} V, outside the window {low} to {high:.2f} V")
    return code, lock, gain, swept, near, tank


def locked_pump(setup, code, lock, runs):
    """The pump bench's own deck and search, started at this lock voltage with the pump code that the logic sets
    for this band; the last run's waveform is kept."""
    deck = (ROOT / "benches" / "pump.sp").read_text()
    selected = pump_code.for_band(code)
    for bit in range(3):
        level = "{vdd}" if selected >> bit & 1 else "0"
        deck, count = re.subn(rf"(?m)^vsel{bit} sel{bit} 0 .*$", f"vsel{bit} sel{bit} 0 {level}", deck)
        if count != 1:
            raise BenchError(f"the pump bench has no single source vsel{bit}")
    begin = deck.index("* tuning voltage where the loop locks")
    end = deck.index("alterparam vlock")
    deck = deck[:begin] + f'set locks = "{lock:.6f}"\n' + deck[end:]
    deck = deck.replace(".endc", "write locked.raw v(vctrl) v(ref)\n.endc")
    lines = deck.split("\n")
    text = "\n".join([lines[0], f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"', *lines[1:]])
    log = simulate(setup, "locked", text, runs, raw=False)
    figures = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log))
    for name in ("spe_ps", "delay_c_ps"):
        if name not in figures:
            raise BenchError(f"the locked pump run printed no {name}")
    vectors = waveform.read_raw(setup["folder"] / "locked.raw")
    (setup["folder"] / "locked.raw").unlink()
    time = vectors["time"]
    reference = waveform.crossings(time, waveform.vector(vectors, "ref"), setup["vdd"] / 2)
    if len(reference) < 3:
        raise BenchError("the locked run has fewer than three reference edges")
    # whole cycles from half a period before the second reference edge, as the pump bench counts charge
    amplitude = fundamental(time, waveform.vector(vectors, "vctrl"), REFERENCE, reference[1] - PERIOD / 2, 2)
    return float(figures["spe_ps"]), amplitude


def main():
    setup = corner()
    runs = []
    code, lock, gain, swept, near, tank = tuning(setup, runs)
    spe, amplitude = locked_pump(setup, code, lock, runs)
    for swept_code, frequency in zip(SWEPT_CODES, swept):
        print(f"f_code{swept_code}_mid_ghz = {frequency / 1e9:.4f}")
    print(f"band_code = {code}")
    print(f"pump_code = {pump_code.for_band(code)}")
    print(f"tank_level_v = {tank:.4f}")
    for index, (vctrl, frequency) in enumerate(near):
        print(f"gain_point{index}_v = {vctrl:.4f}")
        print(f"gain_point{index}_ghz = {frequency / 1e9:.5f}")
    print(f"vctrl_lock_v = {lock:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"spe_at_lock_ps = {spe:.2f}")
    print(f"ripple_fundamental_uv = {amplitude * 1e6:.2f}")
    print(f"cpu_s = {sum(runs):.0f}")
    print(f"spur_dbc = {spur_dbc(gain, amplitude):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, pump_code.TableError) as problem:
        print(f"spur bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
