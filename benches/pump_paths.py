#!/usr/bin/env python3
"""Charge a cycle by path in the locked pump bench, with reference and feedback edges aligned at mid-swing.

Each variant changes one path of the pump bench (benches/pump.sp) for a diagnosis and is no part of the IP:
the feedback from a 50 ps source through 200 ohm in place of the divider, the dump node held at vctrl by a
controlled source in place of the followers, and the tank oscillating on its core in place of the held coil.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEP = 20e-12  # largest time step of the held-tank runs
OSCILLATING_STEP = 4e-12  # 50 steps a cycle at 5.12 GHz


def ideal_dump(netlist):
    """The pump's followers disconnected from dump, which a controlled source holds at vctrl."""
    match = re.search(r"(?ms)^\.subckt naplo_cp .*?^\.ends", netlist)
    if not match:
        raise BenchError("no naplo_cp in the netlist")
    lines = []
    for line in match[0].split("\n"):
        words = line.split()
        keep = words and words[0].upper() in ("XM19", "XM21", "XC2")
        if not keep and words and not line.startswith(("*", ".")):
            line = " ".join("dumpx" if word == "dump" else word for word in words)
        lines.append(line)
    body = "\n".join(lines).replace(".ends", "edump dump 0 vctrl 0 1\n.ends")
    return netlist.replace(match[0], body)


def sharp_feedback(deck):
    old = "xdiv8 vdd 0 d4 rst fb fb2 naplo_div8"
    if old not in deck:
        raise BenchError("the pump deck has no divider on fb")
    return deck.replace(old, "xdiv8 vdd 0 d4 rst fbdiv fb2 naplo_div8\nxw_fbdiv fbdiv 0 cparasitic c=10f\n"
                             "vfbs fbs 0 pulse(0 {vdd} 6n 50p 50p {tref/2-50p} {tref})\nrfb fbs fb 200")


def oscillating_tank(deck):
    old = "vct ct 0 {vct}"
    if old not in deck or "xdtail ib_tail ib_tail" not in deck:
        raise BenchError("the pump deck has no held tank")
    deck = deck.replace(old, "vpd pd 0 0\nxcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core\n"
                             "xdiv2 vdd 0 tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml\n"
                             "xw_d2ip d2ip 0 cparasitic c=4f\nxw_d2in d2in 0 cparasitic c=4f\n"
                             "xw_d2qp d2qp 0 cparasitic c=4f\nxw_d2qn d2qn 0 cparasitic c=4f")
    deck = re.sub(r"(?m)^xdtail .*\n", "", deck)
    deck = re.sub(r"(?m)^xdcml .*\n", "", deck)
    deck = deck.replace(".ic v(vctrl)", ".ic v(tankp)=0.8 v(tankn)=0.2 v(vctrl)")
    return deck.replace(" 0 20p", " 0 4p")


def one_run(deck, offset):
    """The bench's deck cut after its start, then one run with fb offset ps after ref at mid-swing."""
    cut = deck.find("* each run puts")
    if cut < 0:
        raise BenchError("the pump deck's search is not where it was")
    run = "\n".join([
        "let stop = tfb + 2.5*6.25e-9 + 0.3e-9",
        'set stops = "$&stop"',
        f"let start = tfb - 30e-12 - ({offset:.4f})*1e-12",
        'set starts = "$&start"',
        "alterparam tref0 = $starts",
        "reset",
        f"tran 10p $stops 0 {'4p' if 'tran 10p 7n 0 4p' in deck else '20p'}",
        "meas tran r2 when v(ref)=$halfs rise=2",
        "meas tran r3 when v(ref)=$halfs rise=3",
        "meas tran f2 when v(fb)=$halfs rise=2",
        "meas tran f3 when v(fb)=$halfs rise=3",
        "let tfrom = r2 - 3.125e-9",
        "let tto = r3 + 3.125e-9",
        "meas tran qwin integ i(vq) from=$&tfrom to=$&tto",
        "let s = ((f2 - r2) + (f3 - r3))*0.5e12",
        "let q = qwin*0.5e15",
        'echo "run_delay_ps = $&s"',
        'echo "run_charge_fc = $&q"',
        ".endc",
        ".end",
        "",
    ])
    return deck[:cut] + run


def simulate(folder, name, text, runs):
    log, cpu = spice_run.batch(folder, name, text, raw=False)
    runs.append(cpu)
    figures = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log))
    if "run_delay_ps" not in figures or "run_charge_fc" not in figures:
        raise BenchError(f"{name} printed no delay or charge")
    return float(figures["run_delay_ps"]), float(figures["run_charge_fc"])


def zero_charge(folder, name, deck, runs, tries=6):
    """Charge with the edges aligned, then secant steps to the delay where the charge a cycle is zero."""
    points = [simulate(folder, f"{name}_0", one_run(deck, 0.0), runs)]
    # the run at offset 0 puts ref's mid-swing about 1 ps off fb's; later offsets allow for that
    lead = points[0][0]
    points.append(simulate(folder, f"{name}_1", one_run(deck, -20.0), runs))
    while len(points) < tries and abs(points[-1][1]) > 0.2:
        (s0, q0), (s1, q1) = points[-2:]
        if q1 == q0:
            raise BenchError(f"{name}: the charge does not move with the delay")
        target = s1 - q1 * (s1 - s0) / (q1 - q0)
        points.append(simulate(folder, f"{name}_{len(points)}", one_run(deck, target - lead), runs))
    (s0, q0), (s1, q1) = points[-2:]
    if abs(q1) > 0.5:
        raise BenchError(f"{name}: no zero of the charge within {tries} runs: {points}")
    return points[0], s1 - q1 * (s1 - s0) / (q1 - q0)


def main():
    setup = spice_run.corner()
    header, netlist, folder = setup["header"], setup["netlist"], setup["folder"]
    cells = Path(netlist).read_text()
    (folder / "ideal_dump.spice").write_text(ideal_dump(cells))
    lines = (ROOT / "benches" / "pump.sp").read_text().split("\n")
    deck = lambda cells_file, body: "\n".join([lines[0], f'.include "{header}"', f'.include "{cells_file}"', body])
    body = "\n".join(lines[1:])
    variants = {
        "built": deck(netlist, body),
        "sharp_fb": deck(netlist, sharp_feedback(body)),
        "sharp_fb_ideal_dump": deck(folder / "ideal_dump.spice", sharp_feedback(body)),
        "oscillating": deck(netlist, oscillating_tank(body)),
    }
    runs = []
    charge = {}
    for name, text in variants.items():
        (delay, charge[name]), zero = zero_charge(folder, name, text, runs)
        print(f"{name}_aligned_delay_ps = {delay:.2f}")
        print(f"{name}_aligned_charge_fc = {charge[name]:.2f}")
        print(f"{name}_zero_charge_delay_ps = {zero:.2f}")
    print(f"path_feedback_edge_fc = {charge['built'] - charge['sharp_fb']:.2f}")
    print(f"path_dump_offset_fc = {charge['sharp_fb'] - charge['sharp_fb_ideal_dump']:.2f}")
    print(f"path_pump_rest_fc = {charge['sharp_fb_ideal_dump']:.2f}")
    print(f"path_tank_common_mode_fc = {charge['oscillating'] - charge['built']:.2f}")
    print(f"cpu_s = {sum(runs):.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"pump paths bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
