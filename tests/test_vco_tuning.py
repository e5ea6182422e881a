import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco_tuning  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 4e-12


def binary_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def stepped_run(path, codes, frequency, amplitude, vctrl=0.3, vdd=1.2, segment=3.5e-9, first=4e-9):
    """A tank voltage stepped through codes, phase kept across each step, with the bench's vectors."""
    stop = first + len(codes) * segment
    time = np.arange(0.0, stop, STEP)
    index = np.clip(np.floor((time - first) / segment).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[index]
    phase = 2 * math.pi * np.cumsum([frequency(c) for c in code]) * STEP
    vectors = {"time": time, "vd": np.array([amplitude(c) for c in code]) * np.sin(phase),
               "v(vctrl)": np.full_like(time, vctrl), "v(vdd)": np.full_like(time, vdd)}
    for bit in range(5):
        vectors[f"v(b{bit})"] = ((code >> bit) & 1) * vdd
    binary_raw(path, vectors)


def linear_band(code):
    return 5.6e9 - code * 25e6


# segments of a stepped transient

def test_codes_and_frequencies_of_a_stepped_run(tmp_path):
    codes = [0, 8, 16, 24, 7, 15, 23, 31]  # b3 and b4 switch off and on between codes
    stepped_run(tmp_path / "x.raw", codes, linear_band, lambda c: 0.8 - 0.01 * c)
    points, vdd = vco_tuning.run_points(tmp_path / "x.raw")
    assert vdd == pytest.approx(1.2)
    assert [p.code for p in points] == codes
    for point in points:
        assert point.frequency == pytest.approx(linear_band(point.code), rel=2e-5)
        assert point.amplitude == pytest.approx(0.8 - 0.01 * point.code, abs=3e-3)
        assert point.vctrl == pytest.approx(0.3)


def test_bit_order_is_b0_first(tmp_path):
    stepped_run(tmp_path / "x.raw", [1, 16], linear_band, lambda c: 0.7)
    points, _ = vco_tuning.run_points(tmp_path / "x.raw")
    assert [p.code for p in points] == [1, 16]
    assert points[0].frequency > points[1].frequency


def test_stopped_oscillator_fails(tmp_path):
    stepped_run(tmp_path / "x.raw", [0, 1], linear_band, lambda c: 0.0 if c == 1 else 0.7)
    with pytest.raises(vco_tuning.TuningError):
        vco_tuning.run_points(tmp_path / "x.raw")


def test_short_segment_fails(tmp_path):
    stepped_run(tmp_path / "x.raw", [0, 1, 2], linear_band, lambda c: 0.7, segment=2.5e-9)
    with pytest.raises(vco_tuning.TuningError):
        vco_tuning.run_points(tmp_path / "x.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(vco_tuning.waveform.WaveformError):
        vco_tuning.run_points(tmp_path / "absent.raw")


# band table, range and overlap

def test_known_table():
    points = vco_tuning.read_table(CASES / "vco_tuning_known.txt")
    table = vco_tuning.bands(points, 0.3, 0.9)
    assert table[0] == pytest.approx((5.45e9, 5.6e9))
    assert min(low for low, _ in table.values()) == pytest.approx(4.61e9)
    assert max(high for _, high in table.values()) == pytest.approx(5.6e9)
    share, lower, upper = vco_tuning.overlap(table)
    assert share == pytest.approx(40.0)
    assert {lower, upper} == {15, 16}


def test_table_in_both_orders(tmp_path):
    lines = (CASES / "vco_tuning_known.txt").read_text().splitlines()
    (tmp_path / "reversed.txt").write_text("\n".join(reversed(lines)) + "\n")
    points = vco_tuning.read_table(tmp_path / "reversed.txt")
    assert vco_tuning.overlap(vco_tuning.bands(points, 0.3, 0.9))[0] == pytest.approx(40.0)


def test_bands_are_ordered_by_frequency_not_code():
    table = vco_tuning.bands(vco_tuning.read_table(CASES / "vco_tuning_known.txt"), 0.3, 0.9)
    relabelled = {31 - code: band for code, band in table.items()}
    share, lower, upper = vco_tuning.overlap(relabelled)
    assert share == pytest.approx(40.0) and {lower, upper} == {15, 16}
    swapped = dict(table)
    swapped[5], swapped[6] = table[6], table[5]
    assert vco_tuning.overlap(swapped)[0] == pytest.approx(40.0)


def test_overlap_is_a_share_of_the_narrower_band():
    wide, narrow = (5.00e9, 5.20e9), (5.15e9, 5.25e9)
    assert vco_tuning.overlap({3: wide, 4: narrow})[0] == pytest.approx(50.0)
    assert vco_tuning.overlap({3: narrow, 4: wide})[0] == pytest.approx(50.0)


def test_gap_gives_a_negative_overlap():
    assert vco_tuning.overlap({0: (5.2e9, 5.3e9), 1: (5.0e9, 5.1e9)})[0] == pytest.approx(-100.0)


@pytest.mark.parametrize("name", ["vco_tuning_missing.txt", "vco_tuning_garbled.txt", "vco_tuning_absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(vco_tuning.TuningError):
        vco_tuning.bands(vco_tuning.read_table(CASES / name), 0.3, 0.9)


# gain

def test_gain_known_slopes_in_both_orders():
    voltages = [0.3, 0.45, 0.6, 0.75, 0.9]
    slopes = [-200e6, -250e6, -300e6, -350e6]
    frequencies = np.concatenate([[5.2e9], 5.2e9 + np.cumsum(np.array(slopes) * 0.15)])
    points = [vco_tuning.Point(3, v, f, 0.7) for v, f in zip(voltages, frequencies)]
    for order in (points, points[::-1]):
        found_voltages, found = vco_tuning.gains(order, 3)
        assert found_voltages.tolist() == voltages
        assert found == pytest.approx(slopes)


def test_gain_needs_three_voltages():
    points = [vco_tuning.Point(3, 0.3, 5.3e9, 0.7), vco_tuning.Point(3, 0.9, 5.1e9, 0.7)]
    with pytest.raises(vco_tuning.TuningError):
        vco_tuning.gains(points, 3)


# the whole reduction on a bench's five runs

GAIN = [0, 8, 12, 14, 15, 31]


def bench_folder(folder, vdd=1.2, drop=None, lone_offset=0.0):
    def frequency(code, share):
        return linear_band(code) - 250e6 * share * (vdd - 0.6)

    runs = [(f"vco_sweep_{end}_{part}.raw", float(end), codes) for end in (0, 1)
            for part, codes in ((1, list(range(0, 32, 2))), (2, list(range(1, 32, 2))))]
    runs += [(f"vco_gain_{quarter}.raw", quarter / 4, GAIN) for quarter in (1, 2, 3)]
    for name, share, codes in runs:
        if name != drop:
            stepped_run(folder / name, codes, lambda c, s=share: frequency(c, s), lambda c: 0.8 - 0.005 * c,
                        vctrl=0.3 + share * (vdd - 0.6), vdd=vdd)
    stepped_run(folder / "vco_lone.raw", [30], lambda c: frequency(c, 1.0) + lone_offset, lambda c: 0.7,
                vctrl=vdd - 0.3, vdd=vdd, segment=20e-9)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_bench_figures(tmp_path, capsys):
    bench_folder(tmp_path, vdd=1.14)
    vco_tuning.main(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["fmax_ghz"] == pytest.approx(5.6, rel=2e-5)
    assert found["fmin_ghz"] == pytest.approx((linear_band(31) - 250e6 * 0.54) / 1e9, rel=2e-5)
    assert found["overlap_min_pct"] == pytest.approx((135 - 25) / 135 * 100, abs=0.1)
    assert found["gain_min_mhz_per_v"] == pytest.approx(-250, abs=0.5)
    assert found["gain_max_mhz_per_v"] == pytest.approx(-250, abs=0.5)
    assert found["amp_min_diff_v"] == pytest.approx(0.8 - 0.005 * 31, abs=3e-3)
    assert found["amp_min_code"] == 31
    assert found["lone_check_mhz"] == pytest.approx(0.0, abs=0.2)
    assert (tmp_path / "tuning.txt").is_file()


def test_stepped_run_far_from_the_lone_run_fails(tmp_path):
    bench_folder(tmp_path, lone_offset=8e6)
    with pytest.raises(vco_tuning.TuningError):
        vco_tuning.main(tmp_path)


@pytest.mark.parametrize("run", ["vco_gain_2.raw", "vco_sweep_1_2.raw"])
def test_bench_without_a_run_fails(tmp_path, run):
    bench_folder(tmp_path, drop=run)
    with pytest.raises((vco_tuning.TuningError, vco_tuning.waveform.WaveformError)):
        vco_tuning.main(tmp_path)


def test_bench_at_the_wrong_tuning_voltage_fails(tmp_path):
    bench_folder(tmp_path)
    stepped_run(tmp_path / "vco_sweep_1_2.raw", list(range(1, 32, 2)), linear_band, lambda c: 0.7, vctrl=0.84)
    with pytest.raises(vco_tuning.TuningError):
        vco_tuning.main(tmp_path)
