"""Standby and wake of NAPLO on transistors at one corner: the decks, and what their runs show.
model/bench.py wake runs them beside the model."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import pump_code  # noqa: E402
import waveform  # noqa: E402
from spice_run import BenchError, band_sources, read_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic" / "rtl" / "naplo_logic.sv"
PERIOD = loop.PERIOD
DIVIDE = loop.DIVIDE
MAX_STEP = loop.MAX_STEP

# timing as the logic drives it: every control edge follows a clk80 edge, which is a reference edge
REFERENCE_START = 1e-9
# reference mid-swing to a control output of the logic: clk80 buffer, flip-flop and output buffer
LOGIC_DELAY = 0.4e-9
# the reference edge whose clk80 edge clears pd; the reference period before it is the standby window
WAKE_EDGE = 1
CLK80 = 2
# out_en rises this many clk80 cycles after div_rst's release, long before the logic would raise it
# (after 64 clean clk80 cycles), so that the gate's first pulses fall inside the run
ENABLE_CYCLES = 2
RELEASED_CYCLES = 20
# the tank's thermal noise as a charge kick, as in the model bench's start-up run
KICK = "0.6u"
# the kick's sign sets the oscillator's start phase and with it which of the four phases of the
# divide-by-4 meets the release, so the first error lands at one of four points a tank cycle apart; a
# landing nearer lock than this is run again with the kick reversed, because it leaves nothing to correct
LANDING_LEAST = 50e-12

BLOCKS = ("xbias", "xpfd", "xcp", "xcore", "xdiv2", "xdiv4", "xdiv8", "xsync", "xgate", "xobuf")
GATES = loop.GATES

# the pump's first pulses: cycles judged, and the least phase error whose correction is judged
CORRECTION_CYCLES = 3
CORRECTION_ERROR = 15e-12
FIRST_PULSES = 4


def logic_parameter(name, path=LOGIC):
    """Default of an integer parameter of the logic's top, so that the bench follows the logic's counts."""
    found = re.findall(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", Path(path).read_text())
    if len(found) != 1:
        raise BenchError(f"{Path(path).name} has no single parameter {name}")
    return int(found[0])


def timing(startup_cycles, cycles=RELEASED_CYCLES):
    """Reference edges (mid-swing) and the times at which the logic's outputs start to move."""
    edge = lambda index: REFERENCE_START + loop.REFERENCE_DELAY + index * PERIOD
    release_edge = WAKE_EDGE + CLK80 * startup_cycles
    return {"wake": edge(WAKE_EDGE) + LOGIC_DELAY, "release": edge(release_edge) + LOGIC_DELAY,
            "enable": edge(release_edge + CLK80 * ENABLE_CYCLES) + LOGIC_DELAY,
            "standby": (edge(0), edge(WAKE_EDGE)), "stop": edge(release_edge + cycles) + PERIOD / 2,
            "reference": edge(0)}


def instrumented_top(folder):
    """naplo_pll with an ammeter in each block's supply and one between the pump and the tuning line. The
    sources are 0 V, so the circuit is the file's."""
    text = (ROOT / "blocks" / "naplo_pll.spice").read_text()
    meters = []
    for block in BLOCKS:
        text, count = re.subn(rf"(?m)^{block} vdd ", f"{block} vdd_{block} ", text)
        if count != 1:
            raise BenchError(f"naplo_pll has no single instance {block} on vdd")
        meters.append(f"vsupply_{block} vdd vdd_{block} 0")
    text, count = re.subn(r"(?m)^(xcp .*) vctrl naplo_cp$", r"\1 pump_out naplo_cp", text)
    if count != 1:
        raise BenchError("naplo_pll's pump does not end on vctrl")
    meters.append("vpump_out pump_out vctrl 0")
    text = text.replace(".ends naplo_pll", "* ammeters of the wake bench\n" + "\n".join(meters) + "\n.ends naplo_pll")
    path = Path(folder) / "wake_top.spice"
    path.write_text(text)
    return path


SAVED = ["v(ref)", "v(fb)", "v(pd)", "v(divrst)", "v(outen)", "v(outp)", "v(outn)", "v(xpll.tankp)",
         "v(xpll.tankn)", "v(xpll.vctrl)", "v(xpll.xlpf.mid)", "v(xpll.ib_tail)", "v(xpll.xcore.ibf)", "v(xpll.up)",
         "v(xpll.dn)", "i(v.xpll.vpump_out)", "i(vdd)"]
SAVED += [f"v(xpll.xtank.{gate})" for gate in GATES]
SAVED += [f"i(v.xpll.vsupply_{block})" for block in BLOCKS]


def control(name, node, vdd, edges, start_high):
    """A logic output through 200 ohm with 50 ps edges, toggling at each time in edges."""
    level = vdd if start_high else 0.0
    points = [f"0 {level:g}"]
    for time in edges:
        points.append(f"{time:.6e} {level:g}")
        level = vdd - level
        points.append(f"{time + 50e-12:.6e} {level:g}")
    return [f"v{name} {node}source 0 pwl({' '.join(points)})", f"r{name} {node}source {node} 200"]


def deck(setup, top, code, vctrl, plan, saved=SAVED, reversed_kick=False):
    """The whole loop in standby from t = 0 with C1 and the gate nodes at vctrl, woken as the logic wakes it."""
    vdd = setup["vdd"]
    icp = [(pump_code.for_band(code) >> bit) & 1 for bit in range(3)]
    reference = f"pulse(0 {vdd:g} {REFERENCE_START:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})"
    held = " ".join(f"v(xpll.{node})={vctrl:.6f}" for node in ["vctrl", "xlpf.mid"] + [f"xtank.{gate}" for gate in GATES])
    lines = [
        "naplo standby and wake",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        f'.include "{top}"',
        "vdd vdd 0 {vdd}",
        "",
        "* reference through 200 ohm with 50 ps edges, running through standby",
        f"vref refsource 0 {reference}",
        "rref refsource ref 200",
        "",
        "* logic outputs through 200 ohm: band and pump code kept, pd, then div_rst with hold, then out_en",
        *band_sources([(0.0, code)], vdd),
        *[line for bit, value in enumerate(icp) for line in (f"vs{bit} s{bit}source 0 {vdd * value:g}",
                                                               f"rs{bit} s{bit}source s{bit} 200")],
        "vpdbias pdbias 0 0",
        *control("pd", "pd", vdd, [plan["wake"]], True),
        *control("hold", "hold", vdd, [plan["release"]], True),
        *control("divrst", "divrst", vdd, [plan["release"]], True),
        *control("outen", "outen", vdd, [plan["enable"]], False),
        "vpreset preset 0 0",
        "vpeclr peclr 0 0",
        "",
        *loop.pll_lines("pd"),
        f"ikick {kick_nodes(reversed_kick)} pulse(0 {KICK} {plan['wake'] + 0.1e-9:.4e} 10p 10p 100p 1)",
        "",
        "* standby: C1 and the gate nodes hold the tuning voltage",
        f".ic {held}",
        ".options method=trap klu",
        f".save {' '.join(saved)}",
        f".tran {MAX_STEP / 4:.4e} {plan['stop']:.6e} 0 {MAX_STEP:.4e}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tail_deck(setup, common, centre, span=0.03, step=1e-3):
    """The core alone at DC with its centre tap and tank at their oscillating level: tail current against the
    tail's gate voltage, which at DC is the mirror's diode voltage."""
    lines = [
        "naplo oscillator tail against its gate voltage",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        "vdd vdd 0 {vdd}",
        f"vib ib 0 {centre:.6f}",
        f"vct ct 0 {common:.6f}",
        f"vtankp tankp 0 {common:.6f}",
        f"vtankn tankn 0 {common:.6f}",
        "vpd pd 0 0",
        "xcore vdd 0 ct tankp tankn ib pd naplo_vco_core",
        ".control",
        f"dc vib {centre - span:.6f} {centre + span:.6f} {step:.6f}",
        "wrdata tail_dc.txt i(vct)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_tail(path):
    """Gate voltage and tail current (A, into the centre tap) from the tail deck's wrdata file."""
    voltage, current = read_sweep(path)
    if len(voltage) < 5 or np.any(current <= 0):
        raise BenchError(f"{Path(path).name}: too few points, or a tail that does not source current into the tap")
    return voltage, current


HOLD_STEP = 0.05


def hold_deck(setup, code, pump="naplo_cp"):
    """Leakage into the tuning line in standby, the pump on hold with the pfd idle, and separately the filter
    and tank that share the line, each over the tuning window."""
    vdd = setup["vdd"]
    icp = [(pump_code.for_band(code) >> bit) & 1 for bit in range(3)]
    low, high = 0.3, vdd - 0.3
    sweep = f"{low:.4f} {high + 1e-6:.4f} {HOLD_STEP:.4f}"
    lines = [
        "naplo leakage into the tuning line in standby",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "* the other bias outputs into diodes of their next stages",
        "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdtail ib_tail ib_tail vdd vdd sg13_lv_pmos w=20u l=0.5u",
        "* div_rst holds the pfd idle in standby",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        *[f"vs{bit} s{bit} 0 {vdd * value:g}" for bit, value in enumerate(icp)],
        "vhold hold 0 {vdd}", "vpreset preset 0 0",
        f"xcp vdd 0 up upb dn dnb icp_ref s0 s1 s2 hold preset vpreset pumpout {pump}",
        f"vpump pumpout 0 {vdd / 2:g}",
        "* the filter and the tank on their own line",
        "xlpf load 0 naplo_lpf",
        "vtank tankdc 0 0.5",
        "xtank tankdc tankdc load 0 0 0 0 0 0 naplo_tank",
        f"vload load 0 {vdd / 2:g}",
        ".control",
        f"dc vpump {sweep}",
        "wrdata hold_pump.txt i(vpump)",
        "destroy all",
        f"dc vload {sweep}",
        "wrdata hold_load.txt i(vload)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise BenchError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


# measurements

def standby_currents(vectors, start, stop):
    """Mean supply current of each block and of the whole (A, drawn from vdd) over start to stop. A block's
    ammeter runs from vdd into the block, and the supply's current into its own positive node."""
    time = vectors["time"]
    found = {block: waveform.mean_between(time, waveform.vector(vectors, f"i(v.xpll.vsupply_{block})"), start, stop)
             for block in BLOCKS}
    found["total"] = -waveform.mean_between(time, waveform.vector(vectors, "i(vdd)"), start, stop)
    return found


def envelope_start(time, difference, since, share=0.9, final_span=2e-9):
    """Time after since at which the running peak of |difference| first reaches share of its amplitude over
    the last final_span of the run."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if time.shape != difference.shape or len(time) < 3:
        raise BenchError("the envelope needs equal vectors")
    final = np.abs(difference[time >= time[-1] - final_span]).max()
    if final <= 0:
        raise BenchError("no swing at the end of the run")
    after = time >= since
    peaks = np.maximum.accumulate(np.abs(difference[after]))
    reached = np.nonzero(peaks >= share * final)[0]
    if len(reached) == 0:
        raise BenchError("the swing never reaches its final amplitude")
    return float(time[after][reached[0]] - since), float(final)


def cycle_charges(time, current, references, period=PERIOD, lead=0.25):
    """Charge (C) into the tuning line in each reference cycle, from a quarter period before each edge."""
    charges = []
    for edge in references:
        start, stop = edge - lead * period, edge + (1 - lead) * period
        if start < time[0] or stop > time[-1]:
            continue
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        charges.append((edge, float(np.trapezoid(np.interp(grid, time, current), grid))))
    return charges


def first_correction(errors, charges, gain, cycles=CORRECTION_CYCLES, least=CORRECTION_ERROR):
    """True when every pump cycle of the first ones whose phase error is at least least moves the frequency
    to pull the error back: a late feedback edge (positive error) needs a faster oscillator, so gain times
    the charge into the tuning line has the sign of the error."""
    errors, charges = np.asarray(errors, float)[:cycles], np.asarray(charges, float)[:cycles]
    if len(errors) != cycles or len(charges) != cycles or gain == 0:
        raise BenchError(f"{cycles} phase errors, pump charges and a gain are needed to judge the first correction")
    judged = np.abs(errors) >= least
    if not np.any(judged):
        raise BenchError(f"none of the first {cycles} phase errors reaches {least * 1e12:.0f} ps")
    return bool(np.all(np.sign(gain * charges[judged]) == np.sign(errors[judged])))


def tail_deficit(gate, diode, voltage, current):
    """Share of the tail current missing while the filtered gate sits off the mirror's diode voltage."""
    return 1 - np.interp(gate, voltage, current) / np.interp(diode, voltage, current)


def output_pulses(time, difference, enable, count=FIRST_PULSES):
    """Widths (s) of the first count half periods of the output after enable, and the output's period."""
    rising = waveform.crossings(time, difference, 0.0)
    falling = waveform.crossings(time, difference, 0.0, rising=False)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges > enable]
    if len(edges) < count + 3:
        raise BenchError(f"{len(edges)} output edges after out_en, {count + 3} needed")
    widths = np.diff(edges[:count + 1])
    period = (edges[count + 2] - edges[count]) if len(edges) > count + 2 else 2 * widths.mean()
    return widths, float(period)


def disabled_output(time, difference, start, stop, settle=2e-9):
    """The output between power-up and out_en: its level over the last settle before stop, and its zero
    crossings once it has first reached half that level. In standby both sides sit at vdd, so the crossings
    while the gate and buffer power up are not pulses."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    level = waveform.mean_between(time, difference, stop - settle, stop)
    if level == 0:
        raise BenchError("the disabled output has no level")
    inside = (time >= start) & (time <= stop)
    reached = np.nonzero(difference[inside] * np.sign(level) >= abs(level) / 2)[0]
    if len(reached) == 0:
        raise BenchError("the disabled output never reaches its level")
    after = time[inside][reached[0]]
    kept = (time >= after) & (time <= stop)
    edges = np.sort(np.concatenate([waveform.crossings(time[kept], difference[kept], 0.0),
                                    waveform.crossings(time[kept], difference[kept], 0.0, rising=False)]))
    return float(level), float(after), edges


def kick_nodes(reversed_kick):
    return "xpll.tankp xpll.tankn" if reversed_kick else "xpll.tankn xpll.tankp"


def released_phase_errors(vectors, vdd):
    """Reference edges after div_rst's release in a wake run and the phase error (s) at each."""
    time = vectors["time"]
    pin = lambda name, rising: waveform.crossings(time, waveform.vector(vectors, name), vdd / 2, rising=rising)
    release = pin("divrst", False)
    if len(release) != 1:
        raise BenchError("div_rst must fall once in the wake run")
    feedback = pin("fb", True)
    reference = pin("ref", True)
    return waveform.phase_errors(reference[reference > release[0]], feedback[feedback > release[0]], PERIOD)


def landing_error(vectors, vdd):
    """The first phase error (s) after div_rst's release in a wake run."""
    _, errors = released_phase_errors(vectors, vdd)
    if len(errors) == 0:
        raise BenchError("no phase error after the release in the wake run")
    return float(errors[0])


def figures(vectors, tail, plan, vdd, gain):
    """Everything that the wake run shows, from its vectors, the tail's DC curve and the oscillator's gain."""
    time = vectors["time"]
    half = vdd / 2
    get = lambda name: waveform.vector(vectors, name)
    pin = lambda name, rising: waveform.crossings(time, get(name), half, rising=rising)
    wake = pin("pd", False)
    release = pin("divrst", False)
    enable = pin("outen", True)
    if not (len(wake) == len(release) == len(enable) == 1):
        raise BenchError("pd, div_rst and out_en must each move once in the wake run")
    wake, release, enable = float(wake[0]), float(release[0]), float(enable[0])
    out = {"wake_ns": wake * 1e9, "release_ns": release * 1e9, "enable_ns": enable * 1e9}

    standby = standby_currents(vectors, *plan["standby"])
    for block, current in standby.items():
        out[f"standby_{block.lstrip('x')}_ua"] = current * 1e6
    out["standby_uw"] = standby["total"] * vdd * 1e6

    difference = get("xpll.tankp") - get("xpll.tankn")
    start, amplitude = envelope_start(time, difference, wake)
    out.update(osc_start_ns=start * 1e9, amplitude_v=amplitude)

    # dividers held by div_rst, the pfd held idle, then counting
    feedback = pin("fb", True)
    out["divider_held_ok"] = int(not np.any((feedback > wake) & (feedback < release)))
    before = time < release + 0.1e-9
    out["pfd_idle_ok"] = int(max(get("xpll.up")[before].max(), get("xpll.dn")[before].max()) < half)
    feedback = feedback[feedback > release]
    if len(feedback) < 3:
        raise BenchError(f"{len(feedback)} feedback edges after the release")
    out["restart_ns"] = (feedback[0] - release) * 1e9
    edges = waveform.crossings(time, difference, 0.0)
    counts = waveform.cycle_counts(edges, feedback)
    out["restart_count_ok"] = int(np.all(counts == DIVIDE))
    out["counted_periods"] = len(counts)

    reference = pin("ref", True)
    times, errors = released_phase_errors(vectors, vdd)
    if len(errors) < CORRECTION_CYCLES + 2:
        raise BenchError(f"{len(errors)} phase errors after the release")
    charges = dict(cycle_charges(time, get("i(v.xpll.vpump_out)"), times))
    pulses = [charges[edge] for edge in times[:CORRECTION_CYCLES]]
    out["first_correction_ok"] = int(first_correction(errors, pulses, gain))
    out["first_error_ps"] = errors[0] * 1e12
    out["last_error_ps"] = errors[-1] * 1e12
    out["peak_error_ps"] = errors[np.argmax(np.abs(errors))] * 1e12

    # the tail's return through its gate filter, from each reference cycle's mean after the start
    windows = [(edge, edge + PERIOD) for edge in reference if edge > wake + start and edge + PERIOD < time[-1]]
    gate = np.array([waveform.mean_between(time, get("xpll.xcore.ibf"), *window) for window in windows])
    diode = np.array([waveform.mean_between(time, get("xpll.ib_tail"), *window) for window in windows])
    deficit = tail_deficit(gate, diode, *tail)
    out.update(tail_deficit_pct=100 * float(deficit.max()), tail_deficit_release_pct=100 * float(
        np.interp(release, [w[0] for w in windows], deficit)), tail_deficit_end_pct=100 * float(deficit[-1]))

    # output gate: quiet until out_en, then whole pulses
    output = get("outp") - get("outn")
    level, settled, stray = disabled_output(time, output, wake, enable)
    out.update(output_disabled_mv=level * 1e3, output_disabled_ns=(settled - wake) * 1e9,
               output_quiet_ok=int(len(stray) == 0), output_stray_edges=len(stray))
    if len(stray):
        out.update(output_first_stray_ns=(stray[0] - wake) * 1e9, output_last_stray_ns=(stray[-1] - wake) * 1e9)
    widths, period = output_pulses(time, output, enable)
    out["first_pulse_pct"] = 100 * float(widths.min() / period)

    out["vctrl_release_v"] = waveform.mean_between(time, get("xpll.xlpf.mid"), release - PERIOD / 2, release)
    out["vctrl_end_v"] = float(get("xpll.xlpf.mid")[-1])
    trace = {"times": times, "errors": errors, "charges": np.array([charges.get(edge, np.nan) for edge in times]),
             "feedback": feedback, "wake": wake, "release": release, "enable": enable, "deficit": deficit,
             "windows": windows}
    return out, trace
