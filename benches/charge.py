"""Frequency excursion of the running oscillator after one charge pulse into a varactor junction: the tank as drawn,
junctions on ground, against the same varactors in the conventional connection with their junctions on vctrl."""

import re
import sys

import numpy as np

import spice_run
import waveform
from spice_run import BenchError

# strike: double exponential, 0.5 pC, 10 ps rise, 200 ps fall
CHARGE = 0.5e-12
RISE = 10e-12
FALL = 200e-12

# operating point
BAND_CODE = 16
COMMON = 0.5
# incremental resistance of the pump on hold near mid-window at tt (model bench, hold_leak against vctrl)
HOLD_RESISTANCE = 670e6

# return path of the oscillator's ground to the board
GRID = 0.5
BOND_INDUCTANCE = 1e-9
BOND_RESISTANCE = 0.1

SETTLE = 8e-9
STOP = 11e-9
# span before the strike that gives the unstruck frequency, and the divider's pattern in tank cycles
FIT = 2.5e-9
PATTERN = 4
MAX_STEP = 4e-12
RAILS = ("tankp", "tankn")
MOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")
JUNCTION_KEYS = ("as", "ad", "ps", "pd")


def subckt(netlist_text, cell):
    """Ports and device lines of one subcircuit, continuation lines joined and comments dropped."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    joined = re.sub(r"\n\s*\+", " ", match.group(1))
    lines = [re.split(r"\s[;$]", line)[0].strip() for line in joined.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    ports = [word for word in lines[0].split() if "=" not in word]
    return ports, lines[1:]


def terminals(words):
    """Nodes and model of a device line: X and M lines end their nodes at the model, R and C lines have two."""
    kind = words[0][0].lower()
    if kind in "xm":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        model = plain[-1]
        return words[1:model], words[model]
    if kind in "rcl":
        return words[1:3], ""
    raise BenchError(f"naplo_tank holds a device that is not read here: {' '.join(words)}")


def conventional_tank(netlist_text, name="naplo_tank_conventional"):
    """naplo_tank with its varactors in the conventional connection: gate on the rail that the coupling capacitor
    reached, source and drain on vctrl, bulk where it was. The coupling capacitors and the bias resistors go; every
    other element on a gate node (wiring in an extracted netlist) moves to that rail; bank and fixed capacitor stay.
    A moved varactor takes the kit's junction estimate from w, l and ng, because an extraction may give one finger
    the diffusion of the whole vss net, which would sit on vctrl once moved."""
    ports, lines = subckt(netlist_text, "naplo_tank")
    if "vctrl" not in ports or "vss" not in ports or not set(RAILS) <= set(ports):
        raise BenchError("naplo_tank lacks one of the ports tankp, tankn, vctrl and vss")
    devices = [(line.split(), *terminals(line.split())) for line in lines if not line.startswith(".")]

    gates = {}
    for words, nodes, model in devices:
        if model == "rppd" and "vctrl" in nodes[:2]:
            gates[nodes[1] if nodes[0] == "vctrl" else nodes[0]] = None
    for words, nodes, model in devices:
        if model == "cap_cmim":
            for node in gates:
                if node in nodes and set(nodes) & set(RAILS):
                    gates[node] = (set(nodes) & set(RAILS)).pop()
    if not gates:
        raise BenchError("naplo_tank has no gate node biased from vctrl through rppd")
    for node, rail in gates.items():
        if rail is None:
            raise BenchError(f"gate node {node} has no coupling capacitor to a tank rail")

    moved, kept = 0, []
    for words, nodes, model in devices:
        on_gate = [node for node in nodes if node in gates]
        if not on_gate:
            kept.append(" ".join(words))
        elif model == "rppd" or model == "cap_cmim":
            continue
        elif model in MOS_MODELS and nodes[1] in gates:
            drain, gate, source, bulk = nodes
            if drain != "vss" or source != "vss":
                raise BenchError(f"varactor {words[0]} does not have its junctions on vss")
            sizes = [word for word in words[5:] if word.split("=")[0].lower() not in JUNCTION_KEYS]
            kept.append(" ".join([words[0], "vctrl", gates[gate], "vctrl", bulk, *sizes]))
            moved += 1
        else:
            renamed = [gates.get(node, node) for node in nodes]
            if len(renamed) == 2 and renamed[0] == renamed[1]:
                continue
            kept.append(" ".join([words[0], *renamed, *words[1 + len(nodes):]]))
    if moved == 0:
        raise BenchError("no varactor found on the gate nodes")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *kept, f".ends {name}", ""]), moved


def strike_source(node):
    """The pulse starts an hour late; the control block moves its start onto a rising crossing of the tank."""
    return f"istrike {node} 0 exp(0 {strike_peak():.6e} 3600 {RISE:.3e} 3600 {FALL:.3e})"


def strike_peak():
    return CHARGE / (FALL - RISE)


def deck(setup, kind, tank_text=""):
    """The running oscillator with its tank as drawn (kind 'grounded') or conventional ('tuning'), and a strike into
    the varactor's junction, which sits on the ground grid or on vctrl, at the first rising crossing after settling."""
    vdd = setup["vdd"]
    vctrl = vdd / 2
    cell = "naplo_tank" if kind == "grounded" else "naplo_tank_conventional"
    junction = "vssc" if kind == "grounded" else "vctrl"
    lines = [
        f"naplo charge pulse into a varactor junction, {kind}",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        tank_text,
        f"vdd vdd 0 {vdd:g}",
        "",
        "* ground grid to the pad, bond wire to the board",
        f"rgrid vssc vsspad {GRID}",
        f"lbond vsspad bond {BOND_INDUCTANCE:g}",
        f"rbond bond 0 {BOND_RESISTANCE}",
        "",
        "xbias vdd vssc vssc ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias",
        "xw_ib_cml ib_cml vssc cparasitic c=20f",
        "xw_ib_gate ib_gate vssc cparasitic c=30f",
        "xw_ib_obuf ib_obuf vssc cparasitic c=40f",
        "xw_ib_tail ib_tail vssc cparasitic c=30f",
        "xw_icp_ref icp_ref vssc cparasitic c=20f",
        "xw_vpreset vpreset vssc cparasitic c=20f",
        "",
        "* band code from the logic, on the same ground",
        *[f"vb{bit} b{bit} vssc {vdd * ((BAND_CODE >> bit) & 1):g}" for bit in range(5)],
        "",
        "* pump on hold",
        f"vhold held vssc {vctrl:.6f}",
        f"rhold held vctrl {HOLD_RESISTANCE:g}",
        "xlpf vctrl vssc naplo_lpf",
        "xw_vctrl vctrl vssc cparasitic c=20f",
        "",
        "xcore vdd vssc ct tankp tankn ib_tail vssc naplo_vco_core",
        "xcoil tankp tankn ct vssc naplo_coil",
        f"xtank tankp tankn vctrl b0 b1 b2 b3 b4 vssc {cell}",
        "xw_tankp tankp vssc cparasitic c=8f",
        "xw_tankn tankn vssc cparasitic c=8f",
        "",
        "* divider's first stages and the output gate load the tank as in naplo_pll",
        "xdiv2 vdd vssc tankp tankn d2ip d2in d2qp d2qn ib_cml vssc naplo_div2cml",
        "xw_d2ip d2ip vssc cparasitic c=4f",
        "xw_d2in d2in vssc cparasitic c=4f",
        "xw_d2qp d2qp vssc cparasitic c=12f",
        "xw_d2qn d2qn vssc cparasitic c=12f",
        "xdiv4 vdd vssc d2ip d2in d4 d4clk vssc naplo_div2tspc",
        "xw_d4 d4 vssc cparasitic c=12f",
        "xw_d4clk d4clk vssc cparasitic c=6f",
        "xd4load d4 vssc cparasitic c=6f",
        "xsync vdd vssc d4clk d4 vdd en_s en_sb vssc naplo_sync",
        "xw_en_s en_s vssc cparasitic c=10f",
        "xw_en_sb en_sb vssc cparasitic c=10f",
        "xgate vdd vssc tankp tankn d2qp d2qn en_s en_sb gp gn ib_gate vssc naplo_gate",
        "xw_gp gp vssc cparasitic c=26f",
        "xw_gn gn vssc cparasitic c=26f",
        "",
        "* charge collected by the junction's diffusion from the substrate under it, at board ground",
        strike_source(junction),
        "",
        "* measurement only",
        "bprobe probe 0 v=v(tankp)-v(tankn)",
        "",
        f".ic v(tankp)={COMMON + 0.01:.4f} v(tankn)={COMMON - 0.01:.4f}",
        ".options method=trap",
        ".control",
        f"stop when time > {SETTLE:.4e} when v(probe) < 0",
        f"tran {MAX_STEP / 4:.4e} {STOP:.6e} 0 {MAX_STEP:.4e}",
        "delete all",
        "stop when v(probe) > 0",
        "resume",
        "delete all",
        "let strike = time[length(time) - 1]",
        f"alter @istrike[exp] = [ 0 {strike_peak():.6e} $&strike {RISE:.3e} $&strike {FALL:.3e} ]",
        "resume",
        "print strike",
        f"write charge_{kind}.raw v(tankp) v(tankn) v(vctrl) v(vssc)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_strike(log_text):
    found = re.findall(r"(?m)^strike\s*=\s*(\S+)", log_text)
    if len(found) != 1:
        raise BenchError("the run did not print its strike time once")
    try:
        strike = float(found[0])
    except ValueError:
        raise BenchError(f"strike = {found[0]} is not a number") from None
    if not SETTLE < strike < SETTLE + 1e-9:
        raise BenchError(f"the strike at {strike:.4e} s is not on a crossing just after settling")
    return strike


def cycles(time, difference):
    """Rising zero crossings of the tank, and each cycle's midpoint and frequency."""
    edges = waveform.crossings(time, difference, 0.0)
    if len(edges) < 20:
        raise BenchError(f"the oscillator is not running ({len(edges)} rising crossings)")
    return edges, (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def excursion(edges, strike, stop=STOP, fit=FIT, pattern=PATTERN):
    """Peak of each cycle's frequency less the unstruck frequency, over the cycles that end after the strike.
    The unstruck frequency is fitted to the cycles of the fit span before the strike: a line for the slow drift of
    the settling oscillator, plus one offset for each cycle of the divider's pattern, since the divider's state
    moves the tank's load cycle by cycle. The largest residual of that fit is returned as the floor."""
    edges = np.asarray(edges, float)
    if len(edges) < 3 or np.any(np.diff(edges) <= 0):
        raise BenchError("crossing times must rise")
    start, end = edges[:-1], edges[1:]
    mid, frequency = (start + end) / 2, 1 / (end - start)
    before = (end <= strike) & (start >= strike - fit)
    after = (end > strike) & (start < stop)
    if np.count_nonzero(before) < 3 * pattern or not np.any(after) or edges[-1] < stop - 2 / np.median(frequency):
        raise BenchError("too few cycles on one side of the strike")
    phase = np.arange(len(mid)) % pattern
    columns = np.column_stack([mid - strike, *(phase == index for index in range(pattern))]).astype(float)
    weights, *_ = np.linalg.lstsq(columns[before], frequency[before], rcond=None)
    unstruck = columns @ weights
    floor = float(np.max(np.abs(frequency[before] - unstruck[before])))
    difference = frequency[after] - unstruck[after]
    peak = difference[np.argmax(np.abs(difference))]
    return float(peak), floor, float(np.mean(weights[1:]))


def strike_phase(edges, strike):
    """Phase of the strike after the last rising crossing, in degrees."""
    edges = np.asarray(edges, float)
    last = np.searchsorted(edges, strike) - 1
    if last < 0 or last + 1 >= len(edges):
        raise BenchError("the strike is not between two crossings")
    return 360.0 * (strike - edges[last]) / (edges[last + 1] - edges[last])


def excursion_ratio(grounded, tuning):
    if not np.isfinite(grounded) or not np.isfinite(tuning) or tuning == 0:
        raise BenchError("the strike on the tuning line moved nothing, or an excursion is not a number")
    return abs(grounded) / abs(tuning)


def run(setup, kind, tank_text):
    folder = setup["folder"]
    name = f"charge_{kind}"
    log, cpu = spice_run.batch(folder, name, deck(setup, kind, tank_text), raw=False)
    strike = read_strike(log)
    vectors = waveform.read_raw(folder / f"{name}.raw")
    if vectors["time"][-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {vectors['time'][-1]:.4e} s")
    difference = waveform.vector(vectors, "tankp") - waveform.vector(vectors, "tankn")
    edges, _, _ = cycles(vectors["time"], difference)
    peak, floor, steady = excursion(edges, strike)
    (folder / f"{name}.raw").unlink()
    return {"peak": peak, "floor": floor, "frequency": steady, "strike": strike,
            "phase": strike_phase(edges, strike), "cpu": cpu}


def main():
    setup = spice_run.corner()
    netlist_text = open(setup["netlist"], errors="replace").read()
    tank_text, moved = conventional_tank(netlist_text)
    grounded = run(setup, "grounded", "")
    tuning = run(setup, "tuning", tank_text)
    print(f"excursion_ratio = {excursion_ratio(grounded['peak'], tuning['peak']):.5f}")
    for kind, found in (("grounded", grounded), ("tuning", tuning)):
        print(f"excursion_{kind}_mhz = {abs(found['peak']) / 1e6:.4f}")
        print(f"excursion_{kind}_signed_mhz = {found['peak'] / 1e6:.4f}")
        print(f"excursion_{kind}_floor_mhz = {found['floor'] / 1e6:.4f}")
        print(f"frequency_{kind}_ghz = {found['frequency'] / 1e9:.4f}")
        print(f"strike_{kind}_ns = {found['strike'] * 1e9:.4f}")
        print(f"strike_{kind}_phase_deg = {found['phase']:.1f}")
    print(f"varactors_moved = {moved}")
    print(f"cpu_s = {grounded['cpu'] + tuning['cpu']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError) as problem:
        print(f"charge bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
