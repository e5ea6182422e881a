#!/usr/bin/env python3
"""Shortest output pulse of the gate and buffer on standby entry and exit and on reference loss, with the enable's
edges bisected onto the latches' decision instants and at seeded offsets across a period."""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError  # noqa: E402

FREQUENCY = 5.12e9
PERIOD = 1 / FREQUENCY
EDGE = 50e-12
SOURCE = 200
MAX_STEP = PERIOD / 50

OPTIONS = ".options method=trap"

# a pulse must take the differential output past this on both sides to count
HYSTERESIS = 0.01

# oscillator run: the band that the search tries first, tuning line at vdd/2
BAND = 16
OSCILLATOR_STOP = 8e-9
READ = 2e-9
SETTLED = 0.03

# latches whose decision is bisected, and when each is read, in periods after a rising zero crossing of the clock:
# the first latch at the end of its hold, the gating latch an eighth of a period after the output gate opens on it,
# where a half level cuts the output pulse short
LATCHES = {"first": (("xgate.q0p", "xgate.q0n"), 0.5), "gating": (("xgate.q2p", "xgate.q2n"), 1.125)}
CLOCK_PAIR = ("xgate.kp", "xgate.kn")
OBSERVED_CYCLE = 3
# 14 halvings of two periods leave 24 fs, less than the 40 fs that the latch's own thermal noise (0.4 mV on 30 fF)
# makes of the enable's slope, so a finer instant would not exist in the part
BISECTIONS = 14

# instant run: times in seconds, enabled and disabled stretches in periods
EXIT_AT = 1e-9
POWER_UP = 60e-9
ENABLED = 10
DISABLED = 10
# the logic powers down 4 clk80 cycles after it closes the gate
CLOSE = 50e-9
TAIL = 3e-9

# offset run
OFFSETS = 8
OFFSET_START = 6
OFFSET_SPACING = 6

SETTLE = 4
CURRENT_CYCLES = 5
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


def offsets(seed, count=OFFSETS, period=PERIOD):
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


def cases(edges, windows, spacing=PERIOD, settle=SETTLE):
    """Check that the output runs in every window where the enable is high and rests low where it is low.

    windows are (start, stop, enabled); the first settle periods of each are left to the latches."""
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


def output_lines(clock_p, clock_n, enable, power_down):
    return [f"xgate vddg 0 {clock_p} {clock_n} {enable} gp gn ib_gate {power_down} naplo_gate",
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


def oscillator_deck(setup):
    vdd = setup["vdd"]
    return "\n".join([
        *header(setup, "naplo gate bench: oscillator loaded as in the loop, band 16 at vdd/2"),
        "vdd vdd 0 {vdd}",
        "vddg vddg 0 {vdd}",
        "vddo vddo 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "vpd pd 0 0",
        "ven en 0 {vdd}",
        *bias_lines("vddl"),
        "vctrl vctrl 0 {vdd/2}",
        *[f"vb{bit} b{bit}src 0 {vdd * (BAND >> bit & 1):g}" for bit in range(5)],
        *[f"rb{bit} b{bit}src b{bit} {SOURCE}" for bit in range(5)],
        "xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core",
        "xcoil tankp tankn ct 0 naplo_coil",
        "xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank",
        "xw_tankp tankp 0 cparasitic c=8f",
        "xw_tankn tankn 0 cparasitic c=8f",
        "xdiv2 vddl 0 tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml",
        "xw_d2ip d2ip 0 cparasitic c=4f",
        "xw_d2in d2in 0 cparasitic c=4f",
        "xw_d2qp d2qp 0 cparasitic c=4f",
        "xw_d2qn d2qn 0 cparasitic c=4f",
        "xdiv4 vddl 0 d2ip d2in d4 pd naplo_div2tspc",
        "xw_d4 d4 0 cparasitic c=6f",
        "xd4load d4 0 cparasitic c=6f",
        *output_lines("tankp", "tankn", "en", "pd"),
        "ikick tankn tankp pulse(0 1m 0.1n 20p 20p 100p 1)",
        OPTIONS,
        ".save v(tankp) v(tankn)",
        f".tran {MAX_STEP / 4:.4e} {OSCILLATOR_STOP:.6e} 0 {MAX_STEP:.4e}",
        ".end", ""])


def output_deck(setup, title, clock, enable, power_down, stop, save, start=()):
    """The gate and buffer with the tank's clock, the enable and the power-down each behind 200 ohm; start holds
    .nodeset lines that spare the operating point its gmin stepping."""
    frequency, swing, common = clock
    return "\n".join([
        *header(setup, title),
        "vddg vddg 0 {vdd}",
        "vddo vddo 0 {vdd}",
        "vddb vddb 0 {vdd}",
        *bias_lines("vddb"),
        "* the tank's swing and common mode at this corner, at 5.12 GHz",
        f"vclkp clkps 0 sin({common:.6f} {swing / 2:.6f} {frequency:.6e} 0 0 0)",
        f"vclkn clkns 0 sin({common:.6f} {-swing / 2:.6f} {frequency:.6e} 0 0 0)",
        f"rclkp clkps clkp {SOURCE}",
        f"rclkn clkns clkn {SOURCE}",
        f"ven ens 0 {enable}",
        f"ren ens en {SOURCE}",
        f"vpd pds 0 {power_down}",
        f"rpd pds pd {SOURCE}",
        *output_lines("clkp", "clkn", "en", "pd"),
        OPTIONS,
        *start,
        f".save {' '.join(save)}",
        f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        ".end", ""])


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup["vdd"]
        self.start = {}
        self.clock_offset = None

    def simulate(self, name, text):
        spice_run.batch(self.setup["folder"], name, text)
        path = self.setup["folder"] / f"{name}.raw"
        vectors = waveform.read_raw(path)
        path.unlink()
        return vectors

    def tank(self):
        vectors = self.simulate("oscillator", oscillator_deck(self.setup))
        return tank_clock(vectors["time"], waveform.vector(vectors, "tankp"), waveform.vector(vectors, "tankn"))

    def state(self, clock, level):
        """Operating point with the enable held at level, kept as the starting guess of later runs."""
        vectors = self.simulate(f"state_{level}", output_deck(
            self.setup, "naplo gate bench: operating point with the enable held", clock, f"{level * self.vdd:g}", "0",
            PERIOD / 100, ["all"]))
        self.start[level] = nodesets(vectors)
        if level == 0:
            self.clock_offset = float(waveform.vector(vectors, CLOCK_PAIR[0])[0]
                                      - waveform.vector(vectors, CLOCK_PAIR[1])[0])

    def decision(self, clock, latch, rising, when, name):
        """True when the latch holds the enable's new level when it is read after the edge."""
        nodes, read = LATCHES[latch]
        observed = (OBSERVED_CYCLE + read) * PERIOD
        start = 0 if rising else 1
        text = output_deck(self.setup, f"naplo gate bench: one enable edge against the {latch} latch", clock,
                           logic(start, [(when, 1 - start)], self.vdd), "0", observed + PERIOD / 8,
                           [f"v({node})" for node in nodes], self.start[start])
        vectors = self.simulate(name, text)
        difference = waveform.vector(vectors, nodes[0]) - waveform.vector(vectors, nodes[1])
        held = np.interp(observed, vectors["time"], difference)
        return bool(held > 0) == rising

    def instant(self, clock, latch, rising):
        """The enable's delay at which the latch's output stays balanced longest, by bisection."""
        observed = (OBSERVED_CYCLE + LATCHES["first"][1]) * PERIOD
        runs = iter(range(1, BISECTIONS + 3))
        name = f"decision_{latch}_{'rise' if rising else 'fall'}"
        low, high = bisect(lambda when: self.decision(clock, latch, rising, when, f"{name}_{next(runs)}"),
                           observed - 2 * PERIOD, observed, BISECTIONS)
        return (low + high) / 2

    def instant_run(self, clock, rise, fall):
        """Standby exit, reference loss and its return, and standby entry, every enable edge at the instant."""
        def next_edge(instant, after):
            return instant + np.ceil((after - instant) / PERIOD) * PERIOD

        wake = next_edge(rise, EXIT_AT + POWER_UP)
        loss = next_edge(fall, wake + ENABLED * PERIOD)
        back = next_edge(rise, loss + DISABLED * PERIOD)
        entry = next_edge(fall, back + ENABLED * PERIOD)
        sleep = entry + CLOSE
        stop = sleep + TAIL
        vectors = self.simulate("instant", output_deck(
            self.setup, "naplo gate bench: standby exit, reference loss and standby entry at the decision instant",
            clock, logic(0, [(wake, 1), (loss, 0), (back, 1), (entry, 0)], self.vdd),
            logic(1, [(EXIT_AT, 0), (sleep, 1)], self.vdd), stop, ["v(outp)", "v(outn)", "i(vddg)", "i(vddo)"]))
        time = vectors["time"]
        edges = transitions(time, waveform.vector(vectors, "outp") - waveform.vector(vectors, "outn"))
        cases(edges, [(0, wake, False), (wake, loss, True), (loss, back, False), (back, entry, True),
                      (entry, stop, False)])
        gate, buffer = -waveform.vector(vectors, "i(vddg)"), -waveform.vector(vectors, "i(vddo)")

        def mean_before(current, edge):
            return waveform.mean_between(time, current, edge - (CURRENT_CYCLES + 1) * PERIOD, edge - PERIOD)

        for current, block in ((gate, "gate"), (buffer, "buffer")):
            woken, settled = mean_before(current, wake), mean_before(current, back)
            if abs(woken - settled) > POWERED * settled:
                raise BenchError(f"the {block} draws {woken * 1e3:.3f} mA {POWER_UP * 1e9:.0f} ns after power-up, "
                                 f"{settled * 1e3:.3f} mA once settled")
        found = pulses(edges)
        figures = {"exit": shortest(found, 0, loss), "loss": shortest(found, loss, entry),
                   "entry": shortest(found, entry)}
        if None in figures.values():
            raise BenchError(f"a case made no output pulse: {figures}")
        return {"pulses": found, **figures, "gate": mean_before(gate, loss), "buffer": mean_before(buffer, loss)}

    def offset_run(self, clock, rise, fall, shifts):
        """Enable edges at the instants plus each pair of shifts (rising, falling), with the output powered."""
        changes, windows, start = [], [], 0.0
        for index, (early, late) in enumerate(shifts):
            cycle = OFFSET_START + 2 * index * OFFSET_SPACING - OBSERVED_CYCLE
            on = rise + cycle * PERIOD + early
            off = fall + (cycle + OFFSET_SPACING) * PERIOD + late
            changes += [(on, 1), (off, 0)]
            windows += [(start, on, False), (on, off, True)]
            start = off
        stop = start + DISABLED * PERIOD
        windows.append((start, stop, False))
        vectors = self.simulate("offsets", output_deck(
            self.setup, "naplo gate bench: enable edges at offsets from the decision instants", clock,
            logic(0, changes, self.vdd), "0", stop, ["v(outp)", "v(outn)"], self.start[0]))
        edges = transitions(vectors["time"], waveform.vector(vectors, "outp") - waveform.vector(vectors, "outn"))
        cases(edges, windows)
        found = pulses(edges)
        rising = [shortest(found, on, off) for on, off, _ in windows[1::2]]
        falling = [shortest(found, off, following) for off, following, _ in windows[2::2]]
        if None in rising or None in falling:
            raise BenchError("an enable edge at an offset made no output pulse")
        return {"pulses": found, "rise": rising, "fall": falling}


def main():
    setup = spice_run.corner()
    bench = Bench(setup)
    before = spice_run.cpu_seconds()
    # the corners run without a seed of their own
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    sample = mismatch_applied(Path(setup["header"]).read_text())

    tank = bench.tank()
    clock = (FREQUENCY, tank[1], tank[2])
    jobs = [(latch, rising) for latch in LATCHES for rising in (True, False)]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda level: bench.state(clock, level), (0, 1)))
        found = dict(zip(jobs, pool.map(lambda job: bench.instant(clock, *job), jobs)))
        rise, fall = found["first", True], found["first", False]
        shifts = [(shift, shift) for shift in offsets(seed)]
        shifts.append((found["gating", True] - rise, found["gating", False] - fall))
        instant, offset = pool.map(lambda job: job(), (lambda: bench.instant_run(clock, rise, fall),
                                                       lambda: bench.offset_run(clock, rise, fall, shifts)))

    if sample and not abs(bench.clock_offset) > 1e-6:
        raise BenchError("the header loads mismatch models, but the clock buffer shows no offset")
    widths = [width for _, width, _ in instant["pulses"] + offset["pulses"]]
    if not widths:
        raise BenchError("no output pulse in any case")
    percent = 100 / PERIOD
    print(f"tank_frequency_ghz = {tank[0] / 1e9:.4f}")
    print(f"tank_swing_v = {tank[1]:.4f}")
    print(f"tank_common_v = {tank[2]:.4f}")
    for (latch, rising), when in found.items():
        print(f"delay_{latch}_{'rise' if rising else 'fall'}_ps = {(when % PERIOD) * 1e12:.4f}")
    print(f"clock_offset_mv = {bench.clock_offset * 1e3:.4f}")
    print(f"offset_seed = {seed}")
    for name in ("exit", "loss", "entry"):
        print(f"pulse_{name}_pct = {instant[name] * percent:.2f}")
    print(f"pulse_offset_rise_pct = {min(offset['rise'][:-1]) * percent:.2f}")
    print(f"pulse_offset_fall_pct = {min(offset['fall'][:-1]) * percent:.2f}")
    print(f"pulse_gating_rise_pct = {offset['rise'][-1] * percent:.2f}")
    print(f"pulse_gating_fall_pct = {offset['fall'][-1] * percent:.2f}")
    print(f"i_gate_ma = {instant['gate'] * 1e3:.4f}")
    print(f"i_obuf_ma = {instant['buffer'] * 1e3:.4f}")
    print(f"cpu_s = {spice_run.cpu_seconds() - before:.0f}")
    print(f"min_pulse_pct = {min(widths) * percent:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError) as problem:
        print(f"gate bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
