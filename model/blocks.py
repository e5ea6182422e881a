"""Block measurements of NAPLO at one corner, the parameters of the real-number model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump_code  # noqa: E402
import spice_run  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError, band_sources, corner, read_sweep  # noqa: E402

REFERENCE = 160e6
PERIOD = 1 / REFERENCE
DIVIDE = 32
MAX_STEP = 4e-12  # 50 steps a cycle at 5 GHz
SEGMENT = 1.4e-9  # one band code in a stepped oscillator run
SETTLE = 0.5e-9  # of which the first part is left to settle
START = 2.5e-9  # start of a stepped run
CHECK_CODE = 12
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CURVE_CODES = (0, 10, 21, 31)


def header(setup, title):
    return [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"', ""]


class Runner:
    """ngspice runs, two at a time, with their CPU seconds."""

    def __init__(self, setup, jobs=2):
        self.setup = setup
        self.jobs = jobs
        self.cpu = {}

    def run(self, decks):
        """decks: {name: text}. Returns {name: vectors} and fails on any ngspice error."""
        folder = self.setup["folder"]
        pending = list(decks.items())
        running = {}
        results = {}
        while pending or running:
            while pending and len(running) < self.jobs:
                name, text = pending.pop(0)
                (folder / f"{name}.sp").write_text(text)
                with open(folder / f"{name}.log", "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"], cwd=folder,
                                               stdout=log, stderr=subprocess.STDOUT)
                running[process.pid] = (name, process)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            name, process = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu[name] = usage.ru_utime + usage.ru_stime
            results[name] = self._finish(name, process.returncode)
        return results

    def _finish(self, name, code):
        folder = self.setup["folder"]
        text = (folder / f"{name}.log").read_text(errors="replace")
        spice_run.check(name, text, code)
        raw = folder / f"{name}.raw"
        vectors = waveform.read_raw(raw) if raw.is_file() else {}
        if raw.is_file():
            raw.unlink()
        return vectors


def oscillator_core(setup, steps, vctrl, enable="vdd", chain=False):
    """Core, tank and coil, loaded by the divider and gate inputs as in naplo_pll."""
    vdd = setup["vdd"]
    lines = [
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "vpd pd 0 0",
        "xbias vddl 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "xw_ib_cml ib_cml 0 cparasitic c=20f",
        "xw_ib_gate ib_gate 0 cparasitic c=30f",
        "xw_ib_tail ib_tail 0 cparasitic c=30f",
        f"vctrl vctrl 0 {vctrl:.6f}",
        *band_sources(steps, vdd),
        "xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core",
        "xcoil tankp tankn ct 0 naplo_coil",
        "xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank",
        "xw_tankp tankp 0 cparasitic c=8f",
        "xw_tankn tankn 0 cparasitic c=8f",
        "xdiv2 vddl 0 tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml",
        "xw_d2ip d2ip 0 cparasitic c=4f",
        "xw_d2in d2in 0 cparasitic c=4f",
        "xw_d2qp d2qp 0 cparasitic c=12f",
        "xw_d2qn d2qn 0 cparasitic c=12f",
        "xdiv4 vddl 0 d2ip d2in d4 d4clk pd naplo_div2tspc",
        "xw_d4 d4 0 cparasitic c=12f",
        "xw_d4clk d4clk 0 cparasitic c=6f",
        "xw_en_s en_s 0 cparasitic c=10f",
        "xw_en_sb en_sb 0 cparasitic c=10f",
    ]
    if chain:
        lines += [
            "xdiv8 vddl 0 d4 divrst fb fb2 naplo_div8",
            "xw_fb fb 0 cparasitic c=30f",
            "xw_fb2 fb2 0 cparasitic c=30f",
            "* input pins of the pfd and the logic",
            "xpinfb fb 0 cparasitic c=3f",
            "xpinfb2 fb2 0 cparasitic c=3f",
            "xsync vddl 0 d4clk d4 en en_s en_sb pd naplo_sync",
            "xgate vddl 0 tankp tankn d2qp d2qn en_s en_sb gp gn ib_gate pd naplo_gate",
            "xw_gp gp 0 cparasitic c=6f",
            "xw_gn gn 0 cparasitic c=6f",
            "xobuf vddl 0 gp gn outp outn ib_obuf pd naplo_obuf",
            "xw_ib_obuf ib_obuf 0 cparasitic c=40f",
            "xloadp outp 0 cparasitic c=140f",
            "xloadn outn 0 cparasitic c=140f",
        ]
    else:
        lines += [
            "* the divide-by-8's input, and the output buffer's input on the gate",
            "xd4load d4 0 cparasitic c=6f",
            f"xsync vddl 0 d4clk d4 {enable} en_s en_sb pd naplo_sync",
            "xgate vddl 0 tankp tankn d2qp d2qn en_s en_sb gp gn ib_gate pd naplo_gate",
            "xw_gp gp 0 cparasitic c=26f",
            "xw_gn gn 0 cparasitic c=26f",
        ]
    return lines


def tank_frequencies(vectors, windows):
    """Mean frequency and amplitude of the tank over each (start, stop) window."""
    time_axis = vectors["time"]
    difference = waveform.vector(vectors, "tankp") - waveform.vector(vectors, "tankn")
    edges = waveform.crossings(time_axis, difference, 0.0)
    found = []
    for start, stop in windows:
        inside = edges[(edges > start) & (edges < stop)]
        if len(inside) < 4:
            raise BenchError(f"the oscillator is not running between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        span = (time_axis > inside[0]) & (time_axis < inside[-1])
        found.append((waveform.frequency(inside), 0.5 * (difference[span].max() - difference[span].min())))
    return found


def swing_start(common):
    # the coupling capacitors are charged at the tank's common level in oscillation, so the gate nodes
    # start where the swing leaves them; 20 mV across the coil starts the oscillation
    return [f".ic v(tankp)={common + 0.01:.4f} v(tankn)={common - 0.01:.4f}"]


def stepped_deck(setup, vctrl, codes, common):
    steps = [(0.0 if index == 0 else START + index * SEGMENT, code) for index, code in enumerate(codes)]
    stop = START + len(codes) * SEGMENT
    lines = header(setup, f"naplo oscillator, band codes stepped at vctrl {vctrl:.3f} V")
    lines += oscillator_core(setup, steps, vctrl)
    lines += swing_start(common)
    lines += [".options method=trap", ".save v(tankp) v(tankn)",
              f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}", ".end", ""]
    windows = [(START + index * SEGMENT + SETTLE, START + (index + 1) * SEGMENT) for index in range(len(codes))]
    return "\n".join(lines), windows


def band_table(measured, vctrl_points, middle, grid):
    """Band table on grid: every code measured at the middle, the tuning curve's shape in 1/f^2
    interpolated linearly in code between CURVE_CODES, monotone cubic in vctrl."""
    points = sorted(vctrl_points)
    shape = {}
    for code in CURVE_CODES:
        inverse = np.array([measured[(code, round(v, 6))][0] ** -2 for v in points])
        shape[code] = inverse - measured[(code, round(middle, 6))][0] ** -2
    table = np.zeros((32, len(grid)))
    for code in range(32):
        upper = min(c for c in CURVE_CODES if c >= code)
        lower = max(c for c in CURVE_CODES if c <= code)
        weight = 0.0 if upper == lower else (code - lower) / (upper - lower)
        delta = (1 - weight) * shape[lower] + weight * shape[upper]
        base = measured[(code, round(middle, 6))][0] ** -2
        table[code] = 1 / np.sqrt(base + monotone_cubic(points, delta, grid))
    return table


def monotone_cubic(x, y, at):
    """Fritsch-Carlson interpolation, extended linearly beyond the ends."""
    x, y, at = np.asarray(x, float), np.asarray(y, float), np.asarray(at, float)
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise BenchError("monotone_cubic needs two or more rising points")
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros(len(x))
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    out = np.empty(len(at))
    for index, value in enumerate(at):
        if value <= x[0]:
            out[index] = y[0] + d[0] * (value - x[0])
        elif value >= x[-1]:
            out[index] = y[-1] + d[-1] * (value - x[-1])
        else:
            k = min(int(np.searchsorted(x, value)) - 1, len(x) - 2)
            t = (value - x[k]) / h[k]
            out[index] = ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h[k] * m[k]
                          + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h[k] * m[k + 1])
    return out


def chain_deck(setup, vctrl, code, common):
    """Oscillator with the whole feedback divider and the output path: divider delays, restart and gate delay."""
    vdd = setup["vdd"]
    release, enable, stop = 2.5e-9, 2.8e-9, 9.0e-9
    lines = header(setup, "naplo oscillator with divider and output path")
    lines += oscillator_core(setup, [(0.0, code)], vctrl, chain=True)
    lines += swing_start(common)
    lines += [
        "* divider reset and output enable from the logic, through 200 ohm with 50 ps edges",
        f"vrst rstsource 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)",
        "rrst rstsource divrst 200",
        f"ven ensource 0 pwl(0 0 {enable:.4e} 0 {enable + 50e-12:.4e} {vdd:g})",
        "ren ensource en 200",
        ".options method=trap",
        ".save v(tankp) v(tankn) v(d2ip) v(d2in) v(d4clk) v(d4) v(fb) v(fb2) v(divrst) v(en) v(outp) v(outn)",
        f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}", ".end", ""]
    return "\n".join(lines), release, enable


def last_before(edges, moment, what):
    earlier = edges[edges < moment]
    if len(earlier) == 0:
        raise BenchError(f"no {what} edge before {moment * 1e9:.3f} ns")
    return earlier[-1]


def chain_figures(vectors, vdd, release, enable):
    """Tank to fb delay stage by stage, fb to fb2, the restart after div_rst and the gate's enable delay."""
    time_axis = vectors["time"]
    half = vdd / 2
    get = lambda name: waveform.vector(vectors, name)
    tank = get("tankp") - get("tankn")
    cml = get("d2ip") - get("d2in")
    fb = waveform.crossings(time_axis, get("fb"), half)
    fb = fb[fb > release]
    if len(fb) == 0:
        raise BenchError("no fb edge after the release of div_rst")
    clock = waveform.crossings(time_axis, get("d4clk"), half)
    d4 = waveform.crossings(time_axis, get("d4"), half)
    cml_falls = waveform.crossings(time_axis, cml, 0.0, rising=False)
    tank_falls = waveform.crossings(time_axis, tank, 0.0, rising=False)
    tank_rises = waveform.crossings(time_axis, tank, 0.0)
    # the same launching edges as the divider bench: tank fall, cml fall, converter, tspc, divide-by-8
    t_in = last_before(d4, fb[0], "d4")
    t_clock = last_before(clock, t_in, "converter")
    t_cml = last_before(cml_falls, t_clock, "cml")
    t_tank = last_before(tank_falls, t_cml, "tank")
    fb2 = waveform.crossings(time_axis, get("fb2"), half)
    fb2 = np.concatenate([fb2, waveform.crossings(time_axis, get("fb2"), half, rising=False)])
    fb2 = np.sort(fb2[fb2 > release])
    if len(fb2) == 0:
        raise BenchError("fb2 does not toggle after the release of div_rst")
    t_release = waveform.crossings(time_axis, get("divrst"), half, rising=False)
    t_release = t_release[t_release > release - 1e-9][0]
    first_d4 = d4[d4 > t_release][0]
    frequency = waveform.frequency(tank_rises[(tank_rises > release) & (tank_rises < fb[0])])
    t_enable = waveform.crossings(time_axis, get("en"), half)[0]
    outputs = waveform.crossings(time_axis, get("outp") - get("outn"), 0.0)
    outputs = outputs[outputs > t_enable]
    if len(outputs) == 0:
        raise BenchError("the output gate does not open after out_en")
    delay = fb[0] - t_tank
    return {
        "div_delay": delay,
        "div2_delay": fb2[0] - t_tank,
        # oscillator cycles from the first d4 edge after the release to the cycle that launches fb
        "div_restart": (t_tank - first_d4) * frequency,
        "restart_s": fb[0] - t_release,
        "gate_delay": outputs[0] - t_enable,
        "frequency": frequency,
        "stages": (t_cml - t_tank, t_clock - t_cml, t_in - t_clock, fb[0] - t_in),
        "latency": fb[0] - t_in,
    }


def startup_deck(setup, vctrl, code):
    """Oscillator start after pd, from a kick of the size of the tank's thermal noise (about 60 uV)."""
    vdd = setup["vdd"]
    release, stop = 0.5e-9, 25e-9
    lines = header(setup, "naplo oscillator start-up after power-down")
    lines += oscillator_core(setup, [(0.0, code)], vctrl)
    lines[lines.index("vpd pd 0 0")] = f"vpd pd 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)"
    lines += [f"ikick tankn tankp pulse(0 0.6u {release + 0.1e-9:.4e} 10p 10p 100p 1)",
              ".options method=trap", ".save v(tankp) v(tankn) i(vctrl)",
              f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}", ".end", ""]
    return "\n".join(lines), release


def startup_time(vectors, release):
    """Time from pd's release until the tank's envelope first reaches 90% of its final amplitude."""
    time_axis = vectors["time"]
    difference = waveform.vector(vectors, "tankp") - waveform.vector(vectors, "tankn")
    peaks = np.maximum.accumulate(np.abs(difference))
    final = np.abs(difference[time_axis > time_axis[-1] - 2e-9]).max()
    if final < 0.2:
        raise BenchError(f"the oscillator has not started {time_axis[-1] * 1e9:.0f} ns after pd (amplitude {final:.3f} V)")
    reached = np.nonzero(peaks >= 0.9 * final)[0]
    late = time_axis > time_axis[-1] - 3e-9
    common = 0.5 * (waveform.vector(vectors, "tankp") + waveform.vector(vectors, "tankn"))[late].mean()
    return float(time_axis[reached[0]] - release), float(final), float(common)


# the gate nodes settle through their bias resistors in a few ns on a held tuning line, so the oscillator's
# own recovery is fitted from here on
WAKE_FIT_START = 15e-9
WAKE_WINDOW = 2e-9
WAKE_RUN = 100e-9


def wake_deck(setup, vctrl, code):
    """The oscillator woken from standby on a held tuning line, pd through 200 ohm: its start, the charge that
    its power-up pushes through the gate nodes into the tuning line, and its frequency as it recovers."""
    vdd = setup["vdd"]
    release = 1.0e-9
    lines = header(setup, "naplo oscillator woken from standby")
    lines += oscillator_core(setup, [(0.0, code)], vctrl)
    lines[lines.index("vpd pd 0 0")] = (f"vpd pdsource 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)\n"
                                        "rpd pdsource pd 200")
    lines += [f"ikick tankn tankp pulse(0 0.6u {release + 0.1e-9:.4e} 10p 10p 100p 1)",
              ".options method=trap", ".save v(tankp) v(tankn) v(pd) i(vctrl) v(xcore.ibf) v(ib_tail)",
              f".tran {MAX_STEP / 4:.4e} {release + WAKE_RUN:.6e} 0 {MAX_STEP:.4e}", ".end", ""]
    return "\n".join(lines)


def exponential_fit(times, values, constants=np.geomspace(2e-9, 2e-6, 241)):
    """values = amplitude exp(-t / tau) by least squares, tau from the grid of constants refined between its
    neighbours. Returns (amplitude, tau)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 4 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise BenchError("an exponential fit needs four or more finite points")

    def fitted(tau):
        basis = np.exp(-times / tau)
        amplitude = float(basis @ values / (basis @ basis))
        return float(np.sum((amplitude * basis - values) ** 2)), amplitude

    constants = np.asarray(constants, float)
    tau = refined(lambda tau: fitted(tau)[0], constants)
    return fitted(tau)[1], tau


def refined(residual, constants):
    """The constant of least residual, refined by golden section on its logarithm between its neighbours."""
    index = int(np.argmin([residual(tau) for tau in constants]))
    low, high = np.log(constants[max(index - 1, 0)]), np.log(constants[min(index + 1, len(constants) - 1)])
    for _ in range(40):
        left, right = high - 0.618 * (high - low), low + 0.618 * (high - low)
        if residual(np.exp(left)) <= residual(np.exp(right)):
            high = right
        else:
            low = left
    return float(np.exp(0.5 * (low + high)))


def recovery_fit(times, frequencies, final, slow, constants=np.geomspace(2e-9, 2e-6, 241)):
    """f(t) = final (1 + share exp(-t / tau) + slow_share exp(-t / slow)) by least squares about a known final
    frequency and a known slow time constant, tau from the constants under half of slow. Returns (share, tau,
    slow_share)."""
    times, frequencies = np.asarray(times, float), np.asarray(frequencies, float)
    if len(times) < 4 or times.shape != frequencies.shape or not np.all(np.isfinite(frequencies)) or final <= 0:
        raise BenchError("a recovery fit needs four or more finite points and a final frequency")
    constants = np.asarray(constants, float)
    constants = constants[constants < slow / 2]
    if len(constants) < 3:
        raise BenchError(f"the slow time constant {slow * 1e9:.1f} ns leaves no room for a faster one")
    offset = frequencies / final - 1

    def fitted(tau):
        basis = np.column_stack([np.exp(-times / tau), np.exp(-times / slow)])
        shares, *_ = np.linalg.lstsq(basis, offset, rcond=None)
        return float(np.sum((basis @ shares - offset) ** 2)), shares

    tau = refined(lambda tau: fitted(tau)[0], constants)
    share, slow_share = fitted(tau)[1]
    return float(share), tau, float(slow_share)


STEADY_RUN = 12e-9
STEADY_FROM = 6e-9


def steady_deck(setup, vctrl, code, common):
    """The oscillator running from the start on a held tuning line, its tank started at its oscillating
    common level: the settled frequency at this code and voltage."""
    lines = header(setup, f"naplo oscillator settled at code {code}, vctrl {vctrl:.4f} V")
    lines += oscillator_core(setup, [(0.0, code)], vctrl)
    lines += swing_start(common)
    lines += [".options method=trap", ".save v(tankp) v(tankn)",
              f".tran {MAX_STEP / 4:.4e} {STEADY_RUN:.6e} 0 {MAX_STEP:.4e}", ".end", ""]
    return "\n".join(lines)


def steady_frequency(vectors):
    return tank_frequencies(vectors, [(STEADY_FROM, STEADY_RUN)])[0][0]


def wake_charge(vectors, wake, before_start=0.2e-9):
    """Charge (C) that the core's power-up at wake pushes through the gate nodes into the held tuning line,
    less the leakage that flowed before it. The gate nodes must have settled: the last fifth of the run
    moves little of it."""
    time_axis = vectors["time"]
    current = waveform.vector(vectors, "i(vctrl)")
    if not before_start < wake - 0.1e-9 < time_axis[-1]:
        raise BenchError("the run has no quiet stretch before the wake")
    before = waveform.mean_between(time_axis, current, before_start, wake - 0.1e-9)
    after = time_axis >= wake
    moved = np.cumsum(np.concatenate([[0.0], np.diff(time_axis[after]) * 0.5 * (current[after][1:] + current[after][:-1])]))
    moved -= before * (time_axis[after] - time_axis[after][0])
    late = time_axis[after] >= time_axis[-1] - 0.2 * (time_axis[-1] - wake)
    if abs(moved[-1] - moved[late][0]) > 0.02 * abs(moved[-1]) + 1e-15:
        raise BenchError(f"the tuning line still takes charge at the end of the run ({moved[-1] * 1e12:.3f} pC)")
    return float(moved[-1])


def wake_figures(vectors, vdd, final):
    """Start time, charge into the held tuning line after pd falls (C), and the recovery of the frequency from
    WAKE_FIT_START after pd towards the settled frequency final: a fast share of final at pd's fall with its
    time constant, and the tail's slow share with the time constant at which the tail's filtered gate returns
    to its mirror's diode."""
    time_axis = vectors["time"]
    falls = waveform.crossings(time_axis, waveform.vector(vectors, "pd"), vdd / 2, rising=False)
    if len(falls) != 1:
        raise BenchError(f"pd falls {len(falls)} times in the wake run")
    wake = float(falls[0])
    start, amplitude, _ = startup_time(vectors, wake)
    charge = wake_charge(vectors, wake)
    difference = waveform.vector(vectors, "tankp") - waveform.vector(vectors, "tankn")
    edges = waveform.crossings(time_axis, difference, 0.0)
    gate = waveform.vector(vectors, "xcore.ibf") - waveform.vector(vectors, "ib_tail")
    points = []
    for left in np.arange(wake + WAKE_FIT_START, time_axis[-1] - WAKE_WINDOW + 1e-15, WAKE_WINDOW):
        inside = edges[(edges >= left) & (edges < left + WAKE_WINDOW)]
        if len(inside) < 4:
            raise BenchError(f"the oscillator is not running {(left - wake) * 1e9:.0f} ns after pd")
        points.append((0.5 * (inside[0] + inside[-1]) - wake, waveform.frequency(inside),
                       waveform.mean_between(time_axis, gate, inside[0], inside[-1])))
    times, frequencies, gates = np.array(points).T
    _, tail_tau = exponential_fit(times, gates)
    # a term much faster than the fit's start leaves nothing to fit, so the fast term is looked for from a third of it
    share, tau, tail_share = recovery_fit(times, frequencies, final, tail_tau,
                                          constants=np.geomspace(WAKE_FIT_START / 3, 2e-6, 241))
    return {"osc_start": start, "amplitude": amplitude, "charge": charge, "share": share, "tau": tau,
            "tail_share": tail_share, "tail_tau": tail_tau, "points": points, "wake": wake}


def bias_deck(setup):
    """Bias start after pd_bias, each output into its next stage."""
    vdd = setup["vdd"]
    release, stop = 0.1e-6, 2.1e-6
    lines = header(setup, "naplo bias start-up after pd_bias")
    lines += [
        "vdd vdd 0 {vdd}",
        f"vpdb pdbsource 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)",
        "rpdb pdbsource pd_bias 200",
        "xbias vdd 0 pd_bias ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "vmcml ib_cml cml 0",
        "vmgate ib_gate gate 0",
        "vmobuf ib_obuf obuf 0",
        "vmtail ib_tail tail 0",
        "vmcp icp_ref cpref 0",
        "* the CML stages as their input diodes, because their latches run free with a stopped clock",
        "xdcml cml cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdgate gate gate 0 0 sg13_lv_nmos w=8u l=0.5u",
        "xdobuf obuf obuf 0 0 sg13_lv_nmos w=4u l=0.5u",
        "* the core with its tail off, its mirror diode on ib_tail",
        "xcore vdd 0 vdd vdd vdd tail vdd naplo_vco_core",
        "vhold hold 0 {vdd}",
        "xcp vdd 0 0 vdd 0 vdd cpref vdd 0 0 hold 0 vpreset vctrl naplo_cp",
        "vctrl vctrl 0 {vdd/2}",
        ".options method=trap",
        ".save i(vmcml) i(vmgate) i(vmobuf) i(vmtail) i(vmcp) v(vpreset) v(pd_bias)",
        f".tran 1n {stop:.4e} 0 2n", ".end", ""]
    return "\n".join(lines), release


def bias_figures(vectors, vdd, release):
    """Time after pd_bias until every bias current is within 2% of its final value, and vpreset."""
    time_axis = vectors["time"]
    released = waveform.crossings(time_axis, waveform.vector(vectors, "pd_bias"), vdd / 2, rising=False)
    if len(released) == 0:
        raise BenchError("pd_bias never falls in the bias run")
    latest = 0.0
    for name in ("i(vmcml)", "i(vmgate)", "i(vmobuf)", "i(vmtail)", "i(vmcp)"):
        current = waveform.vector(vectors, name)
        final = current[-1]
        if abs(final) < 1e-6:
            raise BenchError(f"{name} is {final * 1e6:.2f} uA at the end of the bias run")
        outside = np.nonzero(np.abs(current - final) > 0.02 * abs(final))[0]
        if len(outside) and outside[-1] + 1 < len(time_axis):
            latest = max(latest, time_axis[outside[-1] + 1] - released[0])
    return {"bias_start": float(latest), "vpreset_open": float(waveform.vector(vectors, "vpreset")[-1])}


PUMP_STEP = 0.05


def pump_deck(setup):
    """DC currents of the pump by code against vctrl, hold leakage and the preset switch, vctrl forced."""
    vdd = setup["vdd"]
    lines = header(setup, "naplo pump currents against vctrl")
    lines += [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "* the other bias outputs into diodes of their next stages",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdtail ib_tail ib_tail vdd vdd sg13_lv_pmos w=20u l=0.5u",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "vs0 s0 0 0", "vs1 s1 0 0", "vs2 s2 0 0", "vhold hold 0 0", "vpreset preset 0 0",
        "* ammeter on the pump's reference current",
        "vmref icp_ref icp_cp 0",
        "xcp vdd 0 up upb dn dnb icp_cp s0 s1 s2 hold preset vpreset vctrl naplo_cp",
        "* the filter and the tank's tuning input share the node, and their leakage with it",
        "xlpf vctrl 0 naplo_lpf",
        "vtank tankdc 0 0.5",
        "xtank tankdc tankdc vctrl 0 0 0 0 0 0 naplo_tank",
        "vforce vctrl 0 {vdd/2}",
        ".control",
    ]
    # the grid ends exactly at vdd, where the pump runs out of headroom
    sweep = f"dc vforce 0 {vdd:.4f} {vdd / round(vdd / PUMP_STEP):.6f}"
    set_level = lambda source, on: f"alter {source} dc = {vdd if on else 0:g}"
    for code in range(8):
        lines += [set_level(f"vs{bit}", (code >> bit) & 1) for bit in range(3)]
        lines += [set_level("vup", 1), set_level("vupb", 0), sweep, f"wrdata pump_up{code}.txt i(vforce)",
                  f"wrdata pump_ref{code}.txt i(vmref)", "destroy all",
                  set_level("vup", 0), set_level("vupb", 1), set_level("vdn", 1), set_level("vdnb", 0), sweep,
                  f"wrdata pump_dn{code}.txt i(vforce)", "destroy all", set_level("vdn", 0), set_level("vdnb", 1)]
    # standby: the pfd holds up high without feedback edges while the pump is on hold
    lines += [set_level("vhold", 1), set_level("vup", 1), set_level("vupb", 0), sweep, "wrdata hold_leak.txt i(vforce)",
              "destroy all", set_level("vpreset", 1), sweep, "wrdata preset.txt i(vforce)", "destroy all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def pump_figures(folder, vdd):
    """Pump tables (magnitudes, A), its reference current, hold leakage into vctrl, preset switch resistance and
    voltage."""
    grid = None
    up, dn = {}, {}
    for code in range(8):
        # i(vforce) is the current the pump delivers into vctrl: up sinks, dn sources
        v, current = read_sweep(folder / f"pump_up{code}.txt")
        up[code] = -current
        grid = v
        v, current = read_sweep(folder / f"pump_dn{code}.txt")
        dn[code] = current
    # the reference current that the bias feeds the pump, by code, on the same grid
    reference = {code: np.abs(read_sweep(folder / f"pump_ref{code}.txt")[1]) for code in range(8)}
    v, leak = read_sweep(folder / "hold_leak.txt")
    v, preset = read_sweep(folder / "preset.txt")
    window = (v >= 0.3 - 1e-9) & (v <= vdd - 0.3 + 1e-9)
    slope, offset = np.polyfit(v[window], preset[window], 1)
    if slope >= 0:
        raise BenchError("the preset switch does not pull vctrl towards vpreset")
    return {"grid": grid, "up": up, "dn": dn, "reference": reference, "leak": leak, "preset_r": -1 / slope,
            "vpreset": -offset / slope}


def subckt_lines(netlist_text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)^\.ends", netlist_text)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    joined = re.sub(r"\n\+", " ", match.group(1))
    lines = [line.split("*")[0].strip() for line in joined.splitlines()]
    return [line for line in lines if line]


def gate_nodes(netlist_text):
    """The varactor gate nodes of naplo_tank: each node reached from vctrl through an rppd, with the
    coupling capacitors and varactors on it, as the netlist gives them."""
    lines = subckt_lines(netlist_text, "naplo_tank")
    ports = lines[0].split()
    if "vctrl" not in ports:
        raise BenchError("naplo_tank has no vctrl port")
    devices = [line.split() for line in lines[1:] if line[0] in "xX"]
    nodes = {}
    for words in devices:
        if words[-1] == "rppd" or "rppd" in words:
            model = words.index("rppd")
            terminals = words[1:3]
            if "vctrl" in terminals:
                node = terminals[1] if terminals[0] == "vctrl" else terminals[0]
                nodes[node] = {"bias": " ".join(words[model + 1:]), "coupling": [], "varactors": []}
    for words in devices:
        if "cap_cmim" in words:
            terminals = words[1:3]
            for node in nodes:
                if node in terminals and ({"tankp", "tankn"} & set(terminals)):
                    nodes[node]["coupling"].append(" ".join(words[words.index("cap_cmim") + 1:]))
        for model in ("sg13_lv_nmos", "sg13_hv_nmos"):
            if model in words and words[2] in nodes:
                nodes[words[2]]["varactors"].append(model + " " + " ".join(words[words.index(model) + 1:]))
    if not nodes:
        raise BenchError("naplo_tank has no gate node biased from vctrl through rppd")
    for node, found in nodes.items():
        if not found["coupling"] or not found["varactors"]:
            raise BenchError(f"gate node {node} lacks its coupling capacitor or varactor")
    return nodes


def network_deck(setup, points):
    """Small-signal impedance of the filter, and of the tank's tuning input with the tank nodes at AC ground."""
    lines = header(setup, "naplo loop filter and varactor gate nodes, small signal")
    lines += [
        "vl lpfin 0 dc 0 ac 1",
        "xlpf lpfin 0 naplo_lpf",
        "vt tuning 0 dc 0.6 ac 1",
        "* the coil holds the tank nodes at AC ground at loop frequencies",
        "vtank tankdc 0 0.5",
        "xtank tankdc tankdc tuning 0 0 0 0 0 0 naplo_tank",
        ".control",
        "ac lin 1 100k 100k",
        "let z = -1/i(vl)",
        "let r1 = real(z)",
        "let c1 = -1/(2*pi*100k*imag(z))",
        "echo filter_r1 = $&r1",
        "echo filter_c1 = $&c1",
        "destroy all",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alter vt dc = {vctrl:.6f}", "ac lin 1 5meg 5meg", "let z = -1/i(vt)",
                  "let rg = real(z)", "let cg = -1/(2*pi*5meg*imag(z))",
                  f"echo gate_rg_{index} = $&rg", f"echo gate_cg_{index} = $&cg", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_echoes(log_path, names):
    text = Path(log_path).read_text(errors="replace")
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{Path(log_path).name}: no line '{name} = number'")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise BenchError(f"{Path(log_path).name}: {name} = {match[-1]} is not a number") from None
        if not np.isfinite(found[name]):
            raise BenchError(f"{Path(log_path).name}: {name} is not finite")
    return found


# the first cycle, placed at 280 ps, settles the PFD; the judged ones are placed from 210 to -280 ps, so that the
# charge for large errors is found on both sides of any zero near lock within 100 ps (two cycles beyond 40 ps)
BALANCE_START = 280e-12
BALANCE_STEP = 70e-12
BALANCE_CYCLES = 8
BALANCE_MAX_STEP = 10e-12


# div_rst's release and the first d4 edge of the balance and feedback start runs
FEEDBACK_RELEASE = 1.0e-9
FEEDBACK_FIRST_D4 = FEEDBACK_RELEASE + 0.2e-9


def feedback_lines(setup):
    """The divide-by-8 as the balance run clocks it: d4 and div_rst through 200 ohm with 50 ps edges, fb
    loaded by the PFD."""
    vdd = setup["vdd"]
    release, first_d4, d4_period = FEEDBACK_RELEASE, FEEDBACK_FIRST_D4, PERIOD / 8
    lines = [
        f'.include "{STANDARD_CELLS}"',
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vd4 d4source 0 pulse(0 {vdd:g} {first_d4 - 35e-12:.6e} 50p 50p {d4_period / 2 - 50e-12:.6e} {d4_period:.6e})",
        "rd4 d4source d4 200",
        "xw_d4 d4 0 cparasitic c=6f",
        f"vrst rstsource 0 pwl(0 {vdd:g} {release:.4e} {vdd:g} {release + 50e-12:.4e} 0)",
        "rrst rstsource divrst 200",
        "xdiv8 vdd 0 d4 divrst fb fb2 naplo_div8",
        "xw_fb fb 0 cparasitic c=30f",
        "xw_fb2 fb2 0 cparasitic c=30f",
        "xfb2load fb2q fb2qn 0 fb2 vddl vddl 0 sg13g2_dfrbp_1",
        "vpeclr peclr 0 0",
        "xpfd vdd 0 ref fb up upb dn dnb pe peclr divrst naplo_pfd"]
    return lines


def feedback_start_deck(setup):
    """The balance run's divide-by-8 alone, with the reference held low, to count its d4 edges to the first fb."""
    lines = header(setup, "naplo divide-by-8 restart as the balance run clocks it")
    lines += feedback_lines(setup) + [
        "vref ref 0 0", ".options method=trap", ".save v(fb) v(d4) v(divrst)",
        f".tran 1p {FEEDBACK_RELEASE + 16 * PERIOD / 8:.6e} 0 {BALANCE_MAX_STEP:.3e}", ".end", ""]
    return "\n".join(lines)


def feedback_start(vectors, vdd):
    """d4 edges from the first one after the release to the one that launches the first fb edge, in the
    feedback start run, whose d4 edges reach mid-swing 0.2 ns after the release and every PERIOD / 8."""
    time_axis = vectors["time"]
    release = waveform.crossings(time_axis, waveform.vector(vectors, "divrst"), vdd / 2, rising=False)
    feedback = waveform.crossings(time_axis, waveform.vector(vectors, "fb"), vdd / 2)
    if len(release) != 1:
        raise BenchError("div_rst must fall once in the feedback start run")
    feedback = feedback[feedback > release[0]]
    if len(feedback) == 0:
        raise BenchError("the divide-by-8 gives no fb edge after its release")
    d4 = waveform.crossings(time_axis, waveform.vector(vectors, "d4"), vdd / 2)
    d4 = d4[(d4 > release[0]) & (d4 < feedback[0])]
    if len(d4) == 0:
        raise BenchError("no d4 edge between the release and the first fb edge")
    return len(d4)


def balance_deck(setup, vctrl, count, latency, start=BALANCE_START, step=BALANCE_STEP, cycles=BALANCE_CYCLES,
                 code=4, title="naplo pfd and pump balance against the feedback delay"):
    """PFD, pump at code, filter and the tank's tuning input in lock, the feedback delay start at the first
    reference edge and falling by step a cycle (held with step 0).

    fb comes from the real divide-by-8 clocked through 200 ohm; count, the d4 edges from the first after the
    release to the one that launches fb in the feedback start run, and latency, d4 to fb in the chain run,
    place the reference. The count comes from the same divider, clock and reset as here, because the edges
    that the reset synchroniser takes depend on where the release falls against the clock.
    """
    vdd = setup["vdd"]
    first_fb = FEEDBACK_FIRST_D4 + (count - 1) * PERIOD / 8 + latency
    reference_period = PERIOD + step
    # the 50 ps source edge and the 200 ohm reach mid-swing about 35 ps after the pulse starts
    first_reference = first_fb - start - 35e-12
    stop = first_reference + (cycles + 0.6) * reference_period
    lines = header(setup, title)
    body = feedback_lines(setup)
    lines += body[:2] + [
        "xbias vddl 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdtail ib_tail ib_tail vddl vddl sg13_lv_pmos w=20u l=0.5u",
        "* reference, divider clock and divider reset through 200 ohm with 50 ps edges",
        f"vref refsource 0 pulse(0 {vdd:g} {first_reference:.6e} 50p 50p {reference_period / 2 - 50e-12:.6e} "
        f"{reference_period:.6e})",
        "rref refsource ref 200",
        "xw_ref ref 0 cparasitic c=30f"] + body[2:] + [
        "xw_up up 0 cparasitic c=4f",
        "xw_upb upb 0 cparasitic c=4f",
        "xw_dn dn 0 cparasitic c=4f",
        "xw_dnb dnb 0 cparasitic c=4f",
        *(f"vs{bit} s{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(3)), "vhold hold 0 0", "vpre preset 0 0",
        "xcp vdd 0 up upb dn dnb icp_ref s0 s1 s2 hold preset vpreset pumpout naplo_cp",
        "* ammeter for the charge into the filter",
        "vq pumpout vctrl 0",
        "xlpf vctrl 0 naplo_lpf",
        "xw_vctrl vctrl 0 cparasitic c=20f",
        "vtank tankdc 0 0.5",
        "xtank tankdc tankdc vctrl 0 0 0 0 0 0 naplo_tank",
        f".ic v(vctrl)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f} v(pumpout)={vctrl:.6f}",
        ".options method=trap",
        ".save v(ref) v(fb) v(up) v(dn) v(xpfd.d5) i(vq) v(vctrl)",
        f".tran 1p {stop:.6e} 0 {BALANCE_MAX_STEP:.3e}", ".end", ""]
    return "\n".join(lines)


def cycle_charges(vectors, vdd, first_cycle=1, least=4):
    """(reference edges, feedback delays, net charges into the filter) of each reference cycle from
    first_cycle on, the charge integrated from 2.5 ns before the reference edge to 3.75 ns after it."""
    time_axis = vectors["time"]
    half = vdd / 2
    reference = waveform.crossings(time_axis, waveform.vector(vectors, "ref"), half)
    feedback = waveform.crossings(time_axis, waveform.vector(vectors, "fb"), half)
    if len(reference) < first_cycle + least:
        raise BenchError(f"{len(reference)} reference edges in a run of the pump in lock")
    current = waveform.vector(vectors, "i(vq)")
    edges, delays, charges = [], [], []
    for edge in reference[first_cycle:]:
        if edge + 3.75e-9 > time_axis[-1]:
            break
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        window = (time_axis >= edge - 2.5e-9) & (time_axis <= edge + 3.75e-9)
        edges.append(edge)
        delays.append(nearest - edge)
        charges.append(np.trapezoid(current[window], time_axis[window]))
    return np.array(edges), np.array(delays), np.array(charges)


def balance_figures(vectors, vdd, first_cycle=1):
    """Net charge a cycle against the feedback delay, its zero, the PFD's pulse timing there, and the
    placement: how much later the feedback edge comes against the reference than the deck placed it."""
    time_axis = vectors["time"]
    half = vdd / 2
    reference = waveform.crossings(time_axis, waveform.vector(vectors, "ref"), half)
    feedback = waveform.crossings(time_axis, waveform.vector(vectors, "fb"), half)
    _, delays, charges = cycle_charges(vectors, vdd, first_cycle)
    placed = BALANCE_START - (first_cycle + np.arange(len(delays))) * BALANCE_STEP
    zero = balance_zero(delays, charges)
    # pulse timing at the cycle nearest the balance
    edge = reference[first_cycle:][np.argmin(np.abs(delays - zero))]
    fb_edge = feedback[np.argmin(np.abs(feedback - edge))]
    window = (time_axis > min(edge, fb_edge) - 0.2e-9) & (time_axis < edge + 2.0e-9)
    rises = lambda name: waveform.crossings(time_axis[window], waveform.vector(vectors, name)[window], half)
    falls = lambda name: waveform.crossings(time_axis[window], waveform.vector(vectors, name)[window], half,
                                            rising=False)
    up_rise, up_fall, dn_rise = rises("up"), falls("up"), rises("dn")
    sample = rises("xpfd.d5")
    if not (len(up_rise) and len(up_fall) and len(dn_rise) and len(sample)):
        raise BenchError("up, dn or the flag's sample clock has no edge at the balance")
    return {
        "balance": zero,
        "reset_pulse": float(up_fall[0] - up_rise[0]),
        "delay_up": float(up_rise[0] - edge),
        "delay_dn": float(dn_rise[0] - fb_edge),
        "pe_delay": float(sample[0] - min(edge, fb_edge)),
        "delays": delays, "charges": charges, "placement": float(np.mean(delays - placed)),
    }


def balance_zero(delays, charges):
    """Feedback delay of zero net charge. The charge bends at the balance, where up's excess gives way to
    dn's, so each side's two cycles nearest the sign change are extended to zero and the two meet halfway;
    with one cycle on a side, the straddling pair is interpolated."""
    delays, charges = np.asarray(delays, float), np.asarray(charges, float)
    if len(delays) < 3 or len(delays) != len(charges):
        raise BenchError("too few cycles to find the balance")
    order = np.argsort(delays)
    delays, charges = delays[order], charges[order]
    sign = np.sign(charges)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(change) == 0:
        raise BenchError(f"the net charge does not change sign over {delays[0] * 1e12:.0f} to "
                         f"{delays[-1] * 1e12:.0f} ps of feedback delay")
    if charges[-1] > charges[0]:
        raise BenchError("the net charge rises with the feedback delay: the pump's polarity is swapped")
    k = change[0]
    straddle = delays[k] - charges[k] * (delays[k + 1] - delays[k]) / (charges[k + 1] - charges[k])
    if k < 1 or k + 2 >= len(delays):
        return float(straddle)
    below = delays[k] - charges[k] * (delays[k] - delays[k - 1]) / (charges[k] - charges[k - 1])
    above = delays[k + 1] - charges[k + 1] * (delays[k + 2] - delays[k + 1]) / (charges[k + 2] - charges[k + 1])
    return float(0.5 * (below + above))


def far_lines(delays, charges, zero, gain, least=None):
    """The pump's charge for large errors, on each side of the zero near lock: a straight line through the
    balance run's cycles more than least (twice NEAR_SPAN) from the zero, |charge| = slope |error| + offset,
    for up (feedback late, charge into the filter) and for dn. The model's pump gives the near-lock gain for the
    first knee of a lone pulse and the line's slope after it, which meets the line where
    knee = offset / (gain - slope). Returns ((slope, knee) of up, (slope, knee) of dn)."""
    least = 2 * NEAR_SPAN if least is None else least
    delays, charges = np.asarray(delays, float), np.asarray(charges, float)
    lines = []
    for name, side in (("up", delays < zero - least), ("dn", delays > zero + least)):
        error, charge = np.abs(delays[side] - zero), np.abs(charges[side])
        if len(error) < 2:
            raise BenchError(f"fewer than two cycles of the balance run lie {least * 1e12:.0f} ps or more on {name}'s "
                             "side of the zero near lock")
        if np.any(np.sign(charges[side]) != (1 if name == "up" else -1)):
            raise BenchError(f"the net charge has the wrong sign on {name}'s side of the zero near lock")
        slope, offset = np.polyfit(error, charge, 1)
        if slope <= 0:
            raise BenchError(f"the net charge does not grow with the error on {name}'s side of the balance")
        # the knee may lie past the nearest cycle of the fit, which the model then gives the near-lock gain, but
        # a line that the near-lock gain meets only beyond the fitted cycles, or not at all, is no knee
        knee = offset / (gain - slope) if gain != slope else float("inf")
        if not 0 < knee < error.max():
            raise BenchError(f"{name}'s line for large errors ({slope * 1e6:.0f} uA, {offset * 1e15:.2f} fC at zero "
                             f"error) meets the near-lock gain ({gain * 1e6:.0f} uA) at {knee * 1e12:.1f} ps, outside "
                             f"0 to {error.max() * 1e12:.1f} ps")
        lines.append((float(slope), float(knee)))
    return tuple(lines)


# The pump's gain near lock, from runs at a held feedback delay of NEAR_CYCLES reference cycles, of which the
# last is read (the first ones settle the PFD and the divider's restart): a pair NEAR_FIND either side of the
# balance run's zero finds the zero near lock at the balance run's code, and a pair NEAR_SPAN either side of
# that zero at each of NEAR_CODES gives the code's gain as the secant between them. The balance run's 70 ps
# steps reach the near region only at its edge. The gain is not proportional to the code's DC current (about
# 1.59 times it at code 1 and 1.45 at code 4 at tt), so two codes are measured.
NEAR_FIND = 25e-12
NEAR_SPAN = 20e-12
NEAR_CYCLES = 3
NEAR_CODES = (4, 1)


def held_deck(setup, vctrl, count, latency, delay, placement, code):
    """The balance run's circuit at pump code with the feedback delay held at delay (fb minus ref at the PFD's
    pins)."""
    return balance_deck(setup, vctrl, count, latency, start=delay - placement, step=0.0, cycles=NEAR_CYCLES,
                        code=code, title="naplo pfd and pump in lock at a held feedback delay")


def held_charge(vectors, vdd):
    """(feedback delay, net charge) of the last reference cycle of a held run."""
    _, delays, charges = cycle_charges(vectors, vdd, first_cycle=NEAR_CYCLES - 1, least=1)
    return float(delays[0]), float(charges[0])


def straddled_zero(low, high, what):
    """Delay of zero charge between two (delay, charge) points, the earlier one's charge positive."""
    (d0, q0), (d1, q1) = sorted([low, high])
    if not q0 > 0 > q1:
        raise BenchError(f"the held runs at {d0 * 1e12:.1f} and {d1 * 1e12:.1f} ps ({q0 * 1e15:.2f} and "
                         f"{q1 * 1e15:.2f} fC) do not straddle the zero {what}")
    return float(d0 + q0 * (d1 - d0) / (q0 - q1))


def near_lock(runner, vctrl, count, latency, balance, name="near"):
    """Zero near lock and, for each of NEAR_CODES, the gain there (net charge a cycle per second of feedback
    delay, A)."""
    setup, vdd = runner.setup, runner.setup["vdd"]
    points = {}

    def held_pairs(centre, span, pass_name, codes):
        decks = {f"{name}_{pass_name}_code{code}_{side}": held_deck(setup, vctrl, count, latency, centre + sign * span,
                                                                     balance["placement"], code)
                 for code in codes for side, sign in (("early", -1), ("late", 1))}
        results = runner.run(decks)
        pairs = {}
        for code in codes:
            pair = sorted(held_charge(results[f"{name}_{pass_name}_code{code}_{side}"], vdd) for side in ("early", "late"))
            points.setdefault(code, []).extend(pair)
            pairs[code] = pair
        return pairs

    first = NEAR_CODES[0]
    found = straddled_zero(*held_pairs(balance["balance"], NEAR_FIND, "find", [first])[first],
                           "near the balance run's zero")
    pairs = held_pairs(found, NEAR_SPAN, "gain", NEAR_CODES)
    gains = {}
    for code, ((d0, q0), (d1, q1)) in pairs.items():
        straddled_zero((d0, q0), (d1, q1), f"near lock at pump code {code}")
        gains[code] = float((q0 - q1) / (d1 - d0))
    return {"zero": straddled_zero(*pairs[first], "near lock"), "gains": gains,
            "points": {code: sorted(values) for code, values in points.items()}}
