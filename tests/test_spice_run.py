import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402

CLEAN = "Circuit: divider\nDoing analysis at TEMP = 27.000000\nvout = 6.000000e-01\nNo. of Data Rows : 1\n"


def test_a_clean_log_passes():
    spice_run.check("divider", CLEAN, 0)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b naplo_cp",
    "fatal error in the netlist",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "simulation(s) aborted",
    "tfb failed!",
    "Error on line 12 : no such command: writ",
    "unable to open file cells.spice",
    "undefined parameter [vdd]",
    "too few parameters for subcircuit type naplo_pfd",
])
def test_each_failure_line_fails(line):
    with pytest.raises(spice_run.BenchError, match="ngspice failed in divider"):
        spice_run.check("divider", CLEAN + line + "\n", 0)


def test_a_bad_exit_fails_with_a_clean_log():
    with pytest.raises(spice_run.BenchError, match="exit 1"):
        spice_run.check("divider", CLEAN, 1)


def test_staircase_of_one_code_is_a_level():
    assert spice_run.staircase([(0.0, 0b10110)], 1, 1.2) == "1.2"
    assert spice_run.staircase([(0.0, 0b10110)], 0, 1.2) == "0"


def test_staircase_steps_with_50_ps_edges():
    steps = [(0.0, 0b00001), (2e-9, 0b00010), (4e-9, 0b00011)]
    assert spice_run.staircase(steps, 0, 1.2) == "pwl(0 1.2 2.000000e-09 1.2 2.050000e-09 0 4.000000e-09 0 4.050000e-09 1.2)"
    assert spice_run.staircase(steps, 1, 1.2) == "pwl(0 0 2.000000e-09 0 2.050000e-09 1.2 4.000000e-09 1.2 4.050000e-09 1.2)"


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(spice_run.BenchError, match="SIGNOFF_VDD"):
        spice_run.corner()
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    setup = spice_run.corner(cpu=[])
    assert setup["vdd"] == pytest.approx(1.14) and setup["name"] == "ss_hot" and setup["cpu"] == []


def test_batch_runs_a_deck_and_fails_on_a_failed_measure(tmp_path):
    deck = "divider\nv1 in 0 1.2\nr1 in out 1k\nr2 out 0 1k\n.tran 1n 10n\n.meas tran vout avg v(out)\n{}\n.end\n"
    log, cpu = spice_run.batch(tmp_path, "good", deck.format(""), raw=False)
    assert "vout" in log and cpu >= 0
    spice_run.batch(tmp_path, "kept", deck.format(""))
    assert (tmp_path / "kept.raw").is_file()
    with pytest.raises(spice_run.BenchError, match="failed in bad"):
        spice_run.batch(tmp_path, "bad", deck.format(".meas tran never when v(out)=5 rise=1"), raw=False)


def test_band_sources_drive_each_bit_through_200_ohm():
    lines = spice_run.band_sources([(0.0, 5), (1e-9, 18)], 1.2)
    assert len(lines) == 10
    assert lines[0].startswith("vb0 b0src 0 pwl(0 1.2 ")
    assert lines[1] == "rb0 b0src b0 200"
    assert lines[8].startswith("vb4 b4src 0 pwl(0 0 ")
    assert lines[9] == "rb4 b4src b4 200"
