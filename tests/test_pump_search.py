"""The pump bench's control code (benches/pump.sp) on a synthetic detector whose charge a cycle is known."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control():
    text = (ROOT / "benches" / "pump.sp").read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, "benches/pump.sp has no control block"
    return found[0]


def search(tmp_path, **params):
    """Run the bench's search on the synthetic circuit with some of its parameters changed."""
    circuit = (CASES / "pump_search_circuit.sp").read_text()
    for name, value in params.items():
        circuit, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", circuit, count=1)
        assert count == 1, name
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    (tmp_path / "search.sp").write_text(circuit + "\n" + control() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log))
    failed = re.findall(r"(?im)^\s*error\b.*|^.*\bfailed!.*$", log)
    return figures, failed


@pytest.mark.parametrize("zero", [-7.0, 9.0])
def test_search_finds_the_zero_of_a_restoring_pump(tmp_path, zero):
    figures, failed = search(tmp_path, zero=zero)
    assert not failed
    assert figures["restoring"] == "1"
    assert float(figures["spe_ps"]) == pytest.approx(zero, abs=0.3)
    assert float(figures["slope_fc_per_ps"]) == pytest.approx(-0.45, rel=0.02)


def test_search_follows_a_steeper_pump(tmp_path):
    figures, failed = search(tmp_path, slope=-0.9, zero=-20)
    assert not failed
    assert float(figures["spe_ps"]) == pytest.approx(-20.0, abs=0.3)
    assert float(figures["slope_fc_per_ps"]) == pytest.approx(-0.9, rel=0.02)


@pytest.mark.parametrize("zero, edge", [(-7.0, "3125"), (9.0, "-3125")])
def test_a_pump_of_the_wrong_sign_runs_to_the_end_of_the_range(tmp_path, zero, edge):
    figures, failed = search(tmp_path, slope=0.45, zero=zero)
    assert not failed
    assert figures["restoring"] == "0"
    assert float(figures["spe_ps"]) == float(edge)


def test_a_missing_feedback_edge_fails(tmp_path):
    figures, failed = search(tmp_path, fbstart="1u")
    assert failed
    assert "restoring" not in figures or figures.get("spe_ps") in (None, "")
