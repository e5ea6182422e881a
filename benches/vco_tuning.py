#!/usr/bin/env python3
"""Band table, range, band overlap, gain and amplitude from the vco bench's stepped transients."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

CODES = range(32)
GAIN_CODES = (0, 8, 12, 14, 15, 31)
WINDOW_MARGIN = 0.3  # V from each rail
READ = 2.0e-9  # s read at the end of each code's segment
GUARD = 50e-12  # s left out before the next code edge
SETTLE = 1.0e-9  # s dropped after each code edge, at least
TOLERANCE = 5e-3  # V, tuning voltage against its intended value
LONE_CODE = 30
LONE_LIMIT = 5e6  # Hz, stepped segment against the same code run alone


class TuningError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    code: int
    vctrl: float  # V
    frequency: float  # Hz
    amplitude: float  # V, differential peak


def code_segments(time, bits, vdd):
    """(code, start, stop) for every stretch of one band code, bits given b0 first."""
    levels = np.array([np.asarray(bit) > vdd / 2 for bit in bits])
    codes = (levels * (1 << np.arange(len(bits)))[:, None]).sum(axis=0)
    edges = np.nonzero(np.diff(codes))[0] + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [len(codes)]]) - 1
    return [(int(codes[a]), float(time[a]), float(time[b])) for a, b in zip(starts, stops)]


def segment_point(time, vd, vctrl, code, start, stop):
    """Frequency from interpolated rising zero crossings of the tank voltage over the segment's last READ."""
    if stop - start < READ + GUARD + SETTLE:
        raise TuningError(f"code {code}: segment of {(stop - start) * 1e9:.2f} ns is too short to read")
    begin, end = stop - GUARD - READ, stop - GUARD
    inside = (time >= begin) & (time <= end)
    edges = waveform.crossings(time[inside], vd[inside], 0.0, rising=True)
    if len(edges) < 6:
        raise TuningError(f"code {code}: {len(edges)} tank crossings in {READ * 1e9:.1f} ns, the oscillator is not running")
    swing = vd[inside]
    return Point(code, float(np.mean(vctrl[inside])), float(waveform.frequency(edges)),
                 float((swing.max() - swing.min()) / 2))


def run_points(path):
    """Every code's point in one transient, with the run's supply."""
    vectors = waveform.read_raw(path)
    time = waveform.vector(vectors, "time")
    vd = waveform.vector(vectors, "vd")
    vctrl = waveform.vector(vectors, "vctrl")
    vdd = float(np.median(waveform.vector(vectors, "vdd")))
    bits = [waveform.vector(vectors, f"b{bit}") for bit in range(5)]
    points = []
    for code, start, stop in code_segments(time, bits, vdd):
        if stop - start < SETTLE:
            continue  # passing codes while the five bits switch
        points.append(segment_point(time, vd, vctrl, code, start, stop))
    seen = [point.code for point in points]
    if len(set(seen)) != len(seen):
        raise TuningError(f"{path}: a code read twice in {seen}")
    return points, vdd


def write_table(points, path):
    lines = ["# code vctrl_v frequency_hz amplitude_v"]
    lines += [f"{p.code} {p.vctrl:.5f} {p.frequency:.6e} {p.amplitude:.5f}" for p in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"no tuning table {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            point = Point(int(words[0]), float(words[1]), float(words[2]), float(words[3]))
        except ValueError:
            raise TuningError(f"{path}:{number}: not 'code vctrl frequency amplitude': {line}") from None
        if not (np.isfinite(point.frequency) and point.frequency > 0 and np.isfinite(point.vctrl)):
            raise TuningError(f"{path}:{number}: no usable frequency or tuning voltage: {line}")
        points.append(point)
    if not points:
        raise TuningError(f"{path}: empty tuning table")
    return points


def at_voltage(points, vctrl):
    """Each code's point at one tuning voltage."""
    found = {}
    for point in points:
        if abs(point.vctrl - vctrl) <= TOLERANCE:
            if point.code in found:
                raise TuningError(f"code {point.code} given twice at {vctrl:.3f} V")
            found[point.code] = point
    return found


def bands(points, low, high, codes=CODES):
    """(lowest, highest) frequency of every code over the window low..high."""
    ends = at_voltage(points, low), at_voltage(points, high)
    result = {}
    for code in codes:
        if code not in ends[0] or code not in ends[1]:
            raise TuningError(f"code {code} lacks a point at {low:.3f} V or {high:.3f} V")
        pair = ends[0][code].frequency, ends[1][code].frequency
        result[code] = min(pair), max(pair)
    return result


def overlap(band_table):
    """Smallest overlap of two bands adjacent in frequency, in percent of the narrower span, and that pair.

    Bands are ordered by their centre frequency. A gap between them gives a negative overlap.
    """
    if len(band_table) < 2:
        raise TuningError("an overlap needs two bands or more")
    order = sorted(band_table, key=lambda code: sum(band_table[code]))
    worst = None
    for lower, upper in zip(order, order[1:]):
        (low_a, high_a), (low_b, high_b) = band_table[lower], band_table[upper]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise TuningError(f"band {lower} or {upper} has no span over the window")
        share = (min(high_a, high_b) - max(low_a, low_b)) / narrower * 100
        if worst is None or share < worst[0]:
            worst = (share, lower, upper)
    return worst


def gains(points, code):
    """Slopes df/dvctrl (Hz/V) between neighbouring tuning voltages of one code, lowest voltage first."""
    own = sorted((p for p in points if p.code == code), key=lambda p: p.vctrl)
    if len(own) < 3:
        raise TuningError(f"code {code}: {len(own)} tuning voltages, three or more needed for its gain")
    voltages = np.array([p.vctrl for p in own])
    if np.any(np.diff(voltages) < 2 * TOLERANCE):
        raise TuningError(f"code {code}: tuning voltages too close together: {voltages}")
    frequencies = np.array([p.frequency for p in own])
    return voltages, np.diff(frequencies) / np.diff(voltages)


def report(points, vdd):
    """Figures of the bench as (name, value) pairs."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    table = bands(points, low, high)
    share, lower, upper = overlap(table)
    figures = [
        ("fmin_ghz", min(band[0] for band in table.values()) / 1e9),
        ("fmax_ghz", max(band[1] for band in table.values()) / 1e9),
        ("overlap_min_pct", share),
        ("overlap_min_code_a", lower),
        ("overlap_min_code_b", upper),
    ]
    centres = sorted(sum(band) / 2 for band in table.values())
    figures.append(("band_step_max_mhz", max(np.diff(centres)) / 1e6))
    figures.append(("band_span_min_mhz", min(b - a for a, b in table.values()) / 1e6))
    window = {code: (at_voltage(points, high)[code].frequency - at_voltage(points, low)[code].frequency) / (high - low)
              for code in CODES}
    figures.append(("gain_window_min_mhz_per_v", min(window.values()) / 1e6))
    figures.append(("gain_window_max_mhz_per_v", max(window.values()) / 1e6))
    local = []
    for code in GAIN_CODES:
        voltages, slopes = gains(points, code)
        for (v_a, v_b), slope in zip(zip(voltages, voltages[1:]), slopes):
            figures.append((f"gain_c{code}_v{round(v_a * 1000)}_{round(v_b * 1000)}_mhz_per_v", slope / 1e6))
        local.extend(slopes)
    figures.append(("gain_min_mhz_per_v", min(local) / 1e6))
    figures.append(("gain_max_mhz_per_v", max(local) / 1e6))
    smallest = min(points, key=lambda p: p.amplitude)
    figures.append(("amp_min_diff_v", smallest.amplitude))
    figures.append(("amp_min_code", smallest.code))
    figures.append(("amp_min_vctrl_v", smallest.vctrl))
    return figures


def main(folder):
    folder = Path(folder)
    runs = [(f"vco_sweep_{end}_*.raw", float(end), CODES) for end in (0, 1)]
    runs += [(f"vco_gain_{quarter}.raw", quarter / 4, GAIN_CODES) for quarter in (1, 2, 3)]
    points, supplies = [], set()
    for pattern, share, expected in runs:
        files = sorted(folder.glob(pattern))
        if not files:
            raise TuningError(f"{folder}: no {pattern}")
        found = []
        for path in files:
            run, vdd = run_points(path)
            found.extend(run)
            supplies.add(round(vdd, 6))
        if sorted(p.code for p in found) != sorted(expected):
            raise TuningError(f"{pattern}: codes {sorted(p.code for p in found)}, expected {list(expected)}")
        if len(supplies) != 1:
            raise TuningError(f"runs at different supplies {sorted(supplies)}")
        target = WINDOW_MARGIN + share * (vdd - 2 * WINDOW_MARGIN)
        stray = [p for p in found if abs(p.vctrl - target) > TOLERANCE]
        if stray:
            raise TuningError(f"{pattern}: tuning voltage {stray[0].vctrl:.4f} V, intended {target:.4f} V")
        points.extend(found)
    vdd = supplies.pop()

    # code 30 follows the largest step of the sweep, at the window end where the gate nodes settle slowest
    lone, _ = run_points(folder / "vco_lone.raw")
    stepped = [p for p in points if p.code == LONE_CODE and abs(p.vctrl - (vdd - WINDOW_MARGIN)) <= TOLERANCE]
    if [p.code for p in lone] != [LONE_CODE] or len(stepped) != 1 \
            or abs(lone[0].vctrl - stepped[0].vctrl) > TOLERANCE:
        raise TuningError(f"vco_lone.raw: codes {[p.code for p in lone]}, expected {LONE_CODE} alone at {vdd - WINDOW_MARGIN:.3f} V")
    difference = stepped[0].frequency - lone[0].frequency
    if abs(difference) > LONE_LIMIT:
        raise TuningError(f"code {LONE_CODE} stepped runs {difference / 1e6:+.2f} MHz from the same code alone")

    write_table(points, folder / "tuning.txt")
    table = read_table(folder / "tuning.txt")
    print(f"lone_check_mhz = {difference / 1e6:.4g}")
    for name, value in report(table, vdd):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for point in sorted(table, key=lambda p: (p.code, p.vctrl)):
        print(f"f_c{point.code}_v{round(point.vctrl * 1000)}mv_ghz = {point.frequency / 1e9:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (TuningError, waveform.WaveformError, KeyError) as error:
        print(f"vco_tuning: {error}", file=sys.stderr)
        sys.exit(1)
