#!/usr/bin/env python3
"""Closed loop of NAPLO at one corner: preset, phase step, settling and lock."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_code  # noqa: E402
import spice_run  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError, band_sources, cpu_seconds  # noqa: E402

REFERENCE = 160e6
DIVIDE = 32
TARGET = REFERENCE * DIVIDE
PERIOD = 1 / REFERENCE
INITIAL_ERROR = 200e-12
# the bench's own step: with the loop's slow pole a 200 ps step needs about 70 cycles before it meets lock
PHASE_STEP = 50e-12
MAX_STEP = 1 / TARGET / 50
# a run's stop time is written this much past the end of its last window
STOP_MARGIN = 1e-12
JUDGED_CYCLES = 20
ROOT = Path(__file__).resolve().parents[1]

# the 50 ps source edge and the 200 ohm reach mid-swing about 32 ps after the pulse starts
REFERENCE_DELAY = 32e-12

# tuning runs: the bench holds the tuning line, so the gate nodes settle through their own bias resistors
SWEPT_CODES = (0, 16, 31)
FIRST_SEGMENT = 8e-9
SEGMENT = 5e-9
TUNING_LEVELS = (-0.02, 0.10)
LEVEL_SEGMENT = 12e-9
WINDOW = 2e-9

# loop runs start from the preset with the gate nodes charged as the swing leaves them
RELEASE = 8e-9
START_STOP = RELEASE + PERIOD + 1e-9
# a locked start holds the phase about 5 ps off for each mV of tuning error, through the slow pole's 300 ns
PRESET_TOLERANCE = 0.1e6
PRESET_TRIES = 6
# the slow nodes of the tank (gate nodes through R1, off bank switches through 100 kohm) start where the swing
# leaves them; the start run's window still sees about this share of a start error, until two runs give a secant
GATE_TOLERANCE = 0.3e-3
# for bit 4; a lower bit switches less capacitance and gets a tolerance as much wider
SWITCH_TOLERANCE = 2e-3
SEEN = {"gates": 0.5, "switches": 0.8}

# lock at the corners: behavioural settling run, then transistors started in lock
SINGLE_RUN_CORNERS = ("tt",)
SINGLE_RUN_CYCLES = 46
COMPARISON_CYCLES = 60
BEHAVIOURAL_CYCLES = 120
LOCKED_CYCLES = 10
LOCKED_OFFSET = 20e-12
BEHAVIOURAL_STEP = 20e-12

GATES = ("glp", "gln", "ghp", "ghn")
SAVED = ["v(ref)", "v(fb)", "v(xpll.tankp)", "v(xpll.tankn)", "v(xpll.vctrl)", "v(xpll.xlpf.mid)", "i(vdd)"]
SAVED += [f"v(xpll.xtank.{gate})" for gate in GATES]


def corner():
    return spice_run.corner(starts={}, cpu=[])


# decks

def pll_lines(pd):
    """naplo_pll with its pd input on node pd, the output's load and the logic's input pins."""
    return [
        f"xpll vdd 0 ref outp outn fb fb2 b0 b1 b2 b3 b4 s0 s1 s2 pdbias {pd} hold preset divrst outen pe peclr naplo_pll",
        "",
        "* output load: 100 fF per side and 200 um of wire",
        "xloadp outp 0 cparasitic c=100f",
        "xloadn outn 0 cparasitic c=100f",
        "xwirep outp 0 cparasitic c=40f",
        "xwiren outn 0 cparasitic c=40f",
        "",
        "* input pins of the logic's synchronisers",
        "xpinpe pe 0 cparasitic c=3f",
        "xpinfb2 fb2 0 cparasitic c=3f",
        "",
    ]


def deck(setup, *, code, release, reference_start=None, tuning=None, start=None, saved=SAVED,
         top="naplo_pll.spice", extra=(), oscillator=True, options=""):
    """The loop with its bench around it. tuning holds the tuning line with a bench source and the pump on hold
    (preset runs). Otherwise the pump runs and start gives the initial tuning, filter and gate-node voltages."""
    vdd = setup["vdd"]
    steps = code if isinstance(code, list) else [(0.0, code)]
    # the pump code that the logic sets for the band where the run ends
    icp = [(pump_code.for_band(steps[-1][1]) >> bit) & 1 for bit in range(3)]
    level = lambda on: f"{vdd * on:g}"
    reference = "0" if reference_start is None else (
        f"pulse(0 {vdd:g} {reference_start:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})")
    released = f"pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 50e-12:.6e} 0)"
    lines = [
        "naplo closed loop",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        f'.include "{top if Path(top).is_absolute() else ROOT / "blocks" / top}"',
        "vdd vdd 0 {vdd}",
        "",
        "* reference through 200 ohm with 50 ps edges",
        f"vref refsource 0 {reference}",
        "rref refsource ref 200",
        "",
        "* controls that the logic drives",
        *band_sources(steps, vdd),
        *[f"vs{bit} s{bit} 0 {level(value)}" for bit, value in enumerate(icp)],
        "vpdbias pdbias 0 0",
        "vpd pdn 0 0",
        f"vhold hold 0 {level(tuning is not None)}",
        "vpreset preset 0 0",
        f"vdivrst divrst 0 {released}",
        f"voe outen 0 {level(1)}",
        "vpeclr peclr 0 0",
        "",
        *pll_lines("pdn"),
    ]
    kick = "v(xpll.tankp)=0.61 v(xpll.tankn)=0.59" if oscillator else ""
    if tuning is not None:
        points = [f"0 {tuning[0][1]:.6f}"]
        for (_, before), (time, after) in zip(tuning, tuning[1:]):
            points.append(f"{time:.6e} {before:.6f} {time + 50e-12:.6e} {after:.6f}")
        lines += ["* tuning line held by the bench", f"vtune xpll.vctrl 0 pwl({' '.join(points)})",
                  f".ic v(xpll.xlpf.mid)={tuning[0][1]:.6f} {kick}"]
    else:
        gates = " ".join(f"v(xpll.xtank.{node})={value:.6f}"
                         for node, value in {**start["gates"], **start.get("switches", {})}.items()) if oscillator else ""
        lines += ["* preset tuning voltage, gate nodes where the swing will leave them",
                  f".ic v(xpll.vctrl)={start['vctrl']:.6f} v(xpll.xlpf.mid)={start['vctrl']:.6f} {gates} {kick}"]
    # with the line held and the pump on hold, the operating point finds the dividers' and the gate's latches at
    # their balance, where the matrix is near singular: at tt with the pump at code 2 KLU's default relative pivot
    # threshold (1e-3) left the band sweep without a solution, and 1e-2 finds it
    solver = "pivrel=1e-2" if tuning is not None else ""
    lines += ["", *extra, f".options method=trap klu {solver} {options}".rstrip(), f".save {' '.join(saved)}", ".end", ""]
    return "\n".join(lines)


# ngspice in pipe mode, so that a run can be watched cycle by cycle and stopped

class Spice:
    """One ngspice run in pipe mode. keep leaves its raw file in the run folder for review; the many short runs
    of the band sweep, the preset and the start delete theirs."""

    def __init__(self, setup, name, text, keep=False):
        self.folder, self.name, self.count, self.keep = setup["folder"], name, 0, keep
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w", buffering=1)
        self.before = cpu_seconds()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, *commands):
        self.count += 1
        marker = f"@@{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                failed = spice_run.FAILED.search("".join(lines))
                if failed:
                    self.abort(f"ngspice failed in {self.name}: {failed[0].strip()}")
                return lines
            lines.append(line)
        self.abort(f"ngspice ended during {self.name}: {''.join(lines[-3:]).strip()}")

    def abort(self, message):
        self.process.kill()
        self.process.wait()
        self.log.close()
        raise BenchError(message)

    def finish(self, setup):
        self.send(f"write {self.name}.raw")
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        if self.process.wait() != 0:
            raise BenchError(f"ngspice exit {self.process.returncode} in {self.name}")
        cpu = cpu_seconds() - self.before
        setup["cpu"].append((self.name, cpu))
        vectors = waveform.read_raw(self.folder / f"{self.name}.raw")
        if not self.keep:
            (self.folder / f"{self.name}.raw").unlink()
        return vectors


def transient(stop, step=MAX_STEP):
    """The tran command of a run whose windows end at stop at the latest. The stop time is written STOP_MARGIN
    late, so that its seven digits never end the run a hair before the last window closes (RV-14)."""
    return f"tran {step / 4:.4e} {stop + STOP_MARGIN:.6e} 0 {step:.4e}"


def simulate(setup, name, text, stop, step=MAX_STEP, keep=False):
    spice = Spice(setup, name, text, keep)
    spice.send(transient(stop, step))
    return spice.finish(setup)


def measured(lines, name):
    for line in lines:
        found = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
        if found:
            try:
                return float(found[1])
            except ValueError:
                break
    raise BenchError(f"measure {name} failed")


# oscillator and preset

def tank_edges(vectors):
    difference = waveform.vector(vectors, "xpll.tankp") - waveform.vector(vectors, "xpll.tankn")
    return waveform.crossings(vectors["time"], difference, 0.0)


def frequency_before(edges, end, what):
    window = edges[(edges > end - WINDOW) & (edges < end)]
    if len(window) < 8:
        raise BenchError(f"the oscillator is not running before {end * 1e9:.1f} ns ({what})")
    return waveform.frequency(window)


def gate_mean(vectors, start, stop):
    return float(np.mean([waveform.mean_between(vectors["time"], waveform.vector(vectors, f"xpll.xtank.{gate}"), start, stop)
                          for gate in GATES]))


def band_sweep(setup):
    """Frequency at vdd/2 over a few band codes, oscillator loaded as in the loop and its dividers running."""
    middle = setup["vdd"] / 2
    ends = [FIRST_SEGMENT + index * SEGMENT for index in range(len(SWEPT_CODES))]
    steps = [(0.0 if index == 0 else ends[index - 1], code) for index, code in enumerate(SWEPT_CODES)]
    text = deck(setup, code=steps, release=2e-9, tuning=[(0.0, middle)], saved=["v(xpll.tankp)", "v(xpll.tankn)"])
    edges = tank_edges(simulate(setup, "band_sweep", text, ends[-1]))
    return [frequency_before(edges, end, f"code {code}") for end, code in zip(ends, SWEPT_CODES)]


def tuning(setup, code):
    """Frequency at two tuning levels at one code against the mean gate-node voltage, and the gate-node offsets
    that the start-up swing leaves."""
    levels = [setup["vdd"] / 2 + offset for offset in TUNING_LEVELS]
    ends = [(index + 1) * LEVEL_SEGMENT for index in range(len(levels))]
    held = [(0.0 if index == 0 else ends[index - 1], level) for index, level in enumerate(levels)]
    saved = ["v(xpll.tankp)", "v(xpll.tankn)"] + [f"v(xpll.xtank.{gate})" for gate in GATES]
    text = deck(setup, code=code, release=2e-9, tuning=held, saved=saved)
    vectors = simulate(setup, f"tuning_{code}", text, ends[-1])
    edges = tank_edges(vectors)
    points = [(gate_mean(vectors, end - WINDOW, end), frequency_before(edges, end, f"code {code}, {level:.3f} V"))
              for end, level in zip(ends, levels)]
    offsets = {gate: waveform.charge_offset(vectors["time"], waveform.vector(vectors, f"xpll.xtank.{gate}"), edges,
                                            levels[0], levels[1], ends[0], ends[1]) for gate in GATES}
    return points, offsets


def preset(setup):
    """Band code as the logic's search keeps it, and the tuning voltage that puts the loaded oscillator on target.

    The code is the largest whose frequency at vdd/2 is at or above the target. The tuning voltage comes from
    two held levels and is then checked, and corrected, in the loop's own start-up, together with the start
    voltages of the tank's slow nodes, so that the frequency read 14 ns in is the one that the loop keeps."""
    swept = band_sweep(setup)
    if any(later >= earlier for earlier, later in zip(swept, swept[1:])):
        raise BenchError(f"frequency does not fall with the band code: {swept}")
    # the bank is binary, so 1/f^2 is close to linear in the code
    inverse = np.interp(np.arange(32), SWEPT_CODES, [1 / frequency ** 2 for frequency in swept])
    fast = np.nonzero(inverse <= 1 / TARGET ** 2)[0]
    code = int(fast.max()) if len(fast) else 0

    points, offsets = tuning(setup, code)
    (v0, f0), (v1, f1) = points
    gain = (f1 - f0) / (v1 - v0)
    if gain >= 0:
        raise BenchError(f"the oscillator does not slow down as the tuning voltage rises at code {code}: {points}")
    low, high = 0.3, setup["vdd"] - 0.3
    vctrl = float(np.clip(v0 + (TARGET - f0) / gain, low, high))
    tries, runs, switches = [], [], None
    for _ in range(PRESET_TRIES):
        start = starting(setup, code, vctrl, offsets, switches, fresh=True)
        runs.append(start)
        errors = start["errors"]
        tries.append((vctrl, start["frequency"], max(map(abs, errors["gates"].values())),
                      max((abs(error) * 2 ** (int(node[1]) - 4) for node, error in errors["switches"].items()),
                          default=0.0)))
        if (abs(start["frequency"] - TARGET) <= PRESET_TOLERANCE and tries[-1][2] <= GATE_TOLERANCE
                and tries[-1][3] <= SWITCH_TOLERANCE):
            break
        vctrl = float(np.clip(vctrl + (TARGET - start["frequency"]) / gain, low, high))
        offsets = {gate: next_start(runs, "gates", gate) for gate in GATES}
        switches = {node: next_start(runs, "switches", node) for node in start["switches"]}
    else:
        raise BenchError(f"the preset did not land within {PRESET_TOLERANCE / 1e6:g} MHz with its tank nodes "
                         f"settled: {tries}")
    # frequency against the mean gate-node voltage: the held levels' gain through the loop's own start-up
    fit = np.array([gain, start["frequency"] - gain * start["gate_mean"]])
    setup["preset"] = {"code": code, "vctrl": vctrl, "offsets": offsets, "switches": start["switches"], "fit": fit,
                       "swept": swept,
                       "points": points, "tries": tries}
    return setup["preset"]


def off_switches(code):
    return [f"s{bit}{side}" for bit in range(5) if not (code >> bit) & 1 for side in "pn"]


def next_start(runs, kind, node):
    """Start of a slow tank node for the next start run, the gate nodes' against the tuning voltage."""
    return waveform.next_start([run["initial"][kind][node] for run in runs], [run["errors"][kind][node] for run in runs],
                               SEEN[kind])


def starting(setup, code, vctrl, offsets=None, switches=None, fresh=False):
    """The loop run without its reference: frequency with the dividers running and the pump idle before the
    first feedback edge after the release, and that edge. The loop run is the same deck until its first
    reference edge, which comes before that feedback edge. Also the error of each slow tank node in the window,
    against the level that it settles to: the filter capacitor for the gate nodes, the tank's common mode for the
    switch nodes of the bank's off bits (switches gives their start voltages; without it they start from the
    operating point)."""
    key = (code, round(vctrl, 6))
    if key in setup["starts"] and not fresh:
        return setup["starts"][key]
    if offsets is None:
        offsets = setup["preset"]["offsets"] if "preset" in setup else tuning(setup, code)[1]
    start = {"vctrl": vctrl, "gates": {gate: vctrl + offsets[gate] for gate in GATES}}
    if switches is None and "preset" in setup:
        switches = setup["preset"]["switches"]
    if switches:
        start["switches"] = dict(switches)
    nodes = off_switches(code)
    saved = ["v(fb)", "v(xpll.tankp)", "v(xpll.tankn)", "v(xpll.vctrl)", "v(xpll.xlpf.mid)", "v(xpll.d4)", "v(xpll.d2ip)",
             "v(xpll.d2in)"]
    saved += [f"v(xpll.xtank.{node})" for node in GATES + tuple(nodes)]
    runs = sum(name.startswith("start_") for name, _ in setup["cpu"])
    vectors = simulate(setup, f"start_{runs}", deck(setup, code=code, release=RELEASE, start=start,
                                                                    saved=saved), START_STOP)
    time = vectors["time"]
    edges = tank_edges(vectors)
    half = setup["vdd"] / 2
    feedback = waveform.crossings(time, waveform.vector(vectors, "fb"), half)
    feedback = feedback[feedback > RELEASE]
    if len(feedback) == 0:
        raise BenchError("no feedback edge after the divider's release")
    tuning_line = waveform.vector(vectors, "xpll.vctrl")
    common = (waveform.vector(vectors, "xpll.tankp") + waveform.vector(vectors, "xpll.tankn")) / 2
    end = feedback[0] - 0.2e-9
    if end - 2 * WINDOW < 2e-9:
        raise BenchError(f"the first feedback edge comes {feedback[0] * 1e9:.2f} ns into the start run")
    start.update({
        "code": code, "frequency": frequency_before(edges, end, "start"), "feedback": feedback[0],
        "gate_mean": gate_mean(vectors, end - WINDOW, end),
        "drift": waveform.mean_between(time, tuning_line, end - WINDOW, end)
        - waveform.mean_between(time, tuning_line, 2e-9, 2e-9 + WINDOW),
        "delay": divider_delay(vectors, edges, half),
        "rise": waveform.edge_time(time, waveform.vector(vectors, "fb"), 0.0, setup["vdd"], feedback[0]),
        "tank_dc": waveform.mean_between(time, common, RELEASE, START_STOP),
    })
    # whole periods of the tank, since the nodes swing by some 100 mV
    periods = edges[(edges >= end - WINDOW) & (edges <= end)]
    first, last = periods[0], periods[-1]
    level = {"gates": waveform.mean_between(time, waveform.vector(vectors, "xpll.xlpf.mid"), first, last),
             "switches": waveform.mean_between(time, common, first, last)}
    members = {"gates": GATES, "switches": nodes}
    initial = {node: float(waveform.vector(vectors, f"xpll.xtank.{node}")[0]) for node in GATES + tuple(nodes)}
    start["initial"] = {"gates": {gate: initial[gate] - vctrl for gate in GATES},
                        "switches": {node: initial[node] for node in nodes}}
    start["errors"] = {kind: {node: level[kind] - waveform.mean_between(time, waveform.vector(vectors, f"xpll.xtank.{node}"),
                                                                       first, last) for node in members[kind]}
                       for kind in members}
    start["switches"] = start["initial"]["switches"]
    setup["starts"][key] = start
    return start


def divider_delay(vectors, edges, half):
    """Tank to feedback edge through the three stages, each from the last input crossing before its output edge."""
    time = vectors["time"]
    halves = waveform.vector(vectors, "xpll.d2ip") - waveform.vector(vectors, "xpll.d2in")
    stage1 = np.concatenate([waveform.crossings(time, halves, 0.0), waveform.crossings(time, halves, 0.0, rising=False)])
    quarter = waveform.crossings(time, waveform.vector(vectors, "xpll.d4"), half)
    feedback = waveform.crossings(time, waveform.vector(vectors, "fb"), half)
    falling = waveform.crossings(time, waveform.vector(vectors, "xpll.tankp") - waveform.vector(vectors, "xpll.tankn"),
                                 0.0, rising=False)
    tank = np.sort(np.concatenate([edges, falling]))
    return (waveform.stage_delay(tank, np.sort(stage1)) + waveform.stage_delay(np.sort(stage1), quarter)
            + waveform.stage_delay(quarter, feedback[feedback > RELEASE]))


# the whole loop on transistors

def closed_loop(setup, code, vctrl, initial_error=INITIAL_ERROR, cycles=SINGLE_RUN_CYCLES, name="step",
                settle_stop=False, saved=SAVED):
    """The loop from the preset with the reference placed initial_error ahead of the first feedback edge.
    With settle_stop the run ends once waveform.settled finds the step settled."""
    start = starting(setup, code, vctrl)
    reference_start = start["feedback"] - initial_error - REFERENCE_DELAY
    stop = reference_start + cycles * PERIOD + PERIOD / 2
    text = deck(setup, code=code, release=RELEASE, reference_start=reference_start, start=start, saved=saved)
    spice = Spice(setup, name, text, keep=True)
    half = setup["vdd"] / 2
    watched, settled_at = [], None
    for cycle in range(cycles):
        check = reference_start + (cycle + 0.5) * PERIOD
        # delete all also clears the deck's .save list, so the first cycle gives it again before the run
        # starts; without it ngspice kept every node, some 2500 vectors
        saving = [f"save {' '.join(saved)}"] if cycle == 0 else []
        lines = spice.send("delete all", *saving, f"stop when time > {check:.6e}",
                           transient(stop) if cycle == 0 else "resume",
                           f"meas tran tref when v(ref)={half:g} rise=last", f"meas tran tfb when v(fb)={half:g} rise=last")
        watched.append(measured(lines, "tfb") - measured(lines, "tref"))
        if settle_stop and waveform.settled(watched) is not None:
            settled_at = cycle
            break
    if settled_at is None:
        spice.send("delete all", "resume")
    vectors = spice.finish(setup)

    time = vectors["time"]
    reference = waveform.crossings(time, waveform.vector(vectors, "ref"), half)
    feedback = waveform.crossings(time, waveform.vector(vectors, "fb"), half)
    times, errors = waveform.phase_errors(reference, feedback, PERIOD)
    edges = tank_edges(vectors)
    result = {"name": name, "times": times, "errors": errors, "cpu_s": setup["cpu"][-1][1], "corner": setup["name"],
              "code": code, "vctrl": vctrl, "initial_error": float(errors[0]),
              "settled": waveform.settled(errors) if settled_at is None else waveform.settled(watched),
              "counts": waveform.cycle_counts(edges, feedback[feedback > reference[0]])}
    tail = min(JUDGED_CYCLES, len(errors) - 1)
    if len(errors) > JUDGED_CYCLES:
        lock = waveform.judge_lock(times, errors, edges, TARGET, JUDGED_CYCLES)
        result.update(locked=int(lock.locked), lock=lock, settled_error=lock.mean_error)
    else:
        result.update(locked=None, lock=None, settled_error=float(np.mean(errors[-tail:])))
    supply = -waveform.vector(vectors, "i(vdd)")
    result["power_w"] = setup["vdd"] * waveform.mean_between(time, supply, times[-tail - 1], times[-1])
    result["power_cycles"] = tail
    tuning_line = waveform.vector(vectors, "xpll.vctrl")
    ends = np.clip(np.append(times - PERIOD / 2, times[-1] + PERIOD / 2), time[0], time[-1])
    result["vctrl_trace"] = np.array([waveform.mean_between(time, tuning_line, start, stop)
                                      for start, stop in zip(ends, ends[1:])])
    # the filter capacitor half a period after each reference edge, where no pump pulse is on
    result["filter_trace"] = np.interp(times + PERIOD / 2, time, waveform.vector(vectors, "xpll.xlpf.mid"))
    return result


# lock at the corners in two runs

def behavioural_top(setup, start, name):
    """naplo_pll with its oscillator, dividers and output path (synchroniser, gate, buffer) taken out.

    The tank stays in with its nodes held at their DC level, because its varactor gate nodes are the loop
    filter's second capacitor. Bias outputs whose blocks are out get resistive loads."""
    text = (ROOT / "blocks" / "naplo_pll.spice").read_text()
    for instance in ("xcore", "xcoil", "xdiv2", "xdiv4", "xdiv8", "xsync", "xgate", "xobuf",
                     "xw_d2ip", "xw_d2in", "xw_d2qp", "xw_d2qn", "xw_d4", "xw_d4clk", "xw_en_s", "xw_en_sb",
                     "xw_gp", "xw_gn"):
        text, count = re.subn(rf"(?m)^{instance} .*\n", "", text)
        if count != 1:
            raise BenchError(f"naplo_pll has no single instance {instance}")
    vdd = setup["vdd"]
    stand_ins = [
        "* stand-ins for what the behavioural run leaves out",
        f"vtankp tankp vss {start['tank_dc']:.4f}",
        f"vtankn tankn vss {start['tank_dc']:.4f}",
        f"rcml ib_cml vss {0.55 / 50e-6:.0f}",
        f"rgate ib_gate vss {0.39 / 50e-6:.0f}",
        f"robuf ib_obuf vss {0.47 / 50e-6:.0f}",
        f"rtail vdd ib_tail {(vdd - 0.52) / 100e-6:.0f}",
        "rclkp clk_outp vss 1k",
        "rclkn clk_outn vss 1k",
        "vfb2 fb2 vss 0",
    ]
    text = text.replace(".ends naplo_pll", "\n".join(stand_ins) + "\n.ends naplo_pll")
    path = setup["folder"] / f"{name}_top.spice"
    path.write_text(text)
    return path


def behavioural_loop(setup, code, vctrl, initial_error=INITIAL_ERROR, cycles=BEHAVIOURAL_CYCLES, name="behavioural"):
    """Settling run: PFD, pump, bias, filter and the tank's gate nodes on transistors, oscillator and dividers
    behavioural, fitted to this bench's oscillator runs at this corner.

    The phase model integrates the frequency offset from the target (in cycles on node shift), which the fitted
    line gives from the mean
    gate-node voltage, and makes a feedback edge each time the phase, taken the divider's delay earlier, passes
    a multiple of 32 cycles. Its edge takes as long as the transistor divider's. Edges before the release meet
    a PFD held idle, as in the transistor loop."""
    start = dict(starting(setup, code, vctrl))
    # no swing here, so the gate nodes start at the tuning voltage
    gain, intercept = setup["preset"]["fit"]
    first = RELEASE + 2e-9
    phase = -TARGET * (first - start["delay"]) % DIVIDE
    sharpness = 11.19 / (start["rise"] * TARGET)
    gates = "(" + "+".join(f"v(xpll.xtank.{gate})" for gate in GATES) + f")/{len(GATES)}"
    model = [
        "* behavioural oscillator and dividers, fitted at this corner",
        f"bshift 0 shift i=1e-9*({intercept - TARGET:.6e}+({gain:.6e})*{gates})",
        "cshift shift 0 1e-9",
        ".ic v(shift)=0",
        f"bfb fb 0 v={setup['vdd'] / 2:g}*(1+tanh({sharpness:.4f}*sin(2*pi*({TARGET:.6e}*(time-{start['delay']:.6e})"
        f"+v(shift)+{phase:.6f})/{DIVIDE})))",
    ]
    top = behavioural_top(setup, start, name)
    reference_start = first - initial_error - REFERENCE_DELAY
    stop = reference_start + cycles * PERIOD + PERIOD / 2
    saved = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.xlpf.mid)", "v(shift)"]
    # 1 Gohm from every node: without it the operating point failed at ff_cold, and the transient operating
    # point that ngspice falls back on left the .ic values behind (vctrl 0.21 V, shift 1175 cycles); 0.65 nA
    # into C1, a few femtoseconds of phase against the pump
    text = deck(setup, code=code, release=RELEASE, reference_start=reference_start, start=start,
                saved=saved, top=str(top), extra=model, oscillator=False, options="rshunt=1e9")
    vectors = simulate(setup, name, text, stop, BEHAVIOURAL_STEP, keep=True)
    time = vectors["time"]
    for node, wanted in (("xpll.vctrl", start["vctrl"]), ("shift", 0.0)):
        found = float(waveform.vector(vectors, node)[0])
        if abs(found - wanted) > 1e-3:
            raise BenchError(f"the behavioural run starts with {node} at {found:.4f}, not at {wanted:.4f}")
    half = setup["vdd"] / 2
    reference = waveform.crossings(time, waveform.vector(vectors, "ref"), half)
    feedback = waveform.crossings(time, waveform.vector(vectors, "fb"), half)
    times, errors = waveform.phase_errors(reference, feedback, PERIOD)
    # output edges of the phase model: one each time the phase passes a whole cycle
    cycles_done = TARGET * time + waveform.vector(vectors, "shift")
    output = np.interp(np.arange(np.ceil(cycles_done[0]), np.floor(cycles_done[-1])), cycles_done, time)
    lock = waveform.judge_lock(times, errors, output, TARGET, JUDGED_CYCLES)
    return {"name": name, "times": times, "errors": errors, "lock": lock, "locked": int(lock.locked),
            "settled_error": lock.mean_error, "cpu_s": setup["cpu"][-1][1],
            "vctrl_trace": np.interp(times, time, waveform.vector(vectors, "xpll.vctrl")),
            "filter_trace": np.interp(times, time, waveform.vector(vectors, "xpll.xlpf.mid"))}


def locked_check(setup, code, vctrl, settled_error, step):
    """Ten reference cycles on transistors alone, started in lock a little late: the divider counts 32, and
    against the step run from the same preset the later start gets the larger rise in frequency."""
    run = closed_loop(setup, code, vctrl, initial_error=settled_error + LOCKED_OFFSET, cycles=LOCKED_CYCLES,
                      name="locked")
    gain = setup["preset"]["fit"][0]
    run["count_ok"] = bool(len(run["counts"]) and np.all(run["counts"] == DIVIDE))
    run["correction_ok"] = waveform.corrects(run["errors"], run["filter_trace"], step["errors"], step["filter_trace"],
                                             gain, LOCKED_CYCLES)
    return run


# bench

def figures(setup):
    """Everything the transistor part of the loop bench prints at this corner, and its runs.

    At a corner in SINGLE_RUN_CORNERS one transistor run from a phase step judges lock and gives the settled
    phase error. Elsewhere the specification's two runs stand in, the transistor step run stops once it has
    settled, and the settled phase error comes from the behavioural settling run, which goes on until the
    slow return of the type-II loop has died out."""
    state = preset(setup)
    code, vctrl = state["code"], state["vctrl"]
    start = setup["starts"][(code, round(vctrl, 6))]
    out = {"band_code": code, "pump_code": pump_code.for_band(code), "vctrl_preset_v": vctrl, "preset_error_mhz": (start["frequency"] - TARGET) / 1e6,
           "preset_tries": len(state["tries"]), "kvco_mhz_per_v": state["fit"][0] / 1e6,
           "start_vctrl_drift_mv": start["drift"] * 1e3, "divider_delay_ns": start["delay"] * 1e9,
           "feedback_rise_ps": start["rise"] * 1e12}
    single = setup["name"] in SINGLE_RUN_CORNERS
    step = closed_loop(setup, code, vctrl, initial_error=PHASE_STEP, cycles=SINGLE_RUN_CYCLES if single else COMPARISON_CYCLES,
                       name="step", settle_stop=not single)
    runs = {"step": step}
    out.update(initial_error_ps=step["initial_error"] * 1e12, step_cycles=len(step["errors"]) - 1,
               step_settled_cycle=-1 if step["settled"] is None else step["settled"])
    if single:
        lock = step["lock"]
        out.update(locked=step["locked"], settled_error_ps=lock.mean_error * 1e12, settled_spread_ps=lock.spread * 1e12,
                   settled_drift_ps=lock.drift * 1e12, frequency_error_ppm=lock.frequency_ppm,
                   power_mw=step["power_w"] * 1e3, vctrl_final_v=step["vctrl_trace"][-1])
        if np.isfinite(lock.lock_time):
            out["lock_time_us"] = lock.lock_time * 1e6
    else:
        settling = behavioural_loop(setup, code, vctrl, initial_error=PHASE_STEP)
        locked = locked_check(setup, code, vctrl, settling["settled_error"], step)
        runs.update(behavioural=settling, locked=locked)
        out.update(settled_error_ps=settling["settled_error"] * 1e12, behavioural_locked=settling["locked"],
                   behavioural_drift_ps=settling["lock"].drift * 1e12,
                   behavioural_frequency_error_ppm=settling["lock"].frequency_ppm)
        out.update(locked=int(settling["locked"] and locked["count_ok"] and locked["correction_ok"]),
                   locked_count_ok=int(locked["count_ok"]), locked_correction_ok=int(locked["correction_ok"]),
                   locked_start_error_ps=locked["initial_error"] * 1e12,
                   locked_end_error_ps=float(np.mean(locked["errors"][-3:])) * 1e12,
                   locked_spread_ps=float(np.ptp(locked["errors"])) * 1e12,
                   power_mw=locked["power_w"] * 1e3)
    out["cpu_s"] = sum(cpu for _, cpu in setup["cpu"])

    # the lock plot's data
    times = step["times"]
    np.savetxt(setup["folder"] / "phase_error.csv", np.column_stack([times - times[0], step["errors"]]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    np.savetxt(setup["folder"] / "vctrl.csv", np.column_stack([times - times[0], step["vctrl_trace"]]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    return out, runs


def main():
    setup = corner()
    out, runs = figures(setup)
    for name, cpu in setup["cpu"]:
        print(f"cpu_{name}_s = {cpu:.0f}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, pump_code.TableError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
