import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = {"glp": 7.0, "gln": 8.0, "ghp": 6.5, "ghn": 9.0}


def setup_for(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* no kit models in this case\n")
    return {"header": str(header), "netlist": str(CASES / netlist), "folder": tmp_path, "vdd": 1.2}


def run(tmp_path, netlist):
    setup = setup_for(tmp_path, netlist)
    points = coupling.window(setup["vdd"], 13)
    log, _ = spice_run.batch(tmp_path, "coupling", coupling.deck(setup, points), raw=False)
    return points, log


# known network

def test_known_network_gives_each_slice_its_ratio(tmp_path):
    points, log = run(tmp_path, "coupling_tank.spice")
    transfers = coupling.read_points(log, len(points))
    for node, expected in KNOWN.items():
        ratios = coupling.ratio(*transfers[node])
        assert len(ratios) == 13
        assert ratios == pytest.approx(expected, rel=1e-4), node


def test_a_tank_without_a_slice_fails(tmp_path):
    with pytest.raises(BenchError):
        points, log = run(tmp_path, "coupling_tank_no_ghn.spice")
        coupling.read_points(log, len(points))


# the node equation

def node_transfers(cc, cg, rb, loss):
    omega = 2 * np.pi * coupling.FREQUENCY
    yc, yb, yg = 1j * omega * cc, 1 / rb, 1j * omega * cg + loss
    total = yc + yb + yg
    return yb / total, yc / total


def test_ratio_keeps_the_capacitance_of_a_lossy_node():
    a, b = node_transfers(800e-15, 100e-15, 2.4e3, 2e-3)
    assert coupling.ratio([a], [b])[0] == pytest.approx(8.0, rel=1e-9)


def test_ratio_does_not_depend_on_the_bias_resistor():
    transfers = [node_transfers(600e-15, 100e-15, rb, 0) for rb in (300, 3e3, 3e4)]
    ratios = [coupling.ratio([a], [b])[0] for a, b in transfers]
    assert ratios == pytest.approx([6.0, 6.0, 6.0], rel=1e-9)


def test_swapped_transfers_do_not_pass_for_the_ratio():
    a, b = node_transfers(800e-15, 100e-15, 2.4e3, 0)
    with pytest.raises(BenchError):
        coupling.ratio([b], [a])


def test_a_node_with_no_capacitance_to_ground_fails():
    a, b = node_transfers(800e-15, 0, 2.4e3, 0)
    with pytest.raises(BenchError, match="no capacitance"):
        coupling.ratio([a], [b])


# worst over the window

def test_worst_is_the_smallest_ratio_in_either_order():
    points = np.array([0.3, 0.6, 0.9])
    assert coupling.worst(points, [9.0, 8.0, 7.5]) == (7.5, 0.9)
    assert coupling.worst(points, [7.5, 8.0, 9.0]) == (7.5, 0.3)


def test_worst_needs_one_ratio_a_point():
    with pytest.raises(BenchError):
        coupling.worst(np.array([0.3, 0.6]), [7.0])


def test_window_has_at_least_13_steps_and_its_ends():
    points = coupling.window(1.14)
    assert len(points) >= 13 and points[0] == pytest.approx(0.3) and points[-1] == pytest.approx(0.84)
    with pytest.raises(BenchError):
        coupling.window(1.2, 12)


# garbled and missing output

def test_a_garbled_value_fails(tmp_path):
    points, log = run(tmp_path, "coupling_tank.spice")
    garbled = log.replace("b_re_glp_5 = ", "b_re_glp_5 = 1.2.3", 1)
    with pytest.raises(BenchError, match="not a number"):
        coupling.read_points(garbled, len(points))


def test_a_missing_point_fails(tmp_path):
    points, log = run(tmp_path, "coupling_tank.spice")
    missing = "\n".join(line for line in log.splitlines() if not line.startswith("a_im_ghn_12"))
    with pytest.raises(BenchError, match="ghn at point 12"):
        coupling.read_points(missing, len(points))
