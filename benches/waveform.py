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
    drift: float  # s, movement of the error over the judged cycles by its least-squares line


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
    return Lock(spread <= window and abs(error_ppm) <= ppm, mean, spread, error_ppm, lock_time, drift(last))


def drift(errors):
    """Movement of a phase error over its cycles, from the slope of its least-squares line."""
    errors = np.asarray(errors, float)
    if len(errors) < 2:
        raise WaveformError("a drift needs two cycles or more")
    cycles = np.arange(len(errors))
    return float(np.polyfit(cycles, errors, 1)[0] * (len(errors) - 1))


def settled(errors, cycles=6, span=8e-12):
    """First cycle of a run of cycles whose phase errors lie within span of each other, or None.

    A step has settled once its error moves less than span over that many reference cycles, and less than a
    third of the fastest it moved before. The second rule keeps the slow first cycles of a step out."""
    errors = np.asarray(errors, float)
    if cycles < 2:
        raise WaveformError("settling is judged over two cycles or more")
    if not np.all(np.isfinite(errors)):
        raise WaveformError("phase errors that are not finite")
    moves = np.abs(np.diff(errors))
    for first in range(1, len(errors) - cycles + 1):
        group = errors[first:first + cycles]
        fastest = moves[:first].max()
        if fastest > 0 and np.ptp(group) <= min(span, (cycles - 1) * fastest / 3):
            return first
    return None


def mean_between(time, value, start, stop):
    """Time average of value from start to stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"no samples over {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def integral_over_periods(time, value, level, edges, start, stop):
    """Integral of level - value from start to the last edge before stop.

    The end lies on a period boundary, so a ripple at the edges' frequency adds nothing. The piece from the
    last edge before start to start is taken out at its mean over the following period."""
    edges = np.asarray(edges, float)
    before = edges[edges <= start]
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two edges between {start:.4g} and {stop:.4g} s")
    first = before[-1] if len(before) else start
    total = inside[-1] - first
    whole = (level - mean_between(time, value, first, inside[-1])) * total
    head = start - first
    if head > 0:
        whole -= head * (level - mean_between(time, value, first, inside[0]))
    return float(whole)


def charge_offset(time, value, edges, first_level, second_level, first_end, second_end):
    """Start voltage of a node that an oscillating swing pulls off its bias, so that it starts where the swing
    leaves it.

    The node is biased at first_level through a resistor from time 0 and steps to second_level at first_end.
    The start-up integral of (level - node) is the charge that the swing moved, times the resistance. The
    step's integral is the step times the node's time constant. Their ratio is the offset."""
    moved = integral_over_periods(time, value, first_level, edges, 0.0, first_end)
    step = second_level - first_level
    relaxed = integral_over_periods(time, value, second_level, edges, first_end, second_end)
    # what is left at the end of each segment still relaxes with the same time constant
    left = [level - mean_over_last_period(time, value, edges, end) for level, end in ((first_level, first_end),
                                                                                      (second_level, second_end))]
    if step == 0 or abs(left[1]) >= abs(step) / 3:
        raise WaveformError("the node did not follow the step of its bias")
    constant = relaxed / (step + left[0] - left[1])
    if not 0 < constant < (second_end - first_end) / 2:
        raise WaveformError("the node did not follow the step of its bias")
    return float((moved + left[0] * constant) / constant)


def next_start(starts, errors, guess, apart=0.2e-3, low=0.2, high=1.5):
    """Start voltage that should bring a node's error in a later window to zero, from the runs so far.

    The last start moves by its error over the share of a start error that the window still sees. That share
    is the secant of the last two runs where their starts lie at least apart, if it lies between low and high,
    else the guess."""
    starts, errors = np.asarray(starts, float), np.asarray(errors, float)
    if len(starts) == 0 or starts.shape != errors.shape or not np.all(np.isfinite(np.append(starts, errors))):
        raise WaveformError("starts and errors must be equal, finite and not empty")
    if not 0 < guess:
        raise WaveformError("the share of a start error that the window sees must be positive")
    seen = guess
    if len(starts) > 1 and abs(starts[-1] - starts[-2]) >= apart:
        secant = (errors[-2] - errors[-1]) / (starts[-1] - starts[-2])
        if low < secant < high:
            seen = secant
    return float(starts[-1] + errors[-1] / seen)


def mean_over_last_period(time, value, edges, end):
    edges = np.asarray(edges, float)
    before = edges[edges <= end]
    if len(before) < 2:
        raise WaveformError(f"no whole period before {end:.4g} s")
    return mean_between(time, value, before[-2], before[-1])


def edge_time(time, value, low, high, near, fraction=0.1):
    """10 to 90% rise time of the rising edge of value nearest to near, between levels low and high."""
    span = high - low
    bottom = crossings(time, value, low + fraction * span)
    top = crossings(time, value, high - fraction * span)
    if len(bottom) == 0 or len(top) == 0:
        raise WaveformError("no rising edge")
    start = bottom[np.argmin(np.abs(bottom - near))]
    later = top[top > start]
    if len(later) == 0:
        raise WaveformError("the edge does not finish")
    return float(later[0] - start)


def stage_delay(inputs, outputs):
    """Mean delay from the last input edge before each output edge to that output edge."""
    inputs, outputs = np.sort(np.asarray(inputs, float)), np.asarray(outputs, float)
    slot = np.searchsorted(inputs, outputs) - 1
    outputs, slot = outputs[slot >= 0], slot[slot >= 0]
    if len(outputs) == 0:
        raise WaveformError("no output edge follows an input edge")
    return float(np.mean(outputs - inputs[slot]))


def cycle_counts(edges, feedback):
    """Output edges in each feedback period, from one feedback edge to the next."""
    edges, feedback = np.sort(np.asarray(edges, float)), np.asarray(feedback, float)
    if len(feedback) < 2:
        raise WaveformError("counting needs two feedback edges or more")
    return np.diff(np.searchsorted(edges, feedback))


def corrects(errors, filter_voltage, other_errors, other_filter_voltage, gain, cycles=10):
    """True when, of two runs from the same start but with different phase errors, the one whose feedback edge
    came later got the larger rise in frequency over its first cycles (gain in Hz/V of the filter voltage).

    Comparing two runs keeps the answer free of where the loop's own settled phase lies."""
    runs = [(np.asarray(errors, float), np.asarray(filter_voltage, float)),
            (np.asarray(other_errors, float), np.asarray(other_filter_voltage, float))]
    if gain == 0 or any(len(phase) < cycles or len(voltage) < cycles for phase, voltage in runs):
        raise WaveformError(f"two runs of {cycles} cycles or more and a gain are needed to judge a correction")
    later = runs[0][0][0] - runs[1][0][0]
    if later == 0:
        raise WaveformError("both runs start at the same phase error")
    faster = gain * ((runs[0][1][cycles - 1] - runs[0][1][0]) - (runs[1][1][cycles - 1] - runs[1][1][0]))
    return bool(np.sign(faster) == np.sign(later))
