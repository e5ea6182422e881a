#!/usr/bin/env python3
"""Quadrature output: I/Q phase error, duty cycle, pulses at the enable's edges, power and swing of the two
2.56 GHz outputs behind the CML divide-by-two, with the real oscillator near 5.12 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gate  # noqa: E402
import spice_run  # noqa: E402
import spur  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError, band_sources  # noqa: E402

TARGET = 5.12e9
PERIOD = 2 / TARGET
SOURCE = 200
EDGE = 50e-12
MAX_STEP = 1 / TARGET / 50

# tuning line held by the filter with the pump on hold (incremental resistance near mid-window at tt)
HOLD_RESISTANCE = 670e6
KICK = 0.3
TANK_GUESS = 0.5

# band steps at vdd/2, the frequency read over the end of each
SWEPT_CODES = (0, 8, 16, 24, 31)
START = 6e-9
SEGMENT = 3.5e-9
READ = 2.5e-9

# main run: the enable rises once the tank's swing has settled, whole cycles are measured before it falls,
# and shorter pulses of the enable follow with their edges stepped across the period; each stretch is longer
# than the synchroniser's latency of up to 9 periods
DIVIDER_RELEASE = 2e-9
ENABLE = 10e-9
SWING_READ = 2e-9
SETTLED = 0.03
DISABLED_CYCLES = 8
SETTLE_CYCLES = 12
MEASURED_CYCLES = 16
REST_CYCLES = 10
PAIRS = 5
ON_CYCLES = 12
OFF_CYCLES = 12

# power-down and wake run of the quadrature path alone
WAKE = 20e-9
WAKE_STOP = 400e-9
WAKE_BAND = 0.02

# Q leads I by a quarter period, because Q is the master latch's output and I the slave's
EXPECTED_DEG = -90.0

# a pulse must take the differential output past this on both sides to count
HYSTERESIS = 0.02

OUTPUTS = {"i": ("clk_ip", "clk_in"), "q": ("clk_qp", "clk_qn")}
DIVIDER = {"i": ("d2ip", "d2in"), "q": ("d2qp", "d2qn")}


# measurements

def edges(time, value):
    """Rising and falling zero crossings of a differential waveform."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise BenchError("time and value must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must rise")
    return waveform.crossings(time, value, 0.0, True), waveform.crossings(time, value, 0.0, False)


def inside(times, start, stop):
    times = np.asarray(times, float)
    return times[(times >= start) & (times <= stop)]


def phase_errors(reference, other, period, expected=EXPECTED_DEG):
    """Deviation from expected (degrees) of each crossing of other against a reference crossing.

    Each reference crossing is paired with the crossing of other that lies nearest to where expected puts it,
    so an inverted output shows as 180 degrees."""
    reference, other = np.asarray(reference, float), np.asarray(other, float)
    if len(reference) < 2 or len(other) < 2:
        raise BenchError("a phase needs two crossings or more on each side")
    if not period > 0:
        raise BenchError("the period must be positive")
    aim = reference + expected / 360 * period
    slot = np.clip(np.searchsorted(other, aim), 1, len(other) - 1)
    nearest = np.where(np.abs(other[slot - 1] - aim) <= np.abs(other[slot] - aim), other[slot - 1], other[slot])
    missing = np.abs(nearest - aim) > period / 2
    if np.any(missing):
        raise BenchError(f"{np.count_nonzero(missing)} crossings have no partner within half a period")
    return (nearest - reference) / period * 360 - expected


def iq_error(crossings_i, crossings_q, start, stop, expected=EXPECTED_DEG):
    """Largest deviation from expected of Q's crossings against I's over start to stop, rising against rising
    and falling against falling (signed, degrees), and I's mean period there. crossings are (rising, falling)."""
    rising_i, falling_i = (inside(times, start, stop) for times in crossings_i)
    if len(rising_i) < 3 or len(falling_i) < 3:
        raise BenchError(f"I has {len(rising_i)} rising and {len(falling_i)} falling crossings in the window")
    period = 1 / waveform.frequency(rising_i)
    errors = np.concatenate([phase_errors(rising_i, crossings_q[0], period, expected),
                             phase_errors(falling_i, crossings_q[1], period, expected)])
    return float(errors[np.argmax(np.abs(errors))]), period


def duty_cycles(rising, falling, start, stop):
    """High time over period of every whole cycle from a rising crossing in start to stop, in percent."""
    rising, falling = inside(rising, start, stop), np.asarray(falling, float)
    if len(rising) < 2:
        raise BenchError("a duty cycle needs two rising crossings in the window")
    found = []
    for first, second in zip(rising[:-1], rising[1:]):
        between = falling[(falling > first) & (falling < second)]
        if len(between) != 1:
            raise BenchError(f"{len(between)} falling crossings between the rising crossings at "
                             f"{first * 1e9:.4f} and {second * 1e9:.4f} ns")
        found.append((between[0] - first) / (second - first) * 100)
    return np.array(found)


def pulse_widths(time, value, start, stop=np.inf, hysteresis=HYSTERESIS):
    """Widths of the pulses, high or low, that begin from start up to stop.

    A transition is a pass from below -hysteresis to above +hysteresis or back, timed at its last zero crossing.
    The stretch before the first transition is not a pulse, and neither is the one after the last."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges(time, value)
    times = np.array([when for when, _ in gate.transitions(time, value, hysteresis)])
    if len(times) < 2:
        return np.array([])
    begins = times[:-1]
    return np.diff(times)[(begins >= start) & (begins < stop)]


def swing(time, value, start, stop):
    """Differential peak-to-peak swing over start to stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = value[(time >= start) & (time <= stop)]
    if len(window) < 2:
        raise BenchError("no samples in the swing window")
    return float(window.max() - window.min())


def schedule(enable=ENABLE, period=PERIOD, pairs=PAIRS):
    """Rising and falling times of the enable: one long window whose last cycles are measured, then pairs short
    ones whose rising edges, and falling edges, fall at steps of period / (pairs + 1) from the first."""
    first = (SETTLE_CYCLES + MEASURED_CYCLES + 0.5) * period
    windows = [(enable, enable + first)]
    for index in range(1, pairs + 1):
        shift = index / (pairs + 1)
        on = enable + (SETTLE_CYCLES + MEASURED_CYCLES + REST_CYCLES + 1
                       + (index - 1) * (ON_CYCLES + OFF_CYCLES) + shift) * period
        windows.append((on, on + (ON_CYCLES + 0.5) * period))
    return windows


def output_figures(time, i_value, q_value, windows, cycles=MEASURED_CYCLES, rest=REST_CYCLES):
    """The judged figures of the two differential outputs, with the enable high over each (on, off) window.

    Phase error, duty cycle and swing are taken over the cycles cycles before the first window closes. The
    first pulse is the shortest that begins in a window up to half a period before it closes, and the last
    pulse the shortest from there to the next window. Both outputs must rest from rest periods after each
    window until the next, and run in every window."""
    time = np.asarray(time, float)
    crossings = {"i": edges(time, i_value), "q": edges(time, q_value)}
    enabled, disabled = windows[0]
    rising_i = inside(crossings["i"][0], enabled, disabled)
    if len(rising_i) < 3:
        raise BenchError(f"I has {len(rising_i)} rising crossings while enabled")
    period = 1 / waveform.frequency(rising_i)
    start = disabled - (cycles + 0.5) * period
    if start < enabled:
        raise BenchError("the enable is too short for the measured cycles")
    worst, _ = iq_error(crossings["i"], crossings["q"], start, disabled)
    duties = {name: duty_cycles(*found, start, disabled) for name, found in crossings.items()}
    for name, found in duties.items():
        if len(found) < cycles - 1:
            raise BenchError(f"{name} has {len(found)} whole cycles in the window, {cycles - 1} expected")

    first, last, misaligned = [], [], 0
    ends = [on for on, _ in windows[1:]] + [np.inf]
    for (on, off), following in zip(windows, ends):
        for name, value in (("i", i_value), ("q", q_value)):
            moving = np.concatenate(crossings[name])
            if np.any((moving > off + rest * period) & (moving < following)):
                raise BenchError(f"{name} still moves {rest} periods after the enable falls at {off * 1e9:.4f} ns")
            running = pulse_widths(time, value, on, off - period / 2)
            stopping = pulse_widths(time, value, off - period / 2, following)
            if len(running) < 2:
                raise BenchError(f"{name} does not run while the enable is high from {on * 1e9:.4f} ns")
            if len(stopping) == 0:
                raise BenchError(f"{name} stops before the enable falls at {off * 1e9:.4f} ns")
            first.append(running)
            last.append(stopping)
        starts = [found[0][found[0] > on] for found in (crossings["i"], crossings["q"])]
        if min(len(found) for found in starts) == 0:
            raise BenchError(f"an output does not start after the enable rises at {on * 1e9:.4f} ns")
        if not -period / 2 < starts[1][0] - starts[0][0] < 0:
            misaligned += 1

    every = np.concatenate(list(duties.values()))
    return {
        "period": period,
        "iq_error_signed_deg": worst,
        "iq_error_deg": abs(worst),
        "iq_error_ps": abs(worst) / 360 * period,
        "duty_min_pct": float(every.min()),
        "duty_max_pct": float(every.max()),
        "first_pulse_pct": float(np.concatenate(first).min() / period * 100),
        "last_pulse_pct": float(np.concatenate(last).min() / period * 100),
        "misaligned_starts": misaligned,
        "swing_v": min(swing(time, i_value, start, disabled), swing(time, q_value, start, disabled)),
    }


def start_time(time, current, release, band=WAKE_BAND):
    """Time from release until current first comes within band of its final value, the mean over the last
    quarter of the run. The two halves of that quarter must agree within band, or the current has not settled."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    edges(time, current)
    stop = time[-1]
    if not time[0] <= release < stop:
        raise BenchError("the release lies outside the run")
    eighth = (stop - release) / 8
    halves = [waveform.mean_between(time, current, stop - 2 * eighth, stop - eighth),
              waveform.mean_between(time, current, stop - eighth, stop)]
    final = sum(halves) / 2
    if not final > 0 or abs(halves[1] - halves[0]) > band * final:
        raise BenchError(f"the current does not settle: {halves[0] * 1e3:.4f} then {halves[1] * 1e3:.4f} mA")
    near = np.nonzero((time >= release) & (np.abs(current - final) <= band * final))[0]
    if len(near) == 0 or time[near[0]] > stop - 2 * eighth:
        raise BenchError("the current reaches its final value only in the last quarter of the run")
    return float(time[near[0]] - release)


def settled_swing(time, positive, negative, end, read=SWING_READ, settled=SETTLED):
    """The tank's differential peak-to-peak swing over the read before end, which must agree within settled
    with the read before it."""
    difference = np.asarray(positive, float) - np.asarray(negative, float)
    last = swing(time, difference, end - read, end)
    earlier = swing(time, difference, end - 2 * read, end - read)
    if abs(last - earlier) > settled * last:
        raise BenchError(f"the tank's swing still moves from {earlier:.3f} to {last:.3f} V before the enable")
    return last


# decks

def logic(initial, changes, vdd, edge=EDGE):
    """A logic output from initial (0 or 1), with 50 ps ramps centred on each change time (time, level)."""
    points, level = [f"0 {initial * vdd:g}"], initial
    for when, new in changes:
        points += [f"{when - edge / 2:.6e} {level * vdd:g}", f"{when + edge / 2:.6e} {new * vdd:g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def quadrature_lines(supply, bias_supply, vss="vss"):
    """The quadrature path as it is proposed for naplo_pll, with the supplies named so that a bench can read
    their currents."""
    return [
        "* quadrature output, a bias for each channel that powers down with pd",
        f"xbias_i {bias_supply} {vss} pd ib_spare_i ib_qgate_i ib_qobuf_i ib_sink_i ib_ref_i vpreset_i naplo_bias",
        f"xbias_q {bias_supply} {vss} pd ib_spare_q ib_qgate_q ib_qobuf_q ib_sink_q ib_ref_q vpreset_q naplo_bias",
        f"xw_ib_qgate_i ib_qgate_i {vss} cparasitic c=10f",
        f"xw_ib_qobuf_i ib_qobuf_i {vss} cparasitic c=10f",
        f"xw_ib_qgate_q ib_qgate_q {vss} cparasitic c=10f",
        f"xw_ib_qobuf_q ib_qobuf_q {vss} cparasitic c=10f",
        "* the divider's phases buffered for the path: a buffer for each gate's clock, and one of Q for the",
        "* flip-flops of both quadrature gates and of the main gate, whose twin on I keeps the divider balanced",
        f"xqbuf {supply} {vss} d2ip d2in d2qp d2qn bip bin bqp bqn fqp fqn ib_spare_i pd naplo_qbuf",
        f"xw_qbuf_ip d2ip {vss} cparasitic c=4f",
        f"xw_qbuf_in d2in {vss} cparasitic c=4f",
        f"xw_qbuf_qp d2qp {vss} cparasitic c=4f",
        f"xw_qbuf_qn d2qn {vss} cparasitic c=4f",
        "* a running copy of the converter on Q, its output unused, gives Q the load that I's converter gives I",
        f"xdiv4_q {supply} {vss} d2qp d2qn d4_q d4clk_q pd naplo_div2tspc",
        f"xw_d4_q d4_q {vss} cparasitic c=6f",
        "* about 80 um of shielded wire from the buffer to each gate",
        *[f"xw_{node} {node} {vss} cparasitic c=8f" for node in ("bip", "bin", "bqp", "bqn")],
        *[f"xw_{node} {node} {vss} cparasitic c=16f" for node in ("fqp", "fqn")],
        f"xw_out_en_q out_en_q {vss} cparasitic c=30f",
        "* one synchroniser for both gates, so that I and Q start on one decision",
        f"xsync_q {supply} {vss} d4clk d4 out_en_q enq_s enq_sb pd naplo_sync",
        f"xw_enq_s enq_s {vss} cparasitic c=20f",
        f"xw_enq_sb enq_sb {vss} cparasitic c=20f",
        "* each gate decides on its clock's fall, a half period after the flip-flops hand over on Q's rise,",
        "* so both outputs are the divider's phases inverted and Q still leads I",
        f"xgate_i {supply} {vss} bin bip fqp fqn enq_s enq_sb gip gin ib_qgate_i pd naplo_gate",
        f"xgate_q {supply} {vss} bqn bqp fqp fqn enq_s enq_sb gqp gqn ib_qgate_q pd naplo_gate",
        f"xw_gip gip {vss} cparasitic c=6f",
        f"xw_gin gin {vss} cparasitic c=6f",
        f"xw_gqp gqp {vss} cparasitic c=6f",
        f"xw_gqn gqn {vss} cparasitic c=6f",
        f"xobuf_i {supply} {vss} gip gin clk_ip clk_in ib_qobuf_i pd naplo_obuf",
        f"xobuf_q {supply} {vss} gqp gqn clk_qp clk_qn ib_qobuf_q pd naplo_obuf",
    ]


def output_loads(nodes):
    """Receiver input and 200 um of wire on each side."""
    lines = []
    for node in nodes:
        lines += [f"xload_{node} {node} 0 cparasitic c=100f", f"xwire_{node} {node} 0 cparasitic c=40f"]
    return lines


def header(setup, title):
    return [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']


def deck(setup, title, steps, vctrl, tank, stop, enable, save, quadrature=True):
    """The oscillator held at vctrl with the band steps (time, code), loaded as in naplo_pll by the feedback
    divider and the main output, and the quadrature path with its enable changing as enable (time, level)
    says."""
    vdd = setup["vdd"]
    gates = " ".join(f"v(xtank.{node})={vctrl:.6f}" for node in ("glp", "gln", "ghp", "ghn"))
    enable = logic(0, enable, vdd)
    return "\n".join([
        *header(setup, title),
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vdd}",
        "",
        "* logic outputs through 200 ohm",
        *band_sources(steps, vdd),
        "vpdbias pdbiassrc 0 0",
        f"rpdbias pdbiassrc pdbias {SOURCE}",
        "vpd pdsrc 0 0",
        f"rpd pdsrc pd {SOURCE}",
        f"vdivrst divrstsrc 0 {logic(1, [(DIVIDER_RELEASE, 0)], vdd)}",
        f"rdivrst divrstsrc divrst {SOURCE}",
        f"voe outensrc 0 {vdd:g}",
        f"roe outensrc outen {SOURCE}",
        f"voeq outenqsrc 0 {enable}",
        f"roeq outenqsrc out_en_q {SOURCE}",
        "",
        "xbias vdd 0 pdbias ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "xw_ib_cml ib_cml 0 cparasitic c=20f",
        "xw_ib_gate ib_gate 0 cparasitic c=30f",
        "xw_ib_obuf ib_obuf 0 cparasitic c=40f",
        "xw_ib_tail ib_tail 0 cparasitic c=30f",
        "xw_icp_ref icp_ref 0 cparasitic c=20f",
        "xw_vpreset vpreset 0 cparasitic c=20f",
        "",
        "* pump on hold and the loop filter",
        f"vhold held 0 {vctrl:.6f}",
        f"rhold held vctrl {HOLD_RESISTANCE:g}",
        "xlpf vctrl 0 naplo_lpf",
        "xw_vctrl vctrl 0 cparasitic c=20f",
        "",
        "xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core",
        "xcoil tankp tankn ct 0 naplo_coil",
        "xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank",
        "xw_tankp tankp 0 cparasitic c=8f",
        "xw_tankn tankn 0 cparasitic c=8f",
        "",
        "xdiv2 vdd 0 tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml",
        "xw_d2ip d2ip 0 cparasitic c=4f",
        "xw_d2in d2in 0 cparasitic c=4f",
        "xw_d2qp d2qp 0 cparasitic c=12f",
        "xw_d2qn d2qn 0 cparasitic c=12f",
        "xdiv4 vdd 0 d2ip d2in d4 d4clk pd naplo_div2tspc",
        "xw_d4 d4 0 cparasitic c=12f",
        "xw_d4clk d4clk 0 cparasitic c=6f",
        "xdiv8 vdd 0 d4 divrst fb fb2 naplo_div8",
        "xw_fb fb 0 cparasitic c=30f",
        "xw_fb2 fb2 0 cparasitic c=30f",
        "",
        "xsync vdd 0 d4clk d4 outen en_s en_sb pd naplo_sync",
        "xw_en_s en_s 0 cparasitic c=10f",
        "xw_en_sb en_sb 0 cparasitic c=10f",
        "* with the quadrature path the main gate's flip-flop takes Q from its buffer too",
        f"xgate vdd 0 tankp tankn {'fqp fqn' if quadrature else 'd2qp d2qn'} en_s en_sb gp gn ib_gate pd naplo_gate",
        "xw_gp gp 0 cparasitic c=6f",
        "xw_gn gn 0 cparasitic c=6f",
        "xobuf vdd 0 gp gn clk_outp clk_outn ib_obuf pd naplo_obuf",
        "",
        *(quadrature_lines("vddq", "vddq", "0") if quadrature else []),
        "",
        *output_loads(["clk_outp", "clk_outn", *(["clk_ip", "clk_in", "clk_qp", "clk_qn"] if quadrature else [])]),
        "",
        f".ic v(vctrl)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f} {gates} "
        f"v(tankp)={tank + KICK:.4f} v(tankn)={tank - KICK:.4f}",
        ".options method=trap",
        f".save {' '.join(save)}",
        f".tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        ".end",
        "",
    ])


def wake_deck(setup):
    """The quadrature path behind the divider with pd high, then released at WAKE.

    The divider and its converter stay powered down with the oscillator, because with the clock stopped the
    divider's latches would rest balanced and start to run by themselves some hundred nanoseconds later. The
    start is read on the biases' own supply."""
    vdd = setup["vdd"]
    return "\n".join([
        *header(setup, "naplo quadrature bench: power-down and wake of the quadrature path"),
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vdd}",
        "vddqb vddqb 0 {vdd}",
        f"vpd pdsrc 0 {logic(1, [(WAKE, 0)], vdd)}",
        f"rpd pdsrc pd {SOURCE}",
        "vpddiv pddivsrc 0 {vdd}",
        f"rpddiv pddivsrc pddiv {SOURCE}",
        "voeq outenqsrc 0 0",
        f"roeq outenqsrc out_en_q {SOURCE}",
        "xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "xw_ib_cml ib_cml 0 cparasitic c=20f",
        "xdiv2 vdd 0 0 0 d2ip d2in d2qp d2qn ib_cml pddiv naplo_div2cml",
        "xdiv4 vdd 0 d2ip d2in d4 d4clk pddiv naplo_div2tspc",
        *quadrature_lines("vddq", "vddqb", "0"),
        *output_loads(["clk_ip", "clk_in", "clk_qp", "clk_qn"]),
        ".options method=trap",
        ".save i(vddq) i(vddqb)",
        f".tran 0.1n {WAKE_STOP:.6e} 0 2n",
        ".end",
        "",
    ])


# runs

class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.cpu = []

    def simulate(self, name, text):
        _, cpu = spice_run.batch(self.setup["folder"], name, text)
        self.cpu.append(cpu)
        # the raw file stays in the run folder for review
        return waveform.read_raw(self.setup["folder"] / f"{name}.raw")

    def band(self):
        """Band code that the search keeps at vdd/2, the frequencies of the swept codes and the tank's mean
        level. The quadrature path is left out of this run, because it loads the tank only through the
        divider's coupling capacitors."""
        middle = self.setup["vdd"] / 2
        steps = [(0.0 if index == 0 else START + (index - 1) * SEGMENT, code)
                 for index, code in enumerate(SWEPT_CODES)]
        stop = START + (len(SWEPT_CODES) - 1) * SEGMENT
        vectors = self.simulate("codes", deck(self.setup, "naplo quadrature bench: band codes at vdd/2", steps,
                                              middle, TANK_GUESS, stop, [], ["v(tankp)", "v(tankn)"], False))
        time = vectors["time"]
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"the band run stopped at {time[-1]:.4e} s")
        positive, negative = waveform.vector(vectors, "tankp"), waveform.vector(vectors, "tankn")
        rising = waveform.crossings(time, positive - negative, 0.0)
        found = []
        for end in [when for when, _ in steps[1:]] + [stop]:
            window = inside(rising, end - READ, end)
            if len(window) < 8:
                raise BenchError(f"the oscillator is not running before {end * 1e9:.1f} ns")
            found.append(waveform.frequency(window))
        level = waveform.mean_between(time, (positive + negative) / 2, stop - READ, stop)
        return spur.band_code(found, SWEPT_CODES, TARGET), found, level

    def run(self, code, vctrl, tank):
        windows = schedule()
        stop = windows[-1][1] + (REST_CYCLES + 0.5) * PERIOD
        changes = [change for on, off in windows for change in ((on, 1), (off, 0))]
        save = ["v(tankp)", "v(tankn)", "v(out_en_q)", "i(vddq)",
                *[f"v({node})" for pair in (*OUTPUTS.values(), *DIVIDER.values()) for node in pair]]
        vectors = self.simulate("quadrature", deck(self.setup, "naplo quadrature bench: enable after settling",
                                                   [(0.0, code)], vctrl, tank, stop, changes, save))
        return measure(vectors, windows, stop, self.setup["vdd"])

    def wake(self):
        vectors = self.simulate("wake", wake_deck(self.setup))
        time = vectors["time"]
        path, biases = -waveform.vector(vectors, "i(vddq)"), -waveform.vector(vectors, "i(vddqb)")
        if time[-1] < WAKE_STOP * (1 - 1e-6):
            raise BenchError(f"the wake run stopped at {time[-1]:.4e} s")
        return {"power_down_ua": waveform.mean_between(time, path + biases, WAKE / 4, WAKE * 3 / 4) * 1e6,
                "start_ns": start_time(time, biases, WAKE) * 1e9}


def measure(vectors, windows, stop, vdd):
    """Every figure of the main run, whose enable is high over the (on, off) windows."""
    time = vectors["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run stopped at {time[-1]:.4e} s")
    difference = {name: waveform.vector(vectors, p) - waveform.vector(vectors, n) for name, (p, n) in OUTPUTS.items()}
    divided = {name: waveform.vector(vectors, p) - waveform.vector(vectors, n) for name, (p, n) in DIVIDER.items()}
    positive, negative = waveform.vector(vectors, "tankp"), waveform.vector(vectors, "tankn")
    current = -waveform.vector(vectors, "i(vddq)")
    level = waveform.vector(vectors, "out_en_q")
    found = [waveform.crossings(time, level, vdd / 2, rising) for rising in (True, False)]
    expected = [np.array([on for on, _ in windows]), np.array([off for _, off in windows])]
    for times, aimed in zip(found, expected):
        if len(times) != len(aimed) or np.any(np.abs(times - aimed) > 2 * EDGE):
            raise BenchError(f"out_en_q crosses mid-supply at {np.round(times * 1e9, 4)} ns, "
                             f"expected near {np.round(aimed * 1e9, 4)} ns")
    crossed = list(zip(*found))
    enabled, disabled = crossed[0]
    tank_swing = settled_swing(time, positive, negative, enabled)

    figures = output_figures(time, difference["i"], difference["q"], crossed)
    begin = disabled - (MEASURED_CYCLES + 0.5) * figures["period"]
    divider_worst, _ = iq_error(edges(time, divided["i"]), edges(time, divided["q"]), begin, disabled)
    tank_rising = waveform.crossings(time, positive - negative, 0.0)
    whole = inside(edges(time, difference["i"])[0], begin, disabled)
    before = (enabled - (DISABLED_CYCLES + 1) * PERIOD, enabled - PERIOD)
    return {
        **figures,
        "frequency": waveform.frequency(inside(tank_rising, begin, disabled)),
        "tank_swing_v": tank_swing,
        "iq_error_divider_deg": divider_worst,
        "power_mw": waveform.mean_between(time, current, whole[0], whole[-1]) * vdd * 1e3,
        "power_disabled_mw": waveform.mean_between(time, current, *before) * vdd * 1e3,
    }


def main():
    setup = spice_run.corner()
    bench = Bench(setup)
    code, swept, tank = bench.band()
    figures = bench.run(code, setup["vdd"] / 2, tank)
    wake = bench.wake()
    for swept_code, frequency in zip(SWEPT_CODES, swept):
        print(f"f_code{swept_code}_mid_ghz = {frequency / 1e9:.4f}")
    print(f"band_code = {code}")
    print(f"tank_level_v = {tank:.4f}")
    print(f"tank_swing_v = {figures['tank_swing_v']:.4f}")
    print(f"frequency_ghz = {figures['frequency'] / 1e9:.4f}")
    print(f"iq_error_signed_deg = {figures['iq_error_signed_deg']:.3f}")
    print(f"iq_error_divider_deg = {figures['iq_error_divider_deg']:.3f}")
    print(f"power_disabled_mw = {figures['power_disabled_mw']:.3f}")
    print(f"power_down_ua = {wake['power_down_ua']:.3f}")
    print(f"bias_start_ns = {wake['start_ns']:.1f}")
    print(f"iq_error_deg = {figures['iq_error_deg']:.3f}")
    print(f"iq_error_ps = {figures['iq_error_ps'] * 1e12:.3f}")
    print(f"last_pulse_pct = {figures['last_pulse_pct']:.3f}")
    print(f"misaligned_starts = {figures['misaligned_starts']}")
    for name in ("duty_min_pct", "duty_max_pct", "first_pulse_pct", "power_mw"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"swing_v = {figures['swing_v']:.4f}")
    print(f"cpu_s = {sum(bench.cpu):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError) as problem:
        print(f"quad bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
