import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "logic" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def read(name):
    return (CASES / name).read_text()


def test_known_runs():
    assert bench.parse_run(read("logic_run_icarus.txt"), "icarus", "railed") == (2, 0x5)
    assert bench.parse_run(read("logic_run_verilator.txt"), "verilator", "railed") == (1, 0)


def test_sum_and_union_in_both_orders():
    icarus = bench.parse_run(read("logic_run_icarus.txt"), "icarus", "railed")
    verilator = bench.parse_run(read("logic_run_verilator.txt"), "verilator", "railed")
    assert bench.summarise([icarus, verilator]) == (3, 2)
    assert bench.summarise([verilator, icarus]) == (3, 2)
    # the same bit in two runs counts once; different bits add
    assert bench.summarise([(0, 0x100), (4, 0x003)]) == (4, 3)
    assert bench.summarise([(4, 0x003), (0, 0x100), (1, 0x001)]) == (5, 3)


def test_run_that_did_not_finish_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_run(read("logic_run_truncated.txt"), "verilator", "railed")


def test_garbled_count_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_run(read("logic_run_garbled.txt"), "icarus", "railed")


def test_count_that_disagrees_with_the_fail_lines_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_run(read("logic_run_miscounted.txt"), "icarus", "railed")


def test_icarus_run_needs_its_unknown_mask():
    with pytest.raises(bench.BenchError):
        bench.parse_run(read("logic_run_verilator.txt"), "icarus", "railed")


def test_another_case_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_run(read("logic_run_icarus.txt"), "icarus", "cold_160")


def test_empty_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_run("", "verilator", "railed")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None if tool == "verilator" else "/bin/true")
    assert bench.main() == 2


def test_missing_input_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "PARAMS", tmp_path / "missing_params.txt")
    assert bench.main() == 2
