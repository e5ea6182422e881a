"""Loop equations of NAPLO and the figures read from the model's runs."""

import numpy as np


class LoopError(Exception):
    pass


def interpolate_inverse(grid, row, vctrl):
    """The model's own reading of a band table row: linear in 1/f^2, held at the ends."""
    grid, row = np.asarray(grid, float), np.asarray(row, float)
    if len(grid) != len(row) or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise LoopError("a band row needs a rising grid of two or more points and one frequency for each")
    if np.any(~np.isfinite(row)) or np.any(row <= 0):
        raise LoopError("band frequencies must be positive numbers")
    return 1 / np.sqrt(np.interp(vctrl, grid, 1 / row ** 2))


def gain(grid, row, vctrl, step=0.01):
    """Oscillator gain at vctrl, Hz/V (negative for this oscillator), by a central difference."""
    return float((interpolate_inverse(grid, row, vctrl + step) - interpolate_inverse(grid, row, vctrl - step)) / (2 * step))


def locked_voltage(grid, row, target, low, high):
    """Tuning voltage in [low, high] where the row gives target, or None when the row cannot reach it."""
    points = np.linspace(low, high, 241)
    values = interpolate_inverse(grid, row, points) - target
    sign = np.sign(values)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(change) == 0:
        return None
    k = change[0]
    v0, v1, e0, e1 = points[k], points[k + 1], values[k], values[k + 1]
    if e1 == e0:
        return float(v0)
    for _ in range(30):
        middle = v0 - e0 * (v1 - v0) / (e1 - e0)
        error = interpolate_inverse(grid, row, middle) - target
        if abs(error) < 1.0:
            return float(middle)
        if np.sign(error) == np.sign(e0):
            v0, e0 = middle, error
        else:
            v1, e1 = middle, error
    return float(middle)


def open_loop(frequency, loop):
    """G(j 2 pi f) of the charge-pump loop in phase at the PFD.

    loop: icp (A), kvco (Hz/V, magnitude), divide, r1, c1, rg, cg (gate nodes as one branch; the oscillator is
    tuned by the gate voltage, which follows vctrl through rg and cg) and delay (s).
    """
    s = 2j * np.pi * np.asarray(frequency, float)
    total = loop["c1"] + loop["cg"]
    series = loop["c1"] * loop["cg"] * (loop["r1"] + loop["rg"])
    filter_to_gate = (1 + s * loop["r1"] * loop["c1"]) / (s * (total + s * series))
    return loop["icp"] * abs(loop["kvco"]) / loop["divide"] * filter_to_gate / s * np.exp(-s * loop["delay"])


def crossover(loop, low=1e4, high=1e9):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    magnitude = lambda f: abs(open_loop(f, loop))
    if not magnitude(low) > 1 > magnitude(high):
        raise LoopError("the open-loop gain does not cross 1 between 10 kHz and 1 GHz")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    frequency = np.sqrt(low * high)
    margin = 180 + np.degrees(np.angle(open_loop(frequency, loop)))
    return float(frequency), float(margin)


def step_response(loop, times, step):
    """Phase error after a reference phase step (s of error at t = 0), from the same equations with the delay
    as a second-order Pade approximant: e(t) = L^-1[step / (s (1 + G(s)))]."""
    scale = 2 * np.pi * 1e6  # s = scale * x keeps the coefficients near unity
    total = loop["c1"] + loop["cg"]
    series = loop["c1"] * loop["cg"] * (loop["r1"] + loop["rg"])
    gain_k = loop["icp"] * abs(loop["kvco"]) / loop["divide"]
    delay = loop["delay"] * scale
    pade_num = np.array([delay ** 2 / 12, -delay / 2, 1.0])
    pade_den = np.array([delay ** 2 / 12, delay / 2, 1.0])
    plant = np.array([series * scale, total])  # (total + s series), in x
    zero = np.array([loop["r1"] * loop["c1"] * scale, 1.0])
    # 1 + G = [x^2 plant pade_den + k' zero pade_num] / [x^2 plant pade_den], k' = k / scale^2
    left = np.polymul(np.polymul([1.0, 0.0, 0.0], plant), pade_den)
    right = gain_k / scale ** 2 * np.polymul(zero, pade_num)
    denominator = np.polyadd(left, right)
    numerator = np.polymul(np.polymul([1.0, 0.0], plant), pade_den)
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise LoopError("the closed loop is unstable")
    if len(np.unique(np.round(poles, 9))) != len(poles):
        raise LoopError("repeated closed-loop poles")
    derivative = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(derivative, poles)
    x = np.asarray(times, float) * scale
    response = np.real(np.exp(np.outer(x, poles)) @ residues)
    return step * response


def settle_time(times, errors, window=20e-12, since=None, tail=20):
    """Time after since (default times[0]) of the first sample from which the error stays within window of
    its settled value, the mean of the last tail samples; inf when the last of them is still outside."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if len(times) != len(errors) or len(errors) < tail + 1:
        raise LoopError(f"{len(errors)} samples, {tail + 1} needed to judge settling")
    since = times[0] if since is None else since
    settled = float(np.mean(errors[-tail:]))
    outside = np.nonzero(np.abs(errors - settled) > window)[0]
    if len(outside) == 0:
        return float(times[0] - since)
    if outside[-1] >= len(errors) - tail:
        return float("inf")
    return float(times[outside[-1] + 1] - since)


def window_margin(voltages, low, high):
    """Smallest distance of the locked tuning voltages to the window's edges, V (negative outside)."""
    voltages = np.asarray(voltages, float)
    if voltages.size == 0 or np.any(~np.isfinite(voltages)):
        raise LoopError("no locked tuning voltage to judge")
    return float(np.min(np.minimum(voltages - low, high - voltages)))


def largest_difference(first, second, scale):
    """Largest |first - second| over the common cycles, in percent of scale."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    count = min(len(first), len(second))
    if count == 0:
        raise LoopError("no cycles to compare")
    return float(np.max(np.abs(first[:count] - second[:count])) / abs(scale) * 100)
