"""NAPLO's jitter budget at one corner, an estimate from simulated sensitivities and device noise."""

import re
from pathlib import Path

import numpy as np

import blocks
import loopcalc

LOW, HIGH = 1e4, 80e6
OFFSETS = np.logspace(np.log10(LOW), np.log10(HIGH), 64)

# kicks: short against the 195 ps period, a few fC, every KICK_CYCLES cycles plus a 24th of a period
STEPS_PER_CYCLE = 200
KICKS = 24
KICK_CYCLES = 5
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
LEAD = 3e-9
TAIL = 6e-9
KICK_NODES = {"tankp": 5e-15, "ct": 20e-15}
# the phase after a kick settles in two parts: the swing within a cycle or two, and the tank's slow nodes
# (gate nodes, centre tap) over nanoseconds; the fit takes both, with one time constant from this grid
SLOW_TAUS = np.linspace(0.5e-9, 8e-9, 31)
CYCLE_POINTS = 16
NOISE_GRID = "dec 6 1e4 1e10"

# gate-node sensitivity: a dc current into the gate nodes of one varactor kind at a time
SPLIT_CURRENT = 5e-6
SPLIT_STOP = 14e-9
SPLIT_WINDOW = 4e-9
SPLIT_STEP = 4e-12
# slow noise at the tank nodes or the centre tap moves the frequency as a dc current there does: the coil
# joins them at dc, so one run into the centre tap gives the sensitivity's dc part for both
PUSH_CURRENT = 100e-6
# only devices that carry dc current have 1/f noise; the other sources' low-frequency excess into the held
# nodes is the short circuit of the coil's resistance, not noise the oscillator sees
FLICKER_SOURCES = ("core pair", "tail", "tail mirror")

# an assumed reference: a clean 160 MHz crystal oscillator (dBc/Hz at offsets in Hz), not the IP's own noise
REFERENCE_PROFILE = ((1e2, -110.0), (1e3, -135.0), (1e4, -150.0), (1e5, -158.0), (1e6, -162.0), (1e9, -162.0))


class JitterError(Exception):
    pass


# phase from kicks

def kick_times(first, period, count=KICKS, cycles=KICK_CYCLES):
    """Kick starts: every `cycles` periods plus a `count`-th of a period, so the kicks cover the cycle."""
    return np.array([first + k * (cycles + 1 / count) * period for k in range(count)])


def kick_source(node, times, charge, name="ikick"):
    height = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0 {start + KICK_EDGE:.6e} {height:.6e} {start + KICK_WIDTH - KICK_EDGE:.6e} "
                      f"{height:.6e} {start + KICK_WIDTH:.6e} 0")
    return f"{name} 0 {node} pwl({' '.join(points)})"


def isf_from_kicks(reference, kicked, kicks, charge, taus=SLOW_TAUS):
    """Impulse sensitivity (rad/C) at each kick's phase, from the rising zero crossings of the unkicked and the
    kicked run. Each kick moves the later crossings by a step and a slow part a(1 - exp(-t/tau)); one least-
    squares fit over every crossing finds both for every kick, with tau the best of taus. The first crossing
    after each kick is left out, because the kick may fall within its edge. A phase advance is positive.
    Returns (theta in rad from the crossing before the kick, sensitivity, fast part, tau)."""
    reference, kicked, kicks = (np.asarray(x, float) for x in (reference, kicked, kicks))
    if charge == 0 or len(kicks) < 4:
        raise JitterError("the kicks need a charge and at least four kicks")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked)) and np.all(np.isfinite(kicks))):
        raise JitterError("a crossing or kick time is not a number")
    if len(reference) != len(kicked):
        raise JitterError(f"{len(kicked)} crossings in the kicked run against {len(reference)} unkicked")
    if len(reference) < 3 or np.any(np.diff(reference) <= 0):
        raise JitterError("the unkicked run's crossings do not rise")
    if kicks[0] <= reference[1] or kicks[-1] >= reference[-4]:
        raise JitterError("the kicks must fall between the runs' first and last crossings")
    period = float(np.median(np.diff(reference)))
    shift = kicked - reference
    if np.max(np.abs(shift)) > 0.25 * period:
        raise JitterError("the kicked run's crossings are more than a quarter period from the unkicked ones")
    before = np.searchsorted(reference, kicks) - 1
    thetas = 2 * np.pi * (kicks - reference[before]) / (reference[before + 1] - reference[before])
    keep = np.ones(len(reference), bool)
    keep[before + 1] = False
    rows = np.nonzero(keep)[0]
    best = None
    for tau in taus:
        columns = [np.ones(len(rows))]
        for start in kicks:
            after = reference[rows] > start
            columns.append(after.astype(float))
            columns.append(np.where(after, 1 - np.exp(-(reference[rows] - start) / tau), 0.0))
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, shift[rows], rcond=None)
        residual = float(np.sum((matrix @ solution - shift[rows]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    _, tau, solution = best
    fast = solution[1::2]
    slow = solution[2::2]
    to_phase = -2 * np.pi / period / charge
    return thetas, (fast + slow) * to_phase, fast * to_phase, float(tau)


def fourier_fit(thetas, values, order=5):
    """Coefficients (a0, a1, b1, ...) of a periodic least-squares fit."""
    thetas, values = np.asarray(thetas, float), np.asarray(values, float)
    if len(thetas) != len(values) or len(thetas) < 2 * order + 2:
        raise JitterError(f"{len(thetas)} sensitivity samples for a fit of order {order}")
    if not np.all(np.isfinite(values)):
        raise JitterError("a sensitivity sample is not a number")
    return np.linalg.lstsq(fourier_matrix(thetas, order), values, rcond=None)[0]


def fourier_matrix(thetas, order):
    columns = [np.ones(len(thetas))]
    for k in range(1, order + 1):
        columns += [np.cos(k * thetas), np.sin(k * thetas)]
    return np.column_stack(columns)


def fourier_value(coefficients, thetas):
    order = (len(coefficients) - 1) // 2
    return fourier_matrix(np.asarray(thetas, float), order) @ coefficients


# cyclostationary sum

def oscillator_phase_noise(offsets, h_p, h_n, white, flicker, cross=None):
    """One-sided phase noise S_phi(f) (rad^2/Hz) of one source, free running.

    h_p, h_n: sensitivity (rad/C) of the two nodes the source drives, at the cycle points (uniform in phase);
    white: (S_p, S_n) white current densities (A^2/Hz) at the cycle points; flicker: (F_p, F_n), each an array
    [point, offset] of the flicker part at the offsets; cross: real cross density of the white parts.
    White noise near every harmonic adds up to the cycle mean of (h i)^2; slow noise only through the dc
    part of h times its modulation, taken coherent over the cycle for each node."""
    offsets = np.asarray(offsets, float)
    h_p, h_n = np.asarray(h_p, float), np.asarray(h_n, float)
    white_p, white_n = (np.asarray(x, float) for x in white)
    cross = np.zeros_like(white_p) if cross is None else np.asarray(cross, float)
    for array in (h_n, white_p, white_n, cross):
        if array.shape != h_p.shape:
            raise JitterError("sensitivities and densities need the same cycle points")
    if np.any(white_p < 0) or np.any(white_n < 0):
        raise JitterError("a negative noise density")
    diffusion = np.mean(h_p ** 2 * white_p + h_n ** 2 * white_n + 2 * h_p * h_n * cross)
    slow = np.zeros(len(offsets))
    for h, density in zip((h_p, h_n), flicker):
        density = np.asarray(density, float)
        if density.shape != (len(h_p), len(offsets)):
            raise JitterError("flicker densities need one row a cycle point and one column an offset")
        slow += np.mean(h[:, None] * np.sqrt(np.clip(density, 0, None)), axis=0) ** 2
    return (diffusion + slow) / (2 * np.pi * offsets) ** 2


# the loop

def closed_loop(offsets, loop):
    """Transfer of each injection to the output phase, as complex arrays over offsets.

    oscillator: output phase noise (high pass); current: A into vctrl, rad/A (low pass, the pump and any
    source at the pump's output); divider: phase at the PFD's feedback input, rad/rad; reference: the same
    at the reference input; tuning: open-loop voltage at the gate nodes, rad/V."""
    s = 2j * np.pi * np.asarray(offsets, float)
    gain = loopcalc.open_loop(np.asarray(offsets, float), loop)
    oscillator = 1 / (1 + gain)
    forward = gain / (1 + gain)
    return {
        "oscillator": oscillator,
        "current": 2 * np.pi * loop["divide"] / loop["icp"] * forward,
        "divider": loop["divide"] * forward,
        "reference": loop["divide"] * forward,
        "tuning": 2 * np.pi * abs(loop["kvco"]) / s * oscillator,
    }


def rms_jitter(offsets, density, carrier, low=LOW, high=HIGH):
    """rms jitter (s) of a one-sided phase noise density integrated from low to high, power law between
    points."""
    offsets, density = np.asarray(offsets, float), np.asarray(density, float)
    if offsets.shape != density.shape or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise JitterError("offsets must rise, with one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("a phase noise density that is negative or not a number")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise JitterError(f"the densities cover {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not {low:g} to {high:g} Hz")
    inside = (offsets > low) & (offsets < high)
    grid = np.concatenate([[low], offsets[inside], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(np.sqrt(total) / (2 * np.pi * carrier))


def reference_density(offsets, profile=REFERENCE_PROFILE):
    """One-sided S_phi (rad^2/Hz) of the assumed reference, log-linear between the profile's points."""
    frequencies = np.array([point[0] for point in profile])
    levels = np.array([point[1] for point in profile])
    return 2 * 10 ** (np.interp(np.log10(offsets), np.log10(frequencies), levels) / 10)


# ngspice noise output

def read_noise(path):
    """Spectral densities (A^2/Hz or V^2/Hz) of an ngspice noise1 plot written by `write`: the frequency,
    the total and each generator's contribution by instance path."""
    vectors = blocks.waveform.read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise JitterError(f"{Path(path).name}: not a noise plot")
    generators = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a generator's parts (its thermal, flicker and terminal noises) follow its total as name_part
    totals = [name for name in generators if not any(name.startswith(other + "_") for other in generators)]
    contributions = {name: vectors["onoise_" + name] ** 2 for name in totals}
    if not contributions:
        raise JitterError(f"{Path(path).name}: no contribution by generator")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, contributions


def instance_of(generator):
    """Instance path of a noise generator name, such as n.xcore.xm1.nsg13_lv_nmos_idid -> xcore.xm1."""
    words = generator.split(".")
    path = [word for word in words if re.fullmatch(r"x\w+", word)]
    if not path:
        head = re.sub(r"_(thermal|1overf)$", "", words[-1])
        return head
    if len(path) == 1 and words[0] == "r" and words[-1] != path[0]:
        # a plain resistor inside a subcircuit, such as an extraction's tie of a floating net
        return f"{path[0]}.{words[-1]}"
    return ".".join(path[:2]) if len(path) > 1 else path[0]


def grouped(contributions, groups):
    """Sums of contributions by source; groups maps an instance path (or its top instance) to a source.
    A generator that no group names fails, so that no source drops out unseen."""
    total = {}
    for generator, values in contributions.items():
        instance = instance_of(generator)
        source = groups.get(instance, groups.get(instance.split(".")[0]))
        if source is None:
            raise JitterError(f"noise generator {generator} ({instance}) belongs to no source")
        total[source] = total.get(source, 0) + values
    return total


# sources by netlist

def subckt_devices(netlist_text, cell):
    lines = blocks.subckt_lines(netlist_text, cell)
    ports = lines[0].split()
    devices = {}
    for line in lines[1:]:
        words = line.split()
        if words[0][0] in "xX":
            devices[words[0].lower()] = words
    return ports, devices


def channel_of(words):
    """The nodes a device conducts between: drain and source of a MOS device, both ends of a resistor, none
    for a capacitor, which adds no noise."""
    models = [word for word in words[1:] if re.fullmatch(r"sg13_\w+|rppd|rhigh|rsil|cap_\w+|cparasitic", word)]
    if not models or models[0].startswith(("cap_", "cparasitic")):
        return set()
    if models[0].startswith("sg13_"):
        return {words[1], words[3]}
    return {words[1], words[2]}


def core_groups(netlist_text):
    """naplo_vco_core's devices by source: the pair on the tank nodes, the tail into the centre tap with the
    devices in series with it, and the mirror's reference side."""
    ports, devices = subckt_devices(netlist_text, "naplo_vco_core")
    names = dict(zip(["vdd", "vss", "ct", "tankp", "tankn", "ib", "pd"], ports))
    rails = {names["vdd"], names["vss"]}
    groups = {}
    for name, words in devices.items():
        if channel_of(words) & {names["tankp"], names["tankn"]}:
            groups[f"xcore.{name}"] = "core pair"
    tail_nodes = {names["ct"]}
    changed = True
    while changed:
        changed = False
        for name, words in devices.items():
            key = f"xcore.{name}"
            if key not in groups and channel_of(words) & tail_nodes:
                groups[key] = "tail"
                tail_nodes |= channel_of(words) - rails
                changed = True
    for name in devices:
        groups.setdefault(f"xcore.{name}", "tail mirror")
    return groups


def tank_groups(netlist_text):
    """naplo_tank's devices: bias resistors of the varactor gate nodes, the varactors, and the bank (switches
    and their bias resistors)."""
    ports, devices = subckt_devices(netlist_text, "naplo_tank")
    names = dict(zip(["tankp", "tankn", "vctrl", "b0", "b1", "b2", "b3", "b4", "vss"], ports))
    gates = blocks.gate_nodes(netlist_text)
    groups = {}
    for line in blocks.subckt_lines(netlist_text, "naplo_tank")[1:]:
        words = line.split()
        if words[0][0] in "rR":
            # Magic ties each floating wiring piece to ground through 1e15 ohm
            groups[f"xtank.{words[0].lower()}"] = "floating wiring ties"
    for name, words in devices.items():
        if "rppd" in words and names["vctrl"] in words[1:3]:
            groups[f"xtank.{name}"] = "varactor bias resistors"
        elif len(words) > 4 and words[2] in gates:
            groups[f"xtank.{name}"] = "varactors"
        else:
            groups[f"xtank.{name}"] = "bank switches"
    return groups


# decks

def cycle_deck(setup, code, vctrl, common, kick=None):
    """The loaded oscillator as the vco bench runs it, at 200 steps a cycle, with or without kicks."""
    period = 1 / (blocks.REFERENCE * blocks.DIVIDE)
    times = kick_times(LEAD, period)
    stop = times[-1] + TAIL
    step = period / STEPS_PER_CYCLE
    title = "naplo oscillator, unkicked" if kick is None else f"naplo oscillator, charge kicks into {kick}"
    lines = blocks.header(setup, title)
    lines += blocks.oscillator_core(setup, [(0.0, code)], vctrl)
    lines += blocks.swing_start(common)
    if kick is not None:
        lines.append(kick_source(kick, times, KICK_NODES[kick]))
    lines += [".options method=trap", ".save v(tankp) v(tankn) v(ct)",
              f".tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}", ".end", ""]
    return "\n".join(lines), times


def split_deck(setup, code, vctrl, common, pushed, saved, current=SPLIT_CURRENT):
    """The oscillator with a dc current into the pushed nodes (gate nodes by their name in the tank, or
    ct), for their share of the tuning and the frequency's dc sensitivity."""
    title = "naplo oscillator, " + ("dc current into " + " ".join(pushed) if pushed else "unpushed")
    lines = blocks.header(setup, title)
    lines += blocks.oscillator_core(setup, [(0.0, code)], vctrl)
    lines += blocks.swing_start(common)
    lines += [f"ipush{index} 0 {node if node == 'ct' else 'xtank.' + node} dc {current:g}"
              for index, node in enumerate(pushed)]
    lines += [".options method=trap", ".save v(tankp) v(tankn) " + " ".join(f"v(xtank.{node})" for node in saved),
              f".tran {SPLIT_STEP / 4:.4e} {SPLIT_STOP:.6e} 0 {SPLIT_STEP:.4e}", ".end", ""]
    return "\n".join(lines)


BIAS_LOADS = [
    "xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
    "xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u",
    "xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u",
]


def harness_deck(setup, code, vctrl, points):
    """Bias, core, coil and tank with the tank nodes and the centre tap held, through current probes, at their
    voltages at each point of the cycle; .noise of each probe with every generator's share."""
    vdd = setup["vdd"]
    lines = blocks.header(setup, "naplo oscillator devices' noise at points of the cycle")
    lines += [
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        *BIAS_LOADS,
        "xw_ib_tail ib_tail 0 cparasitic c=30f",
        "xdcp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=0.5u",
        f"vctrl vctrl 0 {vctrl:.6f}",
        *[f"vb{bit} b{bit} 0 {((code >> bit) & 1) * vdd:g}" for bit in range(5)],
        "xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core",
        "xcoil tankp tankn ct 0 naplo_coil",
        "xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank",
        "* held nodes and their probes",
        f"vfp fp 0 dc {points[0][0]:.6f}", "vmp fp tankp 0",
        f"vfn fn 0 dc {points[0][1]:.6f}", "vmn fn tankn 0",
        f"vfc fc 0 dc {points[0][2]:.6f}", "vmc fc ct 0",
        "hp outp 0 vmp 1", "hn outn 0 vmn 1", "hc outc 0 vmc 1",
        "hd1 half 0 vmp 0.5", "hd2 outd half vmn -0.5",
        "vin in 0 dc 0 ac 1", "rin in 0 1k",
        ".control",
    ]
    for index, (p, n, c) in enumerate(points):
        lines += [f"alter vfp dc = {p:.6f}", f"alter vfn dc = {n:.6f}", f"alter vfc dc = {c:.6f}"]
        for output in ("p", "n", "d", "c"):
            lines += [f"noise v(out{output}) vin {NOISE_GRID} 1", "setplot noise1",
                      f"write cycle_{index}_{output}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise_deck(setup, vctrl, icp_code):
    """Pump and bias with up and dn both on, as in the PFD's reset pulse, vctrl held through a probe."""
    vdd = setup["vdd"]
    lines = blocks.header(setup, "naplo pump noise with up and dn on")
    lines += [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        *BIAS_LOADS,
        "xdtail ib_tail ib_tail vdd vdd sg13_lv_pmos w=20u l=0.5u",
        f"vup up 0 {vdd:g}", "vupb upb 0 0", f"vdn dn 0 {vdd:g}", "vdnb dnb 0 0",
        *[f"vs{bit} s{bit} 0 {((icp_code >> bit) & 1) * vdd:g}" for bit in range(3)],
        "vhold hold 0 0", "vpre preset 0 0",
        "xcp vdd 0 up upb dn dnb icp_ref s0 s1 s2 hold preset vpreset pumpout naplo_cp",
        f"vforce force 0 dc {vctrl:.6f}", "vm force pumpout 0", "hout out 0 vm 1",
        "vin in 0 dc 0 ac 1", "rin in 0 1k",
        ".control", f"noise v(out) vin {NOISE_GRID} 1", "setplot noise1", "write pump_noise.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def tuning_noise_deck(setup, vctrl, common, weights):
    """Loop filter and the tank's tuning input with the tank nodes at ac ground and the pump open: the
    gate nodes' voltages weighted by their share of the tuning, the open-loop tuning noise."""
    lines = blocks.header(setup, "naplo tuning noise of the loop filter and the varactor bias resistors")
    lines += [
        "xlpf vctrl 0 naplo_lpf",
        f"vtank tankdc 0 {common:.4f}",
        "xtank tankdc tankdc vctrl 0 0 0 0 0 0 naplo_tank",
        "* dc level of the open pump's output, noiseless in effect",
        f"vlock lock 0 {vctrl:.6f}", "rlock lock vctrl 1e13",
    ]
    previous = "0"
    for index, (node, weight) in enumerate(weights.items()):
        lines.append(f"esum{index} sum{index} {previous} xtank.{node} 0 {weight:.6f}")
        previous = f"sum{index}"
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k", ".control",
              f"noise v({previous}) vin {NOISE_GRID} 1", "setplot noise1", "write tuning_noise.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def divider_noise_deck(setup, common):
    """The divider stages at the operating point of a resting input: .noise of each stage's output integrated
    over 10 kHz to 100 GHz, taken as the noise voltage its edges cross with. The CML stage's clock is coupled
    through capacitors, so at rest its latches sit at their balance, as during an edge; the CMOS stages rest
    where the operating point puts them, and the run prints those levels."""
    lines = blocks.header(setup, "naplo divider stages' output noise at a static input")
    lines += [
        "vdd vdd 0 {vdd}", "vpd pd 0 0", "vrst rst 0 0",
        "xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        *BIAS_LOADS[1:],
        "xdtail ib_tail ib_tail vdd vdd sg13_lv_pmos w=20u l=0.5u",
        "xdcp icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=0.5u",
        f"vinp inp 0 dc {common + 0.3:.4f} ac 1", f"vinn inn 0 dc {common - 0.3:.4f}",
        "xdiv2 vdd 0 inp inn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml",
        *[f"xw_{node} {node} 0 cparasitic c=4f" for node in ("d2ip", "d2in", "d2qp", "d2qn")],
        "xdiv4 vdd 0 d2ip d2in d4 d4clk pd naplo_div2tspc",
        "xw_d4 d4 0 cparasitic c=6f", "xw_d4clk d4clk 0 cparasitic c=6f",
        "xdiv8 vdd 0 d4 rst fb fb2 naplo_div8",
        "xw_fb fb 0 cparasitic c=33f", "xw_fb2 fb2 0 cparasitic c=33f",
        ".control",
    ]
    for name, output in (("cml", "v(d2ip,d2in)"), ("tspc", "v(d4)"), ("div8", "v(fb)")):
        lines += [f"noise {output} vinp dec 10 1e4 1e11", "setplot noise2", f"write divider_{name}.raw", "destroy all"]
    lines += ["op", "echo rest_levels = $&v(d2ip) $&v(d2in) $&v(d4) $&v(fb)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_integrated(path):
    """rms output noise (V) of an ngspice noise2 plot."""
    vectors = blocks.waveform.read_raw(path)
    try:
        values = blocks.waveform.vector(vectors, "onoise_total")
    except blocks.waveform.WaveformError:
        raise JitterError(f"{Path(path).name}: no integrated output noise") from None
    if len(values) != 1 or not 0 < values[0] < 0.1:
        raise JitterError(f"{Path(path).name}: integrated noise {values} is not a small positive voltage")
    return float(values[0])


def stage_slopes(vectors, vdd, after):
    """Median slope (V/s) at the crossings of each divider stage's output after the divider's release."""
    time_axis = vectors["time"]
    get = lambda name: blocks.waveform.vector(vectors, name)
    signals = {"cml": (get("d2ip") - get("d2in"), 0.0), "tspc": (get("d4"), vdd / 2), "div8": (get("fb"), vdd / 2)}
    slopes = {}
    for name, (signal, level) in signals.items():
        edges = blocks.waveform.crossings(time_axis, signal, level)
        edges = edges[edges > after]
        if len(edges) == 0:
            raise JitterError(f"the {name} stage's output has no edge after the release")
        derivative = np.gradient(signal, time_axis)
        slopes[name] = float(np.median(np.abs(np.interp(edges, time_axis, derivative))))
    return slopes


def divider_density(jitters, reference=blocks.REFERENCE):
    """One-sided phase noise (rad^2/Hz) at the feedback input of white edge jitter (s rms) added by each
    stage to the edge that makes each feedback edge, sampled once a reference period."""
    variance = sum(value ** 2 for value in jitters.values())
    return (2 * np.pi * reference) ** 2 * 2 * variance / reference


# runs

def tank_edges(vectors):
    time_axis = vectors["time"]
    difference = blocks.waveform.vector(vectors, "tankp") - blocks.waveform.vector(vectors, "tankn")
    return blocks.waveform.crossings(time_axis, difference, 0.0)


def cycle_points(vectors, first, last, count=CYCLE_POINTS):
    """Tank nodes and centre tap at count points of the cycle (phase 0 at the rising zero crossing of
    tankp - tankn), each the mean over the cycles between first and last."""
    time_axis = vectors["time"]
    edges = tank_edges(vectors)
    edges = edges[(edges >= first) & (edges <= last)]
    if len(edges) < 3:
        raise JitterError("fewer than three cycles to take the cycle's points from")
    points = []
    for index in range(count):
        moments = edges[:-1] + index / count * np.diff(edges)
        points.append(tuple(float(np.mean(np.interp(moments, time_axis, blocks.waveform.vector(vectors, name))))
                            for name in ("tankp", "tankn", "ct")))
    return points


def split_figures(vectors, nodes):
    """Frequency and the gate nodes' mean voltage over the run's last SPLIT_WINDOW."""
    time_axis = vectors["time"]
    start = time_axis[-1] - SPLIT_WINDOW
    edges = tank_edges(vectors)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise JitterError("the oscillator is not running in the gate-node run")
    frequency = blocks.waveform.frequency(edges)
    inside = time_axis > start
    voltages = {node: float(np.mean(blocks.waveform.vector(vectors, f"xtank.{node}")[inside])) for node in nodes}
    return frequency, voltages


def tuning_weights(base, runs, kinds):
    """Each gate node's share of the tuning, from the frequency and gate voltage of the unpushed run (base)
    and of one run a varactor kind with a dc current into its gate nodes. Returns (weights, Hz/V by node)."""
    sensitivity = {}
    for kind, nodes in kinds.items():
        frequency, voltages = runs[kind]
        shifts = [voltages[node] - base[1][node] for node in nodes]
        if min(abs(shift) for shift in shifts) < 1e-4:
            raise JitterError(f"the current into the {kind} gate nodes moves them by less than 0.1 mV")
        for node, shift in zip(nodes, shifts):
            sensitivity[node] = (frequency - base[0]) / (len(nodes) * shift)
    total = sum(sensitivity.values())
    if total >= 0:
        raise JitterError("the gate nodes do not lower the frequency as their voltage rises")
    return {node: value / total for node, value in sensitivity.items()}, sensitivity


def varactor_kinds(netlist_text):
    kinds = {}
    for node, found in blocks.gate_nodes(netlist_text).items():
        kinds.setdefault(found["varactors"][0].split()[0], []).append(node)
    return kinds


def densities_at(frequencies, density, points):
    """Density interpolated in log-log at points (Hz)."""
    return np.exp(np.interp(np.log(points), np.log(frequencies), np.log(np.maximum(density, 1e-60))))


def harness_sources(folder, count, groups, carrier):
    """White (at the carrier) and flicker (at OFFSETS) densities by source, probe and cycle point."""
    found = {}
    for index in range(count):
        for probe in ("p", "n", "d", "c"):
            frequencies, _, contributions = read_noise(folder / f"cycle_{index}_{probe}.raw")
            for source, density in grouped(contributions, groups).items():
                white = float(densities_at(frequencies, density, [carrier])[0])
                flicker = np.clip(densities_at(frequencies, density, OFFSETS) - white, 0, None)
                entry = found.setdefault(source, {key: np.zeros(count) for key in "pndc"})
                entry.setdefault("flicker", {key: np.zeros((count, len(OFFSETS))) for key in "pndc"})
                entry[probe][index] = white
                entry["flicker"][probe][index] = flicker
    return found


def gated_pump(frequencies, density, duty, reference):
    """The pump's noise while its currents flow for duty of each reference period: the white part (at the
    reference frequency) scales with duty, the slow part with duty squared."""
    white = float(densities_at(frequencies, density, [reference])[0])
    slow = np.clip(densities_at(frequencies, density, OFFSETS) - white, 0, None)
    return duty * white + duty ** 2 * slow


def budget(setup, found, parameters, loop, icp_code, jobs=2):
    """Every source's closed-loop phase noise at OFFSETS (one-sided rad^2/Hz) and the figures."""
    folder = setup["folder"]
    netlist = Path(setup["netlist"]).read_text()
    code, vctrl, common = found["lock_code"], found["lock_vctrl"], found["common"]
    carrier = blocks.REFERENCE * blocks.DIVIDE
    kinds = varactor_kinds(netlist)

    decks, kicks = {}, {}
    for node in KICK_NODES:
        decks[f"isf_{node}"], kicks[node] = cycle_deck(setup, code, vctrl, common, node)
    decks["isf_none"], times = cycle_deck(setup, code, vctrl, common)
    all_nodes = [node for nodes in kinds.values() for node in nodes]
    decks["split_none"] = split_deck(setup, code, vctrl, common, [], all_nodes)
    for kind, nodes in kinds.items():
        decks[f"split_{kind}"] = split_deck(setup, code, vctrl, common, nodes, all_nodes)
    decks["split_ct"] = split_deck(setup, code, vctrl, common, ["ct"], all_nodes, PUSH_CURRENT)
    decks["divider_edges"], release, _ = blocks.chain_deck(setup, vctrl, code, common)
    runner = blocks.Runner(setup, jobs)
    results = runner.run(decks)

    reference = tank_edges(results["isf_none"])
    isf = {}
    for node in KICK_NODES:
        edges = tank_edges(results[f"isf_{node}"])
        count = min(len(edges), len(reference))
        isf[node] = isf_from_kicks(reference[:count], edges[:count], kicks[node] + KICK_WIDTH / 2, KICK_NODES[node])
    points = cycle_points(results["isf_none"], times[0], times[-1])
    base = split_figures(results["split_none"], all_nodes)
    weights, sensitivity = tuning_weights(base, {kind: split_figures(results[f"split_{kind}"], nodes)
                                                  for kind, nodes in kinds.items()}, kinds)
    pushing = 2 * np.pi * (split_figures(results["split_ct"], all_nodes)[0] - base[0]) / PUSH_CURRENT

    slopes = stage_slopes(results["divider_edges"], setup["vdd"], release)
    cpu = dict(runner.cpu)
    _, cpu["divider_noise"] = blocks.spice_run.batch(folder, "divider_noise",
                                                       divider_noise_deck(setup, common), raw=False)
    divider = {name: read_integrated(folder / f"divider_{name}.raw") / slopes[name] for name in slopes}
    noise_decks = {"harness": harness_deck(setup, code, vctrl, points),
                   "pump_noise": pump_noise_deck(setup, vctrl, icp_code),
                   "tuning_noise": tuning_noise_deck(setup, vctrl, common, weights)}
    for name, text in noise_decks.items():
        _, cpu[name] = blocks.spice_run.batch(folder, name, text, raw=False)

    # oscillator sources through the sensitivity: tankn's is tankp's half a cycle on, by the core's symmetry;
    # the dc part is the pushing run's, because the kicks' slow tails outlast their spacing
    phases = 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    fits = {node: fourier_fit(*isf[node][:2]) for node in KICK_NODES}
    for coefficients in fits.values():
        coefficients[0] = pushing
    h_p = fourier_value(fits["tankp"], phases)
    h_n = fourier_value(fits["tankp"], phases + np.pi)
    h_c = fourier_value(fits["ct"], phases)
    groups = {**core_groups(netlist), **tank_groups(netlist), "xcoil": "coil", "xbias": "tail mirror",
              "xdcml": "bench", "xdgate": "bench", "xdobuf": "bench", "xdcp": "bench", "rin": "bench"}
    sources = harness_sources(folder, CYCLE_POINTS, groups, carrier)
    free = {}
    for source, entry in sources.items():
        if source == "bench":
            continue
        cross = (entry["p"] + entry["n"] - 4 * entry["d"]) / 2
        if source not in FLICKER_SOURCES:
            entry["flicker"] = {key: np.zeros_like(value) for key, value in entry["flicker"].items()}
        tank = oscillator_phase_noise(OFFSETS, h_p, h_n, (entry["p"], entry["n"]),
                                      (entry["flicker"]["p"], entry["flicker"]["n"]), cross)
        tail = oscillator_phase_noise(OFFSETS, h_c, np.zeros_like(h_c), (entry["c"], np.zeros_like(h_c)),
                                      (entry["flicker"]["c"], np.zeros_like(entry["flicker"]["c"])))
        free[source] = tank + tail

    transfer = closed_loop(OFFSETS, loop)
    closed = {source: np.abs(transfer["oscillator"]) ** 2 * density for source, density in free.items()}

    # the loop's sources
    frequencies, _, contributions = read_noise(folder / "tuning_noise.raw")
    tuning_groups = {**tank_groups(netlist), "xlpf": "loop filter R1", "rlock": "bench", "rin": "bench"}
    for source, density in grouped(contributions, tuning_groups).items():
        if source == "bench":
            continue
        tuning = np.abs(transfer["tuning"]) ** 2 * densities_at(frequencies, density, OFFSETS)
        closed[source] = closed.get(source, 0) + tuning
    duty = parameters["pfd_reset"] / blocks.PERIOD
    frequencies, _, contributions = read_noise(folder / "pump_noise.raw")
    pump_groups = {"xcp": "pump", "xbias": "bias", "xdcml": "bench", "xdgate": "bench", "xdobuf": "bench",
                   "xdtail": "bench", "rin": "bench"}
    for source, density in grouped(contributions, pump_groups).items():
        if source == "bench":
            continue
        closed[source] = np.abs(transfer["current"]) ** 2 * gated_pump(frequencies, density, duty, blocks.REFERENCE)

    closed["dividers"] = np.abs(transfer["divider"]) ** 2 * divider_density(divider)
    reference_out = np.abs(transfer["reference"]) ** 2 * reference_density(OFFSETS)
    total = sum(closed.values())
    return {
        "closed": closed, "free": free, "total": total, "reference": reference_out, "carrier": carrier,
        "isf": isf, "fits": fits, "pushing": pushing, "points": points, "weights": weights,
        "sensitivity": sensitivity, "divider": divider, "duty": duty, "cpu": cpu,
        "jitter": rms_jitter(OFFSETS, total, carrier),
        "with_reference": rms_jitter(OFFSETS, total + reference_out, carrier),
        "shares": {source: rms_jitter(OFFSETS, density, carrier) for source, density in closed.items()},
    }


def write_table(path, result):
    """Closed-loop phase noise by source (dBc/Hz, L = S_phi / 2) for the plot."""
    names = sorted(result["closed"])
    columns = [OFFSETS] + [result["closed"][name] for name in names] + [result["total"], result["reference"]]
    header = ["offset_hz"] + [name.replace(" ", "_") for name in names] + ["total", "reference_assumed"]
    table = np.column_stack([columns[0]] + [10 * np.log10(np.maximum(c, 1e-300) / 2) for c in columns[1:]])
    np.savetxt(path, table, delimiter=",", header=",".join(header), comments="", fmt="%.6g")


def report(result):
    """Lines for the bench's output."""
    lines = ["# jitter: an estimate from simulated sensitivities (charge kicks) and .noise of the devices at points "
             "of the cycle, through the loop equations; not from a noiseless transient"]
    for node, (thetas, values, fast, tau) in result["isf"].items():
        grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
        curve = fourier_value(result["fits"][node], grid)
        lines.append(f"jitter_isf_{node}_rms_rad_per_fc = {np.sqrt(np.mean(curve ** 2)) * 1e-15:.5g}")
        lines.append(f"jitter_isf_{node}_kicks_dc_rad_per_fc = {fourier_fit(thetas, values)[0] * 1e-15:.5g}")
        lines.append(f"jitter_isf_{node}_slow_tau_ns = {tau * 1e9:.2f}")
    lines.append(f"jitter_isf_dc_pushing_rad_per_fc = {result['pushing'] * 1e-15:.5g}")
    for node, weight in result["weights"].items():
        lines.append(f"jitter_tuning_share_{node} = {weight:.4f}")
        lines.append(f"jitter_tuning_{node}_mhz_per_v = {result['sensitivity'][node] / 1e6:.1f}")
    lines.append(f"jitter_pump_duty = {result['duty']:.4f}")
    for name, value in result["divider"].items():
        lines.append(f"jitter_divider_{name}_edge_fs = {value * 1e15:.1f}")
    for source, share in sorted(result["shares"].items(), key=lambda item: -item[1]):
        lines.append(f"jitter_{source.replace(' ', '_')}_fs = {share * 1e15:.1f}")
    reference = rms_jitter(OFFSETS, result["reference"], result["carrier"])
    lines.append(f"jitter_reference_assumed_fs = {reference * 1e15:.1f}")
    for name, seconds in result["cpu"].items():
        lines.append(f"cpu_jitter_{name}_s = {seconds:.1f}")
    lines.append(f"jitter_rms_ps = {result['jitter'] * 1e12:.4f}")
    lines.append(f"jitter_with_reference_ps = {result['with_reference'] * 1e12:.4f}")
    return lines
