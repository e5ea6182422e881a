"""Netlist edits of the pump_paths bench (benches/pump_paths.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump_paths  # noqa: E402

CASES = ROOT / "tests" / "cases"


def device(netlist, name):
    return next(line.split() for line in netlist.split("\n") if line.split()[:1] == [name])


def test_ideal_dump_keeps_the_switches_and_moves_the_followers():
    edited = pump_paths.ideal_dump((CASES / "pump_paths_cp.spice").read_text())
    assert device(edited, "XM19")[1] == "dump"
    assert device(edited, "XM21")[1] == "dump"
    assert device(edited, "XC2")[1] == "dump"
    assert device(edited, "XM23")[2] == "dumpx"
    assert device(edited, "XMO")[1] == "dumpx"
    assert device(edited, "XCC")[2] == "dumpx"
    assert device(edited, "XM18")[1:4] == ["vctrl", "upg", "ns"]
    assert "edump dump 0 vctrl 0 1" in edited
    assert device(edited, "XR1")[1:3] == ["vctrl", "mid"]


def test_ideal_dump_needs_the_pump():
    with pytest.raises(pump_paths.BenchError):
        pump_paths.ideal_dump(".subckt naplo_lpf vctrl vss\n.ends\n")


def test_variants_need_the_bench_as_it_is():
    deck = (ROOT / "benches" / "pump.sp").read_text()
    assert "vfbs fbs 0 pulse" in pump_paths.sharp_feedback(deck)
    assert "xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core" in pump_paths.oscillating_tank(deck)
    with pytest.raises(pump_paths.BenchError):
        pump_paths.sharp_feedback(deck.replace("xdiv8 vdd 0 d4 rst fb fb2 naplo_div8", ""))
    with pytest.raises(pump_paths.BenchError):
        pump_paths.oscillating_tank(deck.replace("vct ct 0 {vct}", ""))
    with pytest.raises(pump_paths.BenchError):
        pump_paths.one_run(deck.replace("* each run puts", "* runs"), 0.0)
