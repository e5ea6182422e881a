"""Coupling ratio of each varactor slice of naplo_tank, from AC analysis at 5.12 GHz over the tuning window."""

import re
import sys

import numpy as np

import spice_run
from spice_run import BenchError

FREQUENCY = 5.12e9
STEPS = 25
# the tank's common level in oscillation at tt (model bench); the coupling capacitors block it from the gate nodes
RAIL_LEVEL = 0.49
BAND_CODE = 16
# gate node of each slice and the rail its coupling capacitor reaches
SLICES = {"glp": "tankp", "gln": "tankn", "ghp": "tankp", "ghn": "tankn"}
LINE = re.compile(r"(?m)^(a|b)_(re|im)_(\w+?)_(\d+)\s*=\s*(\S+)\s*$")


def window(vdd, steps=STEPS):
    if steps < 13:
        raise BenchError(f"{steps} steps are too few for the tuning window")
    return np.linspace(0.3, vdd - 0.3, steps)


def deck(setup, points, code=BAND_CODE):
    """Three copies of the tank: tuning input driven (xa), tankp driven (xb), tankn driven (xc)."""
    vdd = setup["vdd"]
    bits = [f"vb{bit} b{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(5)]
    lines = [
        "naplo tank coupling ratio at 5.12 GHz",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        "",
        f"vdc vc 0 dc {points[0]:.6f}",
        f"vrail rail 0 dc {RAIL_LEVEL}",
        *bits,
        "",
        "* tuning input alone",
        "vaca va vc dc 0 ac 1",
        "xa rail rail va b0 b1 b2 b3 b4 0 naplo_tank",
        "",
        "* each rail alone",
        "vacb bp rail dc 0 ac 1",
        "xb bp rail vc b0 b1 b2 b3 b4 0 naplo_tank",
        "vacc cn rail dc 0 ac 1",
        "xc rail cn vc b0 b1 b2 b3 b4 0 naplo_tank",
        "",
        ".control",
        "set numdgt=12",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alter vdc dc = {vctrl:.6f}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for node, rail in SLICES.items():
            driven = "xb" if rail == "tankp" else "xc"
            for part in ("re", "im"):
                function = "real" if part == "re" else "imag"
                lines += [f"let a_{part}_{node}_{index} = {function}(v(xa.{node}))",
                          f"let b_{part}_{node}_{index} = {function}(v({driven}.{node}))"]
        names = [f"{kind}_{part}_{node}_{index}" for node in SLICES for kind in "ab" for part in ("re", "im")]
        lines += [f"print {' '.join(names)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(log_text, count, nodes=tuple(SLICES)):
    """{node: (a, b)} as complex arrays over the points, from the printed transfers."""
    found = {}
    for kind, part, node, index, value in LINE.findall(log_text):
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{kind}_{part}_{node}_{index} = {value} is not a number") from None
        if not np.isfinite(number):
            raise BenchError(f"{kind}_{part}_{node}_{index} is not finite")
        found[(kind, part, node, int(index))] = number
    result = {}
    for node in nodes:
        pairs = []
        for index in range(count):
            try:
                pairs.append([complex(found[(kind, "re", node, index)], found[(kind, "im", node, index)])
                              for kind in "ab"])
            except KeyError:
                raise BenchError(f"no transfer of gate node {node} at point {index}") from None
        table = np.array(pairs)
        result[node] = (table[:, 0], table[:, 1])
    return result


def ratio(a, b):
    """Cc/Cg from a = Vg/Vctrl and b = Vg/Vrail at one gate node. The node's equation gives
    b/(1-a-b) = Yc/Yg whatever the bias resistor is; with Yc = jwCc (the cmim's 55 mohm is left out),
    Cg = Im(Yg)/w gives Cc/Cg = 1/Re((1-a-b)/b).

    Cg holds everything from the gate node to an AC ground other than vctrl: the varactor, the rppd's
    capacitance to the substrate, and wiring to vss, to the other rail and to the other gate nodes. Capacitance
    from the gate node to vctrl falls on the bias side with the rppd."""
    a, b = np.asarray(a, complex), np.asarray(b, complex)
    if np.any(np.abs(b) < 1e-6):
        raise BenchError("the gate node does not follow its rail")
    inverse = np.real((1 - a - b) / b)
    if np.any(inverse <= 1e-6):
        raise BenchError("the gate node shows no capacitance to ground")
    return 1 / inverse


def worst(points, ratios):
    """Smallest ratio over the window and the tuning voltage where it falls."""
    ratios = np.asarray(ratios, float)
    if len(ratios) != len(points) or len(ratios) == 0:
        raise BenchError("one ratio a point is needed")
    index = int(np.argmin(ratios))
    return float(ratios[index]), float(points[index])


def main():
    setup = spice_run.corner()
    points = window(setup["vdd"])
    log, cpu = spice_run.batch(setup["folder"], "coupling", deck(setup, points), raw=False)
    transfers = read_points(log, len(points))
    for node in SLICES:
        value, where = worst(points, ratio(*transfers[node]))
        print(f"coupling_ratio = {value:.4f}")
        print(f"coupling_ratio_{node} = {value:.4f}")
        print(f"coupling_worst_vctrl_{node} = {where:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"tank bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
