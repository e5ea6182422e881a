"""Runs of the real-number model: building it, running its testbenches and reading their traces."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import loopcalc  # noqa: E402

MODEL = ROOT / "model" / "naplo_analog.sv"
LOGIC = sorted((ROOT / "logic" / "rtl").glob("*.sv"))
LOCK_WINDOW = 20e-12


class RunError(Exception):
    pass


def cpu_of(usage):
    return usage.ru_utime + usage.ru_stime


def execute(command, cwd, log, timeout_cpu=None):
    """Runs a command to completion and returns its output and CPU seconds; a non-zero exit fails."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log).read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise RunError(f"{command[0]} exited with {process.returncode}: {tail}")
    return text, cpu_of(usage)


class Build:
    """The model and a testbench compiled once, by Verilator (the logic's runs) or Icarus."""

    def __init__(self, folder, top, sources, tool):
        self.folder = Path(folder)
        self.top = top
        self.tool = tool
        self.cpu = 0.0
        self.runs = 0
        self.failures = 0
        self.folder.mkdir(parents=True, exist_ok=True)
        for source in sources:
            if not Path(source).is_file():
                raise RunError(f"no source {source}")
        if tool == "verilator":
            command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--Mdir",
                       str(self.folder / "obj"), "-o", top, "--top-module", top, *map(str, sources)]
            self.binary = [str(self.folder / "obj" / top), "+verilator+error+limit+1000000"]
        elif tool == "icarus":
            command = ["iverilog", "-g2012", "-s", top, "-o", str(self.folder / f"{top}.vvp"), *map(str, sources)]
            self.binary = ["vvp", "-n", str(self.folder / f"{top}.vvp")]
        else:
            raise RunError(f"unknown simulator {tool}")
        _, self.cpu = execute(command, self.folder, self.folder / "build.log")

    def run(self, name, plusargs):
        """One run; returns its output. Its assertion count is added to the build's."""
        text, cpu = execute(self.binary + [f"+{key}={value}" if value is not None else f"+{key}"
                                           for key, value in plusargs.items()], self.folder, self.folder / f"{name}.log")
        self.cpu += cpu
        self.runs += 1
        if re.search(r"(?m)^(FATAL|%Fatal|%Error)", text):
            raise RunError(f"{name}: the simulation stopped: {text.splitlines()[-3:]}")
        found = re.findall(r"(?m)^assertion_failures = (\d+)\s*$", text)
        if len(found) != 1:
            raise RunError(f"{name}: no final assertion count")
        self.failures += int(found[0])
        return text


def read_trace(path):
    """Edges and events of a tb_loop or tb_step trace, times in seconds."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no trace {path.name}")
    trace = {"ref": [], "c1": [], "fb": [], "ready": [], "band": [], "icp": [], "standby_start": [],
             "standby_end": [], "jump": [], "release": None}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind, values = words[0], [float(word) for word in words[1:]]
        except ValueError:
            raise RunError(f"{path.name}:{number}: garbled line {line!r}") from None
        if kind == "ref" and len(values) >= 1:
            trace["ref"].append(values[0] * 1e-12)
            trace["c1"].append(values[1] if len(values) > 1 else np.nan)
        elif kind == "fb" and len(values) >= 1:
            trace["fb"].append(values[0] * 1e-12)
        elif kind in ("ready", "band", "icp") and len(values) == 2:
            trace[kind].append((values[0] * 1e-12, values[1]))
        elif kind == "standby_start" and len(values) == 1:
            trace["standby_start"].append(values[0] * 1e-12)
        elif kind == "standby_end" and len(values) == 2:
            trace["standby_end"].append(values[0] * 1e-12)
            trace["jump"].append(values[1])
        elif kind == "release" and len(values) == 1:
            trace["release"] = values[0] * 1e-12
        else:
            raise RunError(f"{path.name}:{number}: unknown line {line!r}")
    for key in ("ref", "c1", "fb"):
        trace[key] = np.array(trace[key])
    return trace


def errors_between(trace, period, start=-np.inf, stop=np.inf):
    reference = trace["ref"][(trace["ref"] >= start) & (trace["ref"] < stop)]
    feedback = trace["fb"][(trace["fb"] >= start - period) & (trace["fb"] < stop + period)]
    if len(reference) == 0 or len(feedback) == 0:
        raise RunError("no reference or feedback edges to pair")
    return waveform.phase_errors(reference, feedback, period)


def last_rise(events, before=np.inf):
    rises = [time for time, value in events if value == 1 and time < before]
    return rises[-1] if rises else None


def cold_start(trace, period, tail=20):
    """Time from the release of rst_n to lock: ready risen for good, and the phase error within 20 ps of its
    settled value from then on. Also the band kept and C1's voltage over the last cycles."""
    release = trace["release"]
    if release is None:
        raise RunError("the trace has no release time")
    first_standby = trace["standby_start"][0] if trace["standby_start"] else np.inf
    times, errors = errors_between(trace, period, start=release, stop=first_standby)
    ready = last_rise(trace["ready"], before=first_standby)
    falls_after = [time for time, value in trace["ready"]
                   if value != 1 and ready is not None and ready < time < first_standby]
    if ready is None or falls_after:
        return {"time": float("inf"), "band": None, "vctrl": None, "settled_error": None}
    settled = float(np.mean(errors[-tail:]))
    settle = loopcalc.settle_time(times, errors, LOCK_WINDOW, since=0.0, tail=tail)
    if not np.isfinite(settle):
        return {"time": float("inf"), "band": None, "vctrl": None, "settled_error": settled}
    bands = [value for time, value in trace["band"] if time <= times[-1]]
    return {"time": float(max(ready, settle) - release), "band": int(bands[-1]) if bands else None,
            "vctrl": float(np.mean(trace["c1"][trace["ref"] < first_standby][-tail:])), "settled_error": settled,
            "ready": ready - release}


def relocks(trace, period, tail=20):
    """For each standby episode: time from its end to the last time the phase error leaves 20 ps of the
    settled value, judged up to the next episode (or the end of the run)."""
    found = []
    ends = trace["standby_end"]
    starts = trace["standby_start"] + [np.inf]
    for index, end in enumerate(ends):
        times, errors = errors_between(trace, period, start=end, stop=starts[index + 1])
        if len(errors) < tail + 2:
            raise RunError(f"{len(errors)} cycles after standby {index}, too few to judge")
        found.append(loopcalc.settle_time(times, errors, LOCK_WINDOW, since=end, tail=tail))
    return found


def paired_difference(times, errors, other_times, other_errors, tolerance=0.1e-9):
    """Phase errors of two runs paired on their reference edges: the largest |difference| (s) over the
    edges that both runs have, and the number of pairs."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    other_times, other_errors = np.asarray(other_times, float), np.asarray(other_errors, float)
    if len(other_times) == 0:
        raise RunError("no edges to pair")
    slot = np.clip(np.searchsorted(other_times, times), 0, len(other_times) - 1)
    nearest = np.where((slot > 0) & (np.abs(other_times[slot - 1] - times) < np.abs(other_times[slot] - times)),
                       slot - 1, slot)
    paired = np.abs(other_times[nearest] - times) <= tolerance
    if np.count_nonzero(paired) < 2:
        raise RunError("fewer than two reference edges in common")
    difference = errors[paired] - other_errors[nearest[paired]]
    return float(np.max(np.abs(difference))), int(np.count_nonzero(paired))


def write_episodes(path, episodes):
    lines = [f"{start:.3f} {length:.3f} {phase:.3f} {jump:.6e} {rail:.4f}" for start, length, phase, jump, rail in episodes]
    Path(path).write_text("\n".join(lines) + "\n")
