"""ngspice runs of the project's command benches: the corner that signoff sets, batch runs and their failures."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

# lines of an ngspice log that end a run as failed, a measurement that failed among them
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b.*|timestep too small.*|simulation\(s\) aborted.*|no such command.*|"
                    r"unable to open.*|undefined parameter.*|too (few|many) parameters.*|^.*\bfailed!")


class BenchError(Exception):
    pass


def corner(**extra):
    """Kit header, netlist, run folder, supply and corner name that signoff sets for a bench, with extra keys."""
    try:
        setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "folder": Path(os.environ.get("SIGNOFF_DIR", ".")), "vdd": float(os.environ["SIGNOFF_VDD"]),
                 "name": os.environ.get("SIGNOFF_CORNER", "tt")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None
    return {**setup, **extra}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check(name, log, returncode):
    failed = FAILED.search(log)
    if returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {name}: {failed[0].strip() if failed else 'exit ' + str(returncode)}")


def batch(folder, name, text, raw=True):
    """One deck in batch mode in folder; returns its log and CPU seconds. raw=False leaves the raw file to the
    deck's own write command, which ngspice's -r would replace at exit."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    before = cpu_seconds()
    command = ["ngspice", "-b", *(["-r", f"{name}.raw"] if raw else []), f"{name}.sp"]
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = cpu_seconds() - before
    log = (folder / f"{name}.log").read_text(errors="replace")
    check(name, log, result.returncode)
    return log, cpu


def staircase(steps, bit, vdd):
    """A band bit as a constant or a staircase with 50 ps edges; steps are (time, code)."""
    levels = [((code >> bit) & 1) * vdd for _, code in steps]
    if len(steps) == 1:
        return f"{levels[0]:g}"
    points = [f"0 {levels[0]:g}"]
    for (when, _), before, after in zip(steps[1:], levels, levels[1:]):
        points.append(f"{when:.6e} {before:g} {when + 50e-12:.6e} {after:g}")
    return f"pwl({' '.join(points)})"


def band_sources(steps, vdd):
    """The five band bits, each a staircase behind 200 ohm as a logic output drives the tank's bit lines."""
    lines = []
    for bit in range(5):
        lines += [f"vb{bit} b{bit}src 0 {staircase(steps, bit, vdd)}", f"rb{bit} b{bit}src b{bit} 200"]
    return lines


def read_sweep(path):
    """Sweep value and the current that wrdata wrote (A) of a rising DC sweep, two columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep file {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path.name}: garbled line {line!r}") from None
        if len(rows[-1]) != 2:
            raise BenchError(f"{path.name}: a line of {len(rows[-1])} values")
    if len(rows) < 3:
        raise BenchError(f"{path.name}: too few points")
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) <= 0):
        raise BenchError(f"{path.name}: the sweep does not rise")
    return values[:, 0], values[:, 1]
