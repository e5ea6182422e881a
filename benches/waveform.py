"""Edge times, phase error, frequency and the lock decision from ngspice waveforms."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real data) by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no raw file {path}")
    data = path.read_bytes()
    names, count, points, offset, binary = [], None, None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line.lower().startswith("flags:") and "complex" in line.lower():
            raise WaveformError(f"{path}: complex data is not read here")
        elif line.lower().startswith("no. variables:"):
            count = int(line.split(":")[1])
        elif line.lower().startswith("no. points:"):
            points = int(line.split(":")[1])
        elif line.lower().startswith("variables:"):
            if count is None:
                raise WaveformError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise WaveformError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif line.lower().startswith(("binary:", "values:")):
            offset, binary = position, line.lower().startswith("binary:")
            break
    if offset is None or count is None or points is None or len(names) != count:
        raise WaveformError(f"{path}: not an ngspice raw file")
    if binary:
        size = count * points * 8
        if len(data) - offset < size:
            raise WaveformError(f"{path}: {points} points announced, fewer stored")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
    else:
        numbers = [float(word) for word in re.split(r"\s+", data[offset:].decode("latin-1").strip())
                   if re.fullmatch(r"[-+0-9.eE]+", word)]
        # each point starts with its index
        if len(numbers) < points * (count + 1):
            raise WaveformError(f"{path}: {points} points announced, fewer stored")
        table = np.array(numbers[:points * (count + 1)]).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: values that are not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def vector(vectors, name):
    """One vector; v(x) and x are the same node."""
    key = name.lower()
    for candidate in (key, f"v({key})", re.sub(r"^v\((.*)\)$", r"\1", key)):
        if candidate in vectors:
            return vectors[candidate]
    raise WaveformError(f"no vector {name} among {sorted(vectors)[:8]}")


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be equal-length vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    span = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) / span * (t1 - t0)


def phase_errors(reference, feedback, period):
    """Delay from each reference edge to the nearest feedback edge (positive when feedback is late).

    Reference edges with no feedback edge within half a period are left out.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if len(reference) == 0 or len(feedback) == 0:
        raise WaveformError("no edges to pair")
    slot = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1) if len(feedback) > 1 else np.zeros(len(reference), int)
    before, after = feedback[slot - 1] if len(feedback) > 1 else feedback[slot], feedback[slot]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    delay = nearest - reference
    keep = np.abs(delay) < period / 2
    return reference[keep], delay[keep]


def frequency(edges):
    """Mean frequency from a run of same-direction edges."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise WaveformError("a frequency needs two edges or more")
    return (len(edges) - 1) / (edges[-1] - edges[0])


@dataclass
class Lock:
    locked: bool
    mean_error: float  # s, over the judged cycles
    spread: float  # s, largest distance from that mean
    frequency_ppm: float  # output frequency error against its target
    lock_time: float  # s after the first reference edge; nan when never settled


def judge_lock(times, errors, output_edges, target_frequency, cycles=20, window=20e-12, ppm=100.0):
    """Lock over the last cycles reference cycles: phase error within window of its mean, frequency within ppm."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if len(errors) < cycles + 1:
        raise WaveformError(f"{len(errors)} paired edges, {cycles + 1} needed")
    last = errors[-cycles:]
    mean = float(np.mean(last))
    spread = float(np.max(np.abs(last - mean)))
    start, stop = times[-cycles - 1], times[-1]
    edges = np.asarray(output_edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    measured = frequency(edges)
    error_ppm = (measured / target_frequency - 1.0) * 1e6
    outside = np.nonzero(np.abs(errors - mean) > window)[0]
    if len(outside) == 0:
        lock_time = 0.0
    elif outside[-1] + 1 < len(times):
        lock_time = float(times[outside[-1] + 1] - times[0])
    else:
        lock_time = float("nan")
    return Lock(spread <= window and abs(error_ppm) <= ppm, mean, spread, error_ppm, lock_time)
