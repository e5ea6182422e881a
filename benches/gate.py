#!/usr/bin/env python3
"""Shortest output pulse of the synchroniser, gate and buffer on standby entry and exit and on reference loss, at
5.12 and 5.25 GHz, with the enable's edges bisected onto the synchroniser's decision instant, at seeded offsets
across its clock period and at the output bench's eight phases."""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
import spur  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError, band_sources  # noqa: E402

FREQUENCY = 5.12e9
PERIOD = 1 / FREQUENCY
# the locked frequency and the top of the output band; a mismatch sample runs the first alone
TARGETS = (5.12e9, 5.25e9)
# the synchroniser's flops run on the divide-by-4 clock
DIVIDE = 4
EDGE = 50e-12
SOURCE = 200

OPTIONS = ".options method=trap"

# a pulse must take the differential output past this on both sides to count
HYSTERESIS = 0.01

# oscillator runs: band codes at vdd/2, then the kept band at two tuning voltages
SWEPT_CODES = (0, 8, 16, 24, 31)
CODE_START = 5e-9
CODE_SEGMENT = 3e-9
TUNING_STEPS = (-0.1, 0.1)
TUNING_STOP = 8e-9
READ = 1.5e-9
SETTLED = 0.03

# the first flop is read at the end of its clock period, where the second one takes its output
FIRST_FLOP = "xsync.d2"
SLOW_CLOCK = "d4"
OBSERVED_EDGE = 2
CLOCK_RUN = 5.5e-9
# the dividers start from the operating point and take up to 1.5 ns to run evenly; the bisection takes the first
# even edges after this
CLOCK_START = 0.5e-9
# every run must find the synchroniser's clock where the clock run found it, within a tenth of the output
# period: the last flop's state moves the divider's clock by about 2 ps, but a divider that started in
# another phase would move it by a period or more
CLOCK_TOLERANCE = PERIOD / 10
# the bracket is half a 1.28 GHz period about the clock edge, and 13 halvings of it leave 48 fs, about the spread
# that the first flop's own thermal noise (1.4 mV on 2 fF) makes of the enable's slope, so a finer instant would
# not exist in the part
BISECTIONS = 13
# a mismatch sample bisects to 1.5 ps and places four seeded offsets, because its twenty runs would otherwise take
# the sign-off past its hour; the corners take the instant to 48 fs
SAMPLE_BISECTIONS = 8
SAMPLE_OFFSETS = 4

# instant run: times in seconds, enabled and disabled stretches in periods of the synchroniser's clock; the run
# starts powered, from the operating point that the others start from, so its dividers run in the same phase
STANDBY_AT = 0.5e-9
EXIT_AT = 3e-9
# the gate's and the buffer's currents come within 1% of their settled values about 25 ns after standby exit
POWER_UP = 40e-9
ENABLED = 5
DISABLED = 5
# the logic powers down 4 clk80 cycles (50 ns) after it closes the gate; the bench powers down sooner, once the
# output has had its latency to stop, which leaves it the least time and spares 38 ns of idle simulation
CLOSE = 12e-9
TAIL = 3e-9

# offset run: seeded offsets from the decision instants across the synchroniser's clock period, then the
# output bench's eight edges, placed from the run's start at phases of the output period
OFFSETS = 8
# the first edge waits until the flops have passed on the low enable that the run starts from
OFFSET_START = 8
OFFSET_COUNTED = 6
OFFSET_SPACING = 5
OUTPUT_PHASES = (0.0, 0.30, 0.55, 0.80, 0.15, 0.45, 0.70, 0.95)
OUTPUT_SPACING = 24

SETTLE = 6
# periods from an enable edge until the output follows: two flops on the slow clock, one on the fast, the CML
# flip-flop and the gating latch
LATENCY = 16
# the supply currents are averaged over whole output periods inside a disabled stretch
CURRENT_CYCLES = 12
POWERED = 0.02


def transitions(time, value, hysteresis=HYSTERESIS):
    """Times at which value passes from below -hysteresis to above +hysteresis or back, each taken at the last
    zero crossing on the way, and the level (+1 or -1) reached there."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise BenchError("time and value must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must rise")
    if not hysteresis > 0:
        raise BenchError("the hysteresis must be positive")
    level = np.where(value > hysteresis, 1, np.where(value < -hysteresis, -1, 0))
    outside = np.nonzero(level)[0]
    found = []
    for before, after in zip(outside[:-1], outside[1:]):
        if level[before] == level[after]:
            continue
        piece = value[before:after + 1] > 0
        last = np.nonzero(piece[:-1] != piece[1:])[0][-1] + before
        v0, v1 = value[last], value[last + 1]
        found.append((time[last] - v0 / (v1 - v0) * (time[last + 1] - time[last]), int(level[after])))
    return found


def pulses(edges):
    """Start, width and level of every pulse between two transitions; the stretches before the first and after
    the last are not pulses."""
    return [(start, stop - start, level) for (start, level), (stop, _) in zip(edges[:-1], edges[1:])]


def shortest(found, start=-np.inf, stop=np.inf):
    """Shortest width of the pulses that start from start up to stop, or None."""
    widths = [width for begin, width, _ in found if start <= begin < stop]
    return min(widths) if widths else None


def bisect(outcome, low, high, steps):
    """Bracket of the instant at which outcome turns from True (at low) to False (at high), after steps halvings."""
    if not low < high:
        raise BenchError("the bracket is empty")
    if not outcome(low):
        raise BenchError(f"the edge at {low * 1e12:.2f} ps is not yet taken by the decision it should reach")
    if outcome(high):
        raise BenchError(f"the edge at {high * 1e12:.2f} ps is still taken by the decision it should miss")
    for _ in range(steps):
        middle = (low + high) / 2
        if outcome(middle):
            low = middle
        else:
            high = middle
    return low, high


def offsets(seed, count=OFFSETS, period=DIVIDE * PERIOD):
    """Seeded offsets across a period, one in each of count equal slots from -period/2."""
    if count < 1:
        raise BenchError("at least one offset is needed")
    draw = np.random.default_rng(seed).random(count)
    return [float((-0.5 + (slot + share) / count) * period) for slot, share in enumerate(draw)]


def tank_clock(time, positive, negative, read=READ, settled=SETTLED):
    """Frequency, differential peak swing and common mode of the tank over its last read seconds; the swing of
    the read before must agree within settled."""
    time = np.asarray(time, float)
    positive, negative = np.asarray(positive, float), np.asarray(negative, float)
    difference, middle = positive - negative, (positive + negative) / 2
    edges = waveform.crossings(time, difference, 0.0)
    stop = time[-1]

    def window(start, end):
        inside = edges[(edges >= start) & (edges <= end)]
        if len(inside) < 4:
            raise BenchError(f"the tank is not oscillating between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        peaks = []
        for first, last in zip(inside[:-1], inside[1:]):
            cycle = difference[(time >= first) & (time <= last)]
            peaks.append((cycle.max() - cycle.min()) / 2)
        return inside, float(np.mean(peaks))

    inside, swing = window(stop - read, stop)
    _, earlier = window(stop - 2 * read, stop - read)
    if abs(swing - earlier) > settled * swing:
        raise BenchError(f"the tank's swing still moves from {earlier:.3f} to {swing:.3f} V")
    common = waveform.mean_between(time, middle, inside[0], inside[-1])
    return waveform.frequency(inside), swing, common


def tuning_point(points, target):
    """Tuning voltage, swing and common mode at the target frequency, interpolated between two runs of the kept
    band; points are (vctrl, (frequency, swing, common)). The target must lie between the two frequencies, or
    within a tenth of their span outside them."""
    (v0, (f0, s0, c0)), (v1, (f1, s1, c1)) = points
    if not (f1 - f0) * (v1 - v0) < 0:
        raise BenchError(f"the frequency does not fall as the tuning voltage rises: {f0:.4e} Hz at {v0:.3f} V, "
                         f"{f1:.4e} Hz at {v1:.3f} V")
    share = (target - f0) / (f1 - f0)
    if not -0.1 <= share <= 1.1:
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the kept band's runs, {f0 / 1e9:.4f} to "
                         f"{f1 / 1e9:.4f} GHz")
    return v0 + share * (v1 - v0), s0 + share * (s1 - s0), c0 + share * (c1 - c0)


def rising_edges(time, value, level, after, count=3):
    """The first count rising crossings of level after a time from which every later period lies within a
    fiftieth of the last one, so that a clock still starting up is passed over."""
    found = waveform.crossings(time, value, level, True)
    found = found[found > after]
    spacing = np.diff(found)
    if len(spacing) < count:
        raise BenchError(f"{len(found)} rising clock edges after {after * 1e9:.3f} ns")
    uneven = np.nonzero(np.abs(spacing - spacing[-1]) > spacing[-1] / 50)[0]
    first = uneven[-1] + 1 if len(uneven) else 0
    if len(found) - first < count + 1:
        raise BenchError(f"the clock's periods spread from {spacing.min() * 1e12:.1f} to {spacing.max() * 1e12:.1f} ps "
                         "to the end of the run")
    return found[first:]


def cases(edges, windows, spacing=PERIOD, settle=SETTLE):
    """Check that the output runs in every window where the enable is high and rests low where it is low.

    windows are (start, stop, enabled); the first settle periods of each are left to the synchroniser."""
    for start, stop, enabled in windows:
        inside = [level for when, level in edges if start + settle * spacing <= when < stop]
        if enabled:
            expected = 2 * int((stop - start) / spacing - settle) - 2
            if len(inside) < expected:
                raise BenchError(f"{len(inside)} output edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                                 f"with the enable high, {expected} or more expected")
            continue
        if inside:
            raise BenchError(f"the output still moves from {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                             "with the enable low")
        before = [level for when, level in edges if when < start + settle * spacing]
        if before and before[-1] != -1:
            raise BenchError(f"the output rests high after {start * 1e9:.3f} ns with the enable low")


def nodesets(vectors):
    """.nodeset lines for every node voltage at the first time point of a run."""
    lines = []
    for name, values in vectors.items():
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in name:
            lines.append(f".nodeset v({node[1]})={values[0]:.9g}")
    if not lines:
        raise BenchError("the run saved no node voltage")
    return lines


def mismatch_applied(header_text):
    """True when the kit header loads mismatch models."""
    return re.search(r"(?m)^\.lib\s+\S+\s+\w+_mismatch\s*$", header_text) is not None


def logic(initial, changes, vdd, edge=EDGE):
    """A logic level from initial, with 50 ps ramps centred on each change (time, level)."""
    points, level = [(0.0, initial * vdd)], initial
    for when, new in changes:
        points += [(when - edge / 2, level * vdd), (when + edge / 2, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{when:.6e} {value:g}" for when, value in points) + ")"


def bias_lines(supply):
    return [f"xbias {supply} 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
            "xw_ib_cml ib_cml 0 cparasitic c=20f",
            "xw_ib_gate ib_gate 0 cparasitic c=30f",
            "xw_ib_obuf ib_obuf 0 cparasitic c=40f",
            "xw_ib_tail ib_tail 0 cparasitic c=30f",
            "xw_icp_ref icp_ref 0 cparasitic c=20f",
            "xw_vpreset vpreset 0 cparasitic c=20f"]


def divider_lines(clock_p, clock_n, supply, power_down):
    """The feedback divider's first stages on the clock, loaded as in naplo_pll."""
    return [f"xdiv2 {supply} 0 {clock_p} {clock_n} d2ip d2in d2qp d2qn ib_cml {power_down} naplo_div2cml",
            "xw_d2ip d2ip 0 cparasitic c=4f",
            "xw_d2in d2in 0 cparasitic c=4f",
            "xw_d2qp d2qp 0 cparasitic c=12f",
            "xw_d2qn d2qn 0 cparasitic c=12f",
            f"xdiv4 {supply} 0 d2ip d2in d4 d4clk {power_down} naplo_div2tspc",
            "xw_d4 d4 0 cparasitic c=12f",
            "xw_d4clk d4clk 0 cparasitic c=6f",
            "* the divide-by-8's clock input",
            "xd4load d4 0 cparasitic c=6f"]


def output_lines(clock_p, clock_n, enable, power_down):
    return [f"xsync vdds 0 d4clk d4 {enable} en_s en_sb {power_down} naplo_sync",
            "xw_en_s en_s 0 cparasitic c=10f",
            "xw_en_sb en_sb 0 cparasitic c=10f",
            f"xgate vddg 0 {clock_p} {clock_n} d2qp d2qn en_s en_sb gp gn ib_gate {power_down} naplo_gate",
            "xw_gp gp 0 cparasitic c=6f",
            "xw_gn gn 0 cparasitic c=6f",
            f"xobuf vddo 0 gp gn outp outn ib_obuf {power_down} naplo_obuf",
            "* receiver input and 200 um of wire on each side",
            "xcl_outp outp 0 cparasitic c=100f",
            "xcl_outn outn 0 cparasitic c=100f",
            "xw_outp outp 0 cparasitic c=40f",
            "xw_outn outn 0 cparasitic c=40f"]


def header(setup, title):
    return [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']


def oscillator_deck(setup, title, steps, vctrl, stop):
    """The oscillator loaded as in the loop, with the band steps (time, code) and the tuning line held at vctrl."""
    return "\n".join([
        *header(setup, title),
        "vdd vdd 0 {vdd}",
        "vddg vddg 0 {vdd}",
        "vddo vddo 0 {vdd}",
        "vdds vdds 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "vpd pd 0 0",
        "ven ens 0 {vdd}",
        f"ren ens en {SOURCE}",
        *bias_lines("vddl"),
        f"vctrl vctrl 0 {vctrl:.6f}",
        *band_sources(steps, setup["vdd"]),
        "xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core",
        "xcoil tankp tankn ct 0 naplo_coil",
        "xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank",
        "xw_tankp tankp 0 cparasitic c=8f",
        "xw_tankn tankn 0 cparasitic c=8f",
        *divider_lines("tankp", "tankn", "vddl", "pd"),
        *output_lines("tankp", "tankn", "en", "pd"),
        "ikick tankn tankp pulse(0 1m 0.1n 20p 20p 100p 1)",
        OPTIONS,
        ".save v(tankp) v(tankn)",
        f".tran {PERIOD / 200:.4e} {stop:.6e} 0 {PERIOD / 50:.4e}",
        ".end", ""])


def output_deck(setup, title, clock, enable, power_down, stop, save, start=()):
    """The divider's first stages, the synchroniser, the gate and the buffer on the tank's clock; the enable and
    the power-down of the output path each behind 200 ohm, the dividers powered throughout; start holds
    .nodeset lines that spare the operating point its gmin stepping."""
    frequency, swing, common = clock
    return "\n".join([
        *header(setup, title),
        "vddg vddg 0 {vdd}",
        "vddo vddo 0 {vdd}",
        "vdds vdds 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        *bias_lines("vddb"),
        "* the tank's swing and common mode at this corner and frequency",
        f"vclkp clkps 0 sin({common:.6f} {swing / 2:.6f} {frequency:.6e} 0 0 0)",
        f"vclkn clkns 0 sin({common:.6f} {-swing / 2:.6f} {frequency:.6e} 0 0 0)",
        f"rclkp clkps clkp {SOURCE}",
        f"rclkn clkns clkn {SOURCE}",
        f"ven ens 0 {enable}",
        f"ren ens en {SOURCE}",
        f"vpd pds 0 {power_down}",
        f"rpd pds pd {SOURCE}",
        "vpdd pdd 0 0",
        *divider_lines("clkp", "clkn", "vddd", "pdd"),
        *output_lines("clkp", "clkn", "en", "pd"),
        OPTIONS,
        *start,
        f".save {' '.join(save)}",
        f".tran {1 / frequency / 200:.4e} {stop:.6e} 0 {1 / frequency / 50:.4e}",
        ".end", ""])


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup["vdd"]
        self.cpu = []

    def simulate(self, name, text, keep=False):
        _, cpu = spice_run.batch(self.setup["folder"], name, text)
        self.cpu.append(cpu)
        path = self.setup["folder"] / f"{name}.raw"
        vectors = waveform.read_raw(path)
        if not keep:
            path.unlink()
        return vectors

    def bands(self, targets):
        """Band code that the search keeps for each target, from the swept codes at vdd/2."""
        middle = self.vdd / 2
        steps = [(0.0 if index == 0 else CODE_START + (index - 1) * CODE_SEGMENT, code)
                 for index, code in enumerate(SWEPT_CODES)]
        stop = CODE_START + (len(SWEPT_CODES) - 1) * CODE_SEGMENT
        vectors = self.simulate("codes", oscillator_deck(self.setup, "naplo gate bench: band codes at vdd/2",
                                                         steps, middle, stop))
        time = vectors["time"]
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"the band run stopped at {time[-1]:.4e} s")
        rising = waveform.crossings(time, waveform.vector(vectors, "tankp") - waveform.vector(vectors, "tankn"), 0.0)
        found = []
        for end in [when for when, _ in steps[1:]] + [stop]:
            window = rising[(rising >= end - READ) & (rising <= end)]
            if len(window) < 5:
                raise BenchError(f"the oscillator is not running before {end * 1e9:.1f} ns")
            found.append(waveform.frequency(window))
        return {target: spur.band_code(found, SWEPT_CODES, target) for target in targets}, found

    def tank(self, code, target):
        """The tuning voltage that gives the target in the kept band, and the tank's swing and common mode
        there, from two runs a tenth of a volt either side of vdd/2."""
        points = []
        for step in TUNING_STEPS:
            vctrl = self.vdd / 2 + step
            vectors = self.simulate(f"tuning_{target / 1e9:.2f}_{vctrl:.3f}", oscillator_deck(
                self.setup, f"naplo gate bench: band {code} at {vctrl:.3f} V", [(0.0, code)], vctrl, TUNING_STOP))
            points.append((vctrl, tank_clock(vectors["time"], waveform.vector(vectors, "tankp"),
                                             waveform.vector(vectors, "tankn"))))
        return tuning_point(points, target)


class Frequency:
    """Every gate run at one clock frequency."""

    def __init__(self, bench, frequency, swing, common):
        self.bench, self.setup, self.vdd = bench, bench.setup, bench.vdd
        self.clock = (frequency, swing, common)
        self.period = 1 / frequency
        self.slow = DIVIDE * self.period
        self.tag = f"{frequency / 1e9:.2f}"
        self.start = {}
        self.clock_offset = None
        self.edges = None
        self.shift = 0.0
        self.bisections = BISECTIONS

    def run(self, name, title, enable, power_down, stop, save, start=(), keep=False):
        """One run; unless it is the operating point or the clock run, its synchroniser's clock must rise where
        the clock run's did."""
        checked = self.edges is not None
        save = [*save, f"v({SLOW_CLOCK})"] if checked else save
        vectors = self.bench.simulate(f"{name}_{self.tag}", output_deck(self.setup, title, self.clock, enable,
                                                                        power_down, stop, save, start), keep)
        if checked:
            found = waveform.crossings(vectors["time"], waveform.vector(vectors, SLOW_CLOCK), self.vdd / 2, True)
            expected = self.edges[self.edges < vectors["time"][-1] - self.slow / 4]
            found = found[found > self.edges[0] - self.slow / 2][:len(expected)]
            if len(found) == len(expected):
                self.shift = max(self.shift, float(np.max(np.abs(found - expected))))
            if len(found) != len(expected) or np.any(np.abs(found - expected) > CLOCK_TOLERANCE):
                raise BenchError(f"the synchroniser's clock in {name} rises at {np.round(found * 1e12, 2)} ps, "
                                 f"not at {np.round(expected * 1e12, 2)} ps as in the clock run")
        return vectors

    def state(self, level):
        """Operating point with the enable held at level, kept as the starting guess of later runs; the enabled
        one starts from the disabled one, so that both find the dividers in the same state."""
        vectors = self.run(f"state_{level}", "naplo gate bench: operating point with the enable held",
                           f"{level * self.vdd:g}", "0", self.period / 100, ["all"], self.start.get(0, ()))
        self.start[level] = nodesets(vectors)
        if level == 0:
            self.clock_offset = float(waveform.vector(vectors, "xgate.kp")[0] - waveform.vector(vectors, "xgate.kn")[0])

    def clock_edges(self):
        """Rising edges of the synchroniser's clock in a run from the operating point, which every later run
        repeats, because each starts from the same point and the enable does not reach the dividers."""
        vectors = self.run("clock", "naplo gate bench: the synchroniser's clock", "0", "0", CLOCK_RUN,
                           [f"v({SLOW_CLOCK})"], self.start[0])
        self.edges = rising_edges(vectors["time"], waveform.vector(vectors, SLOW_CLOCK), self.vdd / 2, CLOCK_START)
        spacing = float(np.mean(np.diff(self.edges)))
        if abs(spacing - self.slow) > self.slow / 50:
            raise BenchError(f"the synchroniser's clock runs at {spacing * 1e12:.1f} ps, not {self.slow * 1e12:.1f} ps")

    def decision(self, rising, when, name):
        """True when the first flop holds the enable's new level as the second flop takes it."""
        observed = self.edges[OBSERVED_EDGE] - self.slow / 20
        start = 0 if rising else 1
        vectors = self.run(name, "naplo gate bench: one enable edge against the synchroniser's first flop",
                           logic(start, [(when, 1 - start)], self.vdd), "0", observed + self.slow / 40,
                           [f"v({FIRST_FLOP})"], self.start[start])
        held = np.interp(observed, vectors["time"], waveform.vector(vectors, FIRST_FLOP))
        return bool(held > self.vdd / 2) == rising

    def instant(self, rising):
        """The enable's time at which the first flop's decision turns over, by bisection."""
        runs = iter(range(1, self.bisections + 3))
        name = f"decision_{'rise' if rising else 'fall'}"
        edge = self.edges[OBSERVED_EDGE - 1]
        low, high = bisect(lambda when: self.decision(rising, when, f"{name}_{next(runs)}"),
                           edge - self.slow / 4, edge + self.slow / 4, self.bisections)
        return (low + high) / 2

    def instant_run(self, rise, fall):
        """Standby exit, reference loss and its return, and standby entry, every enable edge at the instant."""
        def next_edge(instant, after):
            return instant + np.ceil((after - instant) / self.slow) * self.slow

        wake = next_edge(rise, EXIT_AT + POWER_UP)
        loss = next_edge(fall, wake + ENABLED * self.slow)
        back = next_edge(rise, loss + DISABLED * self.slow)
        entry = next_edge(fall, back + ENABLED * self.slow)
        sleep = entry + CLOSE
        stop = sleep + TAIL
        vectors = self.run("instant", "naplo gate bench: standby exit, reference loss and standby entry at the "
                           "decision instant", logic(0, [(wake, 1), (loss, 0), (back, 1), (entry, 0)], self.vdd),
                           logic(0, [(STANDBY_AT, 1), (EXIT_AT, 0), (sleep, 1)], self.vdd), stop,
                           ["v(outp)", "v(outn)", "i(vddg)", "i(vddo)", "i(vdds)"], self.start[0], keep=True)
        time = vectors["time"]
        edges = transitions(time, waveform.vector(vectors, "outp") - waveform.vector(vectors, "outn"))
        # what the output does before the standby at the start is the run's own start from the operating point
        cases(edges, [(EXIT_AT, wake, False), (wake, loss, True), (loss, back, False), (back, entry, True),
                      (entry, stop, False)], self.period, LATENCY)
        currents = {block: -waveform.vector(vectors, f"i({supply})")
                    for block, supply in (("gate", "vddg"), ("buffer", "vddo"), ("synchroniser", "vdds"))}

        def mean_before(current, edge):
            return waveform.mean_between(time, current, edge - (CURRENT_CYCLES + 1) * self.period, edge - self.period)

        # both in the disabled state: before the first enable, and once the output has stopped for standby entry
        for block in ("gate", "buffer"):
            woken, settled = mean_before(currents[block], wake), mean_before(currents[block], sleep)
            if abs(woken - settled) > POWERED * settled:
                raise BenchError(f"the {block} draws {woken * 1e3:.3f} mA {POWER_UP * 1e9:.0f} ns after power-up, "
                                 f"{settled * 1e3:.3f} mA once settled")
        found = pulses(edges)
        figures = {"exit": shortest(found, EXIT_AT, loss), "loss": shortest(found, loss, entry),
                   "entry": shortest(found, entry)}
        if None in figures.values():
            raise BenchError(f"a case made no output pulse: {figures}")
        return {"pulses": [pulse for pulse in found if pulse[0] >= EXIT_AT], **figures,
                **{block: mean_before(current, loss) for block, current in currents.items()}}

    def offset_run(self, rise, fall, shifts, output_phases=OUTPUT_PHASES):
        """Enable edges at the instants plus each pair of shifts (rising, falling), then at the output bench's
        phases, with the output path powered."""
        changes, windows, start = [], [], 0.0
        for index, (early, late) in enumerate(shifts):
            cycle = OFFSET_START + 2 * index * OFFSET_SPACING
            on = rise + cycle * self.slow + early
            off = fall + (cycle + OFFSET_SPACING) * self.slow + late
            changes += [(on, 1), (off, 0)]
            windows += [(start, on, False), (on, off, True)]
            start = off
        first = start + OFFSET_SPACING * self.slow
        for index, phase in enumerate(output_phases):
            when = first + (index * OUTPUT_SPACING + phase) * self.period
            if index % 2 == 0:
                windows.append((start, when, False))
            else:
                windows.append((start, when, True))
            changes.append((when, 1 - index % 2))
            start = when
        stop = start + DISABLED * self.slow
        windows.append((start, stop, False))
        vectors = self.run("offsets", "naplo gate bench: enable edges at offsets from the decision instants and "
                           "at the output bench's phases", logic(0, changes, self.vdd), "0", stop,
                           ["v(outp)", "v(outn)"], self.start[0])
        edges = transitions(vectors["time"], waveform.vector(vectors, "outp") - waveform.vector(vectors, "outn"))
        cases(edges, windows, self.period, LATENCY)
        found = [pulse for pulse in pulses(edges) if pulse[0] >= rise + OFFSET_COUNTED * self.slow]
        seeded = 2 * len(shifts)
        rising = [shortest(found, on, off) for on, off, _ in windows[1:seeded:2]]
        falling = [shortest(found, off, following) for off, following, _ in windows[2:seeded + 1:2]]
        phases = [shortest(found, begin, end) for begin, end, _ in windows[seeded + 1:]] if output_phases else []
        if None in rising or None in falling or None in phases:
            raise BenchError("an enable edge at an offset made no output pulse")
        return {"pulses": found, "rise": rising, "fall": falling, "phases": phases}

    def measure(self, seed, output_phases=OUTPUT_PHASES, count=OFFSETS):
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            self.state(0)
            self.state(1)
            self.clock_edges()
            rise, fall = pool.map(self.instant, (True, False))
            shifts = [(shift, shift) for shift in offsets(seed, count, self.slow)]
            instant, offset = pool.map(lambda job: job(), (lambda: self.instant_run(rise, fall),
                                                           lambda: self.offset_run(rise, fall, shifts,
                                                                                   output_phases)))
        widths = [width for _, width, _ in instant["pulses"] + offset["pulses"]]
        if not widths:
            raise BenchError("no output pulse in any case")
        percent = 100 / self.period
        tag = self.tag.replace(".", "g")
        figures = {
            f"delay_rise_{tag}_ps": ((rise - self.edges[0]) % self.slow) * 1e12,
            f"delay_fall_{tag}_ps": ((fall - self.edges[0]) % self.slow) * 1e12,
            f"clock_offset_{tag}_mv": self.clock_offset * 1e3,
            f"clock_shift_{tag}_ps": self.shift * 1e12,
            **{f"pulse_{name}_{tag}_pct": instant[name] * percent for name in ("exit", "loss", "entry")},
            f"pulse_offset_rise_{tag}_pct": min(offset["rise"]) * percent,
            f"pulse_offset_fall_{tag}_pct": min(offset["fall"]) * percent,
            f"i_gate_{tag}_ma": instant["gate"] * 1e3,
            f"i_obuf_{tag}_ma": instant["buffer"] * 1e3,
            f"i_sync_{tag}_ma": instant["synchroniser"] * 1e3,
            f"min_pulse_{tag}_pct": min(widths) * percent,
        }
        if offset["phases"]:
            figures[f"pulse_output_phases_{tag}_pct"] = min(offset["phases"]) * percent
        return figures, min(widths) * percent


def main():
    setup = spice_run.corner()
    bench = Bench(setup)
    before = spice_run.cpu_seconds()
    # the corners run without a seed of their own
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    sample = mismatch_applied(Path(setup["header"]).read_text())
    targets = TARGETS[:1] if sample else TARGETS

    codes, swept = bench.bands(targets)
    figures, shortest_pcts = {}, []
    for swept_code, frequency in zip(SWEPT_CODES, swept):
        figures[f"f_code{swept_code}_mid_ghz"] = frequency / 1e9
    for target in targets:
        vctrl, swing, common = bench.tank(codes[target], target)
        tag = f"{target / 1e9:.2f}".replace(".", "g")
        figures.update({f"band_{tag}": codes[target], f"vctrl_{tag}_v": vctrl, f"tank_swing_{tag}_v": swing,
                        f"tank_common_{tag}_v": common})
        run = Frequency(bench, target, swing, common)
        # the output bench's phases are the corners' own; a sample takes the seeded offsets alone
        if sample:
            run.bisections = SAMPLE_BISECTIONS
            found, worst = run.measure(seed, (), SAMPLE_OFFSETS)
        else:
            found, worst = run.measure(seed)
        if sample and not abs(run.clock_offset) > 1e-6:
            raise BenchError("the header loads mismatch models, but the clock buffer shows no offset")
        figures.update(found)
        shortest_pcts.append(worst)
    figures["offset_seed"] = seed
    figures["cpu_s"] = spice_run.cpu_seconds() - before
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"min_pulse_pct = {min(shortest_pcts):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError) as problem:
        print(f"gate bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
