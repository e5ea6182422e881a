#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "logic" / "rtl").glob("*.sv"))
MODEL = ROOT / "model" / "naplo_analog.sv"
TESTBENCH = ROOT / "logic" / "tb" / "tb_naplo_logic.sv"
PARAMS = ROOT / "tests" / "cases" / "logic_params.txt"
BAND_TABLE = ROOT / "tests" / "cases" / "logic_band_table.txt"
TOP = "tb_naplo_logic"
OUTPUT_BITS = 26

# every case runs in Verilator; the ones marked True also in Icarus, which
# takes about 0.2 CPU seconds for each microsecond of locked loop
CASES = [
    ("reset", True),
    ("registers", True),
    ("cold_156", True),
    ("cold_160", True),
    ("cold_164", True),
    ("below_bands", True),
    ("above_bands", True),
    ("railed", True),
    ("lost_lock", True),
    ("quick_upsets", True),
    ("lor_lock", True),
    ("no_reference", True),
    ("standby_search", True),
    ("standby_lor", True),
    ("moved_reference", True),
    ("forced_band", True),
    ("quad", True),
    ("standby", False),
    ("two_upsets", False),
    ("offsets", False),
    ("sweep", False),
]

# Verilator's C++ at -O1 builds in about 40 CPU s and runs about 300 us of locked loop a CPU second
VERILATOR_MAKEFLAGS = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"


class BenchError(Exception):
    pass


def parse_run(text, simulator, case):
    """Failures and the mask of unknown output bits of one run's log."""
    if not re.search(rf"^case {re.escape(case)} end$", text, re.M):
        raise BenchError(f"{simulator} {case}: the run did not reach its end")
    failures = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(failures) != 1:
        raise BenchError(f"{simulator} {case}: no single 'failures = N' line")
    failures = int(failures[0])
    failed_lines = len(re.findall(r"^FAIL ", text, re.M))
    if failed_lines != failures:
        raise BenchError(f"{simulator} {case}: {failures} failures reported, {failed_lines} FAIL lines")
    if not re.search(r"^checks = [1-9]\d*$", text, re.M):
        raise BenchError(f"{simulator} {case}: no checks ran")
    if not re.search(r"^assertion_failures = \d+$", text, re.M):
        raise BenchError(f"{simulator} {case}: the model's final line is missing")
    mask = 0
    if simulator == "icarus":
        found = re.findall(r"^unknown_mask = ([0-9a-fA-F]+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{simulator} {case}: no single 'unknown_mask = HEX' line")
        mask = int(found[0], 16)
        if mask >> OUTPUT_BITS:
            raise BenchError(f"{simulator} {case}: unknown_mask {found[0]} is wider than the outputs")
    return failures, mask


def summarise(runs):
    """Total failures and the number of output bits unknown in any Icarus run."""
    total = 0
    mask = 0
    for failures, run_mask in runs:
        total += failures
        mask |= run_mask
    return total, bin(mask).count("1")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode, Path(log).read_text(errors="replace")


def build(work):
    sources = [str(path) for path in RTL + [MODEL, TESTBENCH]]
    code, text = run(["iverilog", "-g2012", "-s", TOP, "-o", str(work / "icarus.vvp")] + sources,
                     work / "icarus_build.log", work)
    if code != 0:
        raise BenchError("Icarus build failed:\n" + text[-2000:])
    code, text = run(["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", TOP,
                      "-Wno-fatal", "-Wno-lint", "-Wno-style", "-MAKEFLAGS", VERILATOR_MAKEFLAGS,
                      "--Mdir", str(work / "verilator"), "-o", "tb"] + sources,
                     work / "verilator_build.log", work)
    if code != 0:
        raise BenchError("Verilator build failed:\n" + text[-2000:])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not installed")
            return 2
    for path in RTL + [MODEL, TESTBENCH, PARAMS, BAND_TABLE]:
        if not path.is_file():
            print(f"error: {path} is missing")
            return 2
    if not RTL:
        print("error: no RTL in logic/rtl")
        return 2

    plusargs = [f"+naplo_params={PARAMS}", f"+naplo_band={BAND_TABLE}"]
    start = child_cpu()
    try:
        build(work)
    except BenchError as error:
        print(f"error: {error}")
        return 1
    cpu = {"build": child_cpu() - start, "icarus": 0.0, "verilator": 0.0}

    runs = []
    broken = []
    for case, in_icarus in CASES:
        simulators = ["verilator"] + (["icarus"] if in_icarus else [])
        for simulator in simulators:
            if simulator == "icarus":
                command = ["vvp", "-n", str(work / "icarus.vvp"), f"+case={case}"] + plusargs
            else:
                # the model's $error would stop Verilator; it counts them itself
                command = [str(work / "verilator" / "tb"), f"+case={case}",
                           "+verilator+error+limit+1000000"] + plusargs
            before = child_cpu()
            code, text = run(command, work / f"{simulator}_{case}.log", work)
            cpu[simulator] += child_cpu() - before
            for line in text.splitlines():
                if line.startswith("FAIL "):
                    print(f"{simulator} {case}: {line}")
            try:
                if code != 0:
                    raise BenchError(f"{simulator} {case}: exit status {code}")
                failures, mask = parse_run(text, simulator, case)
            except BenchError as error:
                broken.append(str(error))
                print(f"error: {error}")
                continue
            runs.append((failures, mask))
            print(f"{simulator} {case}: {failures} failures, {child_cpu() - before:.1f} CPU s")

    failures, unknown = summarise(runs)
    print(f"cpu_build_s = {cpu['build']:.1f}")
    print(f"cpu_icarus_s = {cpu['icarus']:.1f}")
    print(f"cpu_verilator_s = {cpu['verilator']:.1f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if broken:
        print(f"error: {len(broken)} runs crashed or ended early")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
