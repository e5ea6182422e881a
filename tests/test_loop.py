"""The loop bench's run lengths and decks at the ends of the reference range (RV-14): every window that the
bench reads from a run lies inside the run that it asks ngspice for, at 156, 160 and 164 MHz."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.py"
sys.path.insert(0, str(ROOT / "benches"))


def bench_at(reference):
    """benches/loop.py with its REFERENCE constant set to reference, loaded as a module of its own."""
    source = BENCH.read_text()
    assert source.count("\nREFERENCE = 160e6\n") == 1
    spec = importlib.util.spec_from_loader(f"loop_at_{reference:.0f}", loader=None)
    module = importlib.util.module_from_spec(spec)
    module.__file__ = str(BENCH)
    code = source.replace("\nREFERENCE = 160e6\n", f"\nREFERENCE = {reference!r}\n")
    exec(compile(code, str(BENCH), "exec"), module.__dict__)
    return module


def written_stop(command):
    """The stop time of a tran command as ngspice reads it."""
    match = re.fullmatch(r"tran (\S+) (\S+) 0 (\S+)", command)
    assert match, command
    return float(match.group(2))


@pytest.mark.parametrize("reference", [156e6, 160e6, 164e6])
def test_start_run_holds_its_windows(reference):
    loop = bench_at(reference)
    assert loop.PERIOD == pytest.approx(1 / reference)
    written = written_stop(loop.transient(loop.START_STOP))
    # the tank's common mode is averaged from the release to START_STOP, and the first feedback edge after
    # the release must come within the run
    assert written >= loop.START_STOP
    assert loop.RELEASE + loop.PERIOD < loop.START_STOP


@pytest.mark.parametrize("reference", [156e6, 164e6])
@pytest.mark.parametrize("cycles", ["SINGLE_RUN_CYCLES", "COMPARISON_CYCLES", "BEHAVIOURAL_CYCLES",
                                    "LOCKED_CYCLES"])
def test_loop_runs_hold_their_last_cycle(reference, cycles):
    loop = bench_at(reference)
    count = getattr(loop, cycles)
    for reference_start in (9.1234567e-9, 15.0e-9, 17.777777777e-9):
        stop = reference_start + count * loop.PERIOD + loop.PERIOD / 2
        for step in (loop.MAX_STEP, loop.BEHAVIOURAL_STEP):
            written = written_stop(loop.transient(stop, step))
            # the last reference cycle's window closes half a period after its edge
            assert written >= stop
            assert written >= reference_start + (count - 1) * loop.PERIOD + loop.PERIOD / 2


@pytest.mark.parametrize("reference", [156e6, 164e6])
def test_deck_reference_period(reference):
    loop = bench_at(reference)
    setup = {"vdd": 1.2, "header": "/none/header.spice", "netlist": "/none/cells.spice"}
    start = {"vctrl": 0.6, "gates": {gate: 0.6 for gate in loop.GATES}}
    text = loop.deck(setup, code=16, release=loop.RELEASE, reference_start=10e-9, start=start)
    pulse = re.search(r"vref refsource 0 pulse\(0 \S+ (\S+) 50p 50p (\S+) (\S+)\)", text)
    assert pulse, text
    assert float(pulse.group(1)) == pytest.approx(10e-9)
    assert float(pulse.group(3)) == pytest.approx(1 / reference, rel=1e-6)
    assert float(pulse.group(2)) == pytest.approx(1 / reference / 2 - 50e-12, rel=1e-6)


def test_stop_margin_is_needed_at_164_mhz():
    """Without the margin, the start run's stop written with seven digits fell before its window's end."""
    loop = bench_at(164e6)
    assert float(f"{loop.START_STOP:.6e}") < loop.START_STOP
