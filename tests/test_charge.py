import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import charge  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(".")}


# conventional tank

def test_schematic_tank_moves_each_varactor_to_its_rail_and_vctrl():
    text, moved = charge.conventional_tank((ROOT / "tests/cases/model_tank.spice").read_text())
    found = devices(text)
    assert moved == 2
    assert found["XMvlp"][1:5] == ["vctrl", "tankp", "vctrl", "vss"]
    assert found["XMvln"][1:5] == ["vctrl", "tankn", "vctrl", "vss"]
    assert found["XMvlp"][5:] == ["sg13_lv_nmos", "w=14u", "l=0.5u", "ng=7", "m=1", "rfmode=1"]
    assert not {"XCclp", "XCcln", "XRblp", "XRbln"} & set(found)
    assert found["XC0p"][1:3] == ["tankp", "s0p"] and found["XM0s"][1:5] == ["s0p", "b0", "s0n", "vss"]
    assert text.startswith(".subckt naplo_tank_conventional tankp tankn vctrl b0 b1 b2 b3 b4 vss")


def test_extracted_tank_keeps_its_wiring_on_the_rail():
    text, moved = charge.conventional_tank((CASES / "charge_tank_extracted.spice").read_text())
    found = devices(text)
    assert moved == 2
    assert found["X3"][1:] == ["vctrl", "tankp", "vctrl", "vss", "sg13_lv_nmos", "w=2u", "l=0.5u", "pre_layout=0",
                               "rfmode=1"]
    assert found["X6"][1:5] == ["vctrl", "tankn", "vctrl", "vss"]
    assert not {"X2", "X4", "X5", "X7"} & set(found)
    # wiring to ground moves with the node, wiring to its own rail is gone
    assert found["C0"] == ["C0", "tankp", "vss", "1.5f"]
    assert "C1" not in found
    assert found["C2"] == ["C2", "tankn", "b1", "0.2f"]
    assert found["X8"][1:3] == ["tankp", "tankn"]
    assert "glp" not in text and "gln" not in text


@pytest.mark.parametrize("case, message", [
    ("charge_tank_junction_on_vctrl.spice", "junctions on vss"),
    ("charge_tank_no_coupling.spice", "no coupling capacitor"),
    ("coupling_tank.spice", "no gate node"),
])
def test_a_tank_that_does_not_fit_fails(case, message):
    with pytest.raises(BenchError, match=message):
        charge.conventional_tank((CASES / case).read_text())


def test_a_netlist_without_the_tank_fails():
    with pytest.raises(BenchError, match="no subcircuit naplo_tank"):
        charge.conventional_tank(".subckt naplo_lpf vctrl vss\n.ends\n")


# strike

def test_strike_delivers_its_charge_out_of_the_junction(tmp_path):
    source = charge.strike_source("node").replace(" 3600 ", " 0.1n ")
    deck = "\n".join(["strike into 1 pF", "c1 node 0 1p", "r1 node 0 1e12", source,
                      ".tran 1p 3n 0 2p", ".meas tran v_end find v(node) at=2.9n",
                      ".meas tran v_mid find v(node) at=0.31n", ".end", ""])
    log, _ = spice_run.batch(tmp_path, "strike", deck, raw=False)
    values = {}
    for line in log.splitlines():
        if line.strip().startswith("v_") and "=" in line:
            name, value = line.split("=")[:2]
            values[name.strip()] = float(value.split()[0])
    # 0.5 pC out of 1 pF, and 0.32 pC of it 210 ps into the pulse
    assert values["v_end"] == pytest.approx(-0.5, rel=0.01)
    assert values["v_mid"] == pytest.approx(-0.316, rel=0.02)


def test_control_block_moves_the_strike_onto_a_rising_crossing(tmp_path):
    lines = charge.deck({"vdd": 1.2, "header": "h", "netlist": "n"}, "grounded").splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    tran = [line for line in control if line.startswith("tran")][0]
    # the same control lines around two sines in place of the tank, crossing upwards at 8.2 ns
    body = ["strike on a crossing", "vp tankp 0 sin(0.5 0.3 1g 0 0 -72)", "vn tankn 0 sin(0.5 0.3 1g 0 0 108)",
            "c1 vssc 0 1p", "r1 vssc 0 1e12", charge.strike_source("vssc"), "bprobe probe 0 v=v(tankp)-v(tankn)",
            *[line.replace(tran.split()[2], "11e-9") for line in control if not line.startswith("write")],
            "let v_end = v(vssc)[length(time) - 1]", "print v_end", ".endc", ".end", ""]
    log, _ = spice_run.batch(tmp_path, "control", "\n".join(body), raw=False)
    strike = charge.read_strike(log)
    assert 8.2e-9 <= strike <= 8.2e-9 + charge.MAX_STEP + 1e-15
    end = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v_end")]
    assert end == [pytest.approx(-0.5, rel=0.01)]


@pytest.mark.parametrize("text, message", [
    ("strike = 8.010000e-09\nstrike = 8.2e-09\n", "once"),
    ("no strike here\n", "once"),
    ("strike = 8.0.1e-09\n", "not a number"),
    ("strike = 1.2e-08\n", "just after settling"),
])
def test_a_strike_time_that_is_missing_garbled_or_late_fails(text, message):
    with pytest.raises(BenchError, match=message):
        charge.read_strike(text)


# cycle frequencies and the excursion

def tank_wave(frequencies, step=1e-12, cycles_each=40):
    phase, times, values, time = 0.0, [], [], 0.0
    for frequency in frequencies:
        for _ in range(int(cycles_each / frequency / step)):
            times.append(time)
            values.append(np.sin(phase))
            phase += 2 * np.pi * frequency * step
            time += step
    return np.array(times), np.array(values)


def test_cycles_follow_a_frequency_step():
    time, value = tank_wave([5.0e9, 5.2e9])
    edges, mid, frequency = charge.cycles(time, value)
    assert frequency[5:30] == pytest.approx(5.0e9, rel=1e-4)
    assert frequency[-30:-5] == pytest.approx(5.2e9, rel=1e-4)
    with pytest.raises(BenchError, match="not running"):
        charge.cycles(time[:2000], value[:2000])


def edges_of(frequencies, start=6e-9):
    return start + np.concatenate([[0.0], np.cumsum(1 / np.asarray(frequencies, float))])


STRIKE_CYCLE = 30
STOP = 16e-9


def drifting(count=60, pattern=(0.0, 0.4e6, -0.3e6, -0.1e6)):
    # 5.12 GHz drifting down 0.1 MHz a cycle, as a settling oscillator does, with a divider's pattern of four cycles
    return 5.12e9 - 0.1e6 * np.arange(count) + np.resize(pattern, count)


def strike_of(frequencies):
    return edges_of(frequencies)[STRIKE_CYCLE] + 1e-12


def test_excursion_removes_the_drift_and_keeps_the_largest_either_way():
    base = drifting()
    dip = base.copy()
    dip[STRIKE_CYCLE], dip[STRIKE_CYCLE + 3] = base[STRIKE_CYCLE] - 10e6, base[STRIKE_CYCLE + 3] + 8e6
    rise = base.copy()
    rise[STRIKE_CYCLE], rise[STRIKE_CYCLE + 3] = base[STRIKE_CYCLE] + 8e6, base[STRIKE_CYCLE + 3] - 10e6
    for trace in (dip, rise):
        peak, floor, steady = charge.excursion(edges_of(trace), strike_of(trace), STOP)
        assert peak == pytest.approx(-10e6, abs=2e3)
        assert floor < 1e3
    assert steady == pytest.approx(5.12e9 - 0.1e6 * STRIKE_CYCLE, abs=0.2e6)
    rise[STRIKE_CYCLE + 5] = base[STRIKE_CYCLE + 5] + 12e6
    assert charge.excursion(edges_of(rise), strike_of(rise), STOP)[0] == pytest.approx(12e6, abs=2e3)


def test_excursion_of_an_unstruck_run_is_nothing():
    for pattern in ((0.0, 0.4e6, -0.3e6, -0.1e6), (0.0, 0.0, 0.0, 0.0)):
        base = drifting(pattern=pattern)
        peak, floor, _ = charge.excursion(edges_of(base), strike_of(base), STOP)
        assert abs(peak) < 2e3 and floor < 1e3


def test_a_pattern_other_than_the_dividers_shows_in_the_floor():
    base = drifting(pattern=(0.0, 0.4e6, -0.4e6))
    assert charge.excursion(edges_of(base), strike_of(base), STOP)[1] > 0.1e6


def test_excursion_reports_a_disturbance_before_the_strike_as_its_floor():
    base = drifting()
    base[STRIKE_CYCLE - 2] += 3e6
    assert charge.excursion(edges_of(base), strike_of(base), STOP)[1] > 1e6


def test_excursion_of_garbled_or_short_runs_fails():
    edges = edges_of(drifting())
    with pytest.raises(BenchError, match="must rise"):
        charge.excursion(edges[::-1], 10e-9, STOP)
    with pytest.raises(BenchError, match="too few cycles"):
        charge.excursion(edges, edges[-1] + 1e-9, STOP)
    with pytest.raises(BenchError, match="too few cycles"):
        charge.excursion(edges[:35], strike_of(drifting()), STOP)


def test_strike_phase_of_a_known_position():
    edges = np.array([1e-9, 1.2e-9, 1.4e-9])
    assert charge.strike_phase(edges, 1.25e-9) == pytest.approx(90.0)
    with pytest.raises(BenchError):
        charge.strike_phase(edges, 2e-9)


def test_ratio_is_grounded_over_tuning():
    assert charge.excursion_ratio(-0.5e6, -250e6) == pytest.approx(0.002)
    assert charge.excursion_ratio(-250e6, -0.5e6) == pytest.approx(500)
    for tuning in (0.0, float("nan")):
        with pytest.raises(BenchError):
            charge.excursion_ratio(-0.5e6, tuning)
