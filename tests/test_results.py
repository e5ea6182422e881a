import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402
from results import ResultsError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIGS = [CASES / "results_naplo.toml", CASES / "results_tank.toml"]


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "results_run", tmp_path / "signoff")
    return tmp_path / "signoff"


def configs(*paths):
    return [results.read_config(path, ROOT) for path in paths or CONFIGS]


def table(run):
    return results.figures(run, configs(), "test run")


def lines_of(text, row):
    return [line.split(" | ") for line in text.splitlines() if line.startswith(f"| `{row}`")]


# figures and margins

def test_margins_in_the_unit_and_as_a_share_of_the_limit(run):
    text = table(run)
    low = lines_of(text, "range_low")
    assert [line[1] for line in low] == ["tt", "hot", "cold"]
    assert low[2][2:5] == ["4.78 GHz", "at most 4.99 GHz", "0.21 GHz (4.2%)"]
    assert low[1][4] == "0.5 GHz (10.0%)"
    power = lines_of(text, "power")
    assert len(power) == 1 and power[0][1:5] == ["tt", "18 mW", "at most 36 mW", "18 mW (50.0%)"]
    margin = lines_of(text, "search_margin")
    assert [line[4] for line in margin] == ["106 mV (212.0%)", "77 mV (154.0%)", "185 mV (370.0%)"]
    assert margin[0][0] == "| `search_margin` (the project's own)"


def test_a_row_at_a_setting_of_its_own_names_it(run):
    values = run / "naplo" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("power,tt,", "power,tt temp=-40,"))
    power = lines_of(table(run), "power")
    assert len(power) == 1 and power[0][1:3] == ["tt temp=-40", "18 mW"]


def test_a_row_between_two_limits_takes_the_nearer_one(run):
    ratio = lines_of(table(run), "coupling_ratio")
    assert [line[2] for line in ratio] == ["7.4, 7.6", "8.6, 9.3", "6.3, 6.33"]
    assert [line[4] for line in ratio] == ["1.4 (23.3%)", "0.7 (7.0%)", "0.3 (5.0%)"]
    assert [line[5] for line in ratio] == ["extracted"] * 3


def test_corners_and_values_in_either_order_give_the_same_table(run):
    before = table(run)
    shutil.copy(CASES / "results_tank_values_reversed.csv", run / "naplo_tank" / "spec" / "values.csv")
    assert table(run) == before


def test_mismatch_row_gives_its_statistic_and_its_samples(run):
    line, = lines_of(table(run), "phase_error_mismatch")
    assert line[1] == "tt, 3 samples"
    assert line[2] == "-30, 10 ps (mean ±3 sigma; samples from -12.5 to 4.25)"
    assert line[4] == "10 ps (25.0%)"
    assert line[5] == "transistors, tank extracted"


def test_mismatch_row_without_a_statistic_gives_its_worst_sample(run):
    line, = lines_of(table(run), "gain_mismatch")
    assert line[1:5] == ["tt, 3 samples", "120 MHz/V at worst (samples from 120 to 180)", "at least 100 MHz/V",
                         "20 MHz/V (20.0%)"]


def test_flags_and_zero_limits_have_no_share(run):
    text = table(run)
    assert [line[4] for line in lines_of(text, "lock_corners")] == ["0"] * 3
    line, = lines_of(text, "logic_bench")
    assert line[1:5] == ["no corner", "0", "at most 0", "0"]
    assert line[5] == "model, RTL around the real-number model"


def test_pending_row_prints_unmet_with_its_reason(run):
    line, = lines_of(table(run), "output_pulse")
    assert line[1:5] == ["tt, hot, cold", "not built", "at least 40 %", ""]
    assert line[6] == "unmet, pending: the gate bench is not built |"


def test_stretch_row_takes_its_status_from_the_note(run):
    upset = lines_of(table(run), "varactor_upset")
    assert [line[6] for line in upset] == ["met (stretch) |"] * 3
    assert upset[2][4] == "0.0974 (97.4%)"


def test_layout_checks_and_verdicts_are_listed(run):
    text = table(run)
    assert "from the test run, which ended OPEN on naplo and PASS on naplo_tank." in text
    assert "| naplo_tank | lvs | naplo_tank | 48 devices and 9 ports match | passed |" in text
    assert "| naplo_tank | drc | naplo_tank | no violation | passed |" in text


# what must fail

def test_a_missing_figure_fails(run):
    shutil.copy(CASES / "results_values_missing.csv", run / "naplo" / "spec" / "values.csv")
    with pytest.raises(ResultsError, match="range_low has no figure at cold"):
        table(run)


def test_a_garbled_values_file_fails(run):
    shutil.copy(CASES / "results_values_garbled.csv", run / "naplo" / "spec" / "values.csv")
    with pytest.raises(ResultsError, match="is not a number"):
        table(run)


def test_a_garbled_report_fails(run):
    shutil.copy(CASES / "results_report_garbled.json", run / "naplo" / "report.json")
    with pytest.raises(ResultsError, match="cannot be read"):
        table(run)


def test_a_missing_report_fails(run):
    (run / "naplo_tank" / "report.json").unlink()
    with pytest.raises(ResultsError, match="report.json is missing"):
        table(run)


def test_a_bench_without_a_source_fails(run):
    with pytest.raises(ResultsError, match="bench ring of row ring_count has no source"):
        results.figures(run, configs(CASES / "results_unknown_bench.toml"), "test run")


def test_a_run_without_the_extracted_tank_fails(run):
    shutil.copy(CASES / "results_cells_schematic.spice", run / "naplo" / "spec" / "vco" / "hot" / "cells.spice")
    with pytest.raises(ResultsError, match="does not hold the extracted tank"):
        table(run)


def test_a_missing_sample_fails(run):
    shutil.rmtree(run / "naplo" / "spec" / "pump" / "tt_sample_2")
    with pytest.raises(ResultsError, match="2 sample folders of bench pump at tt, not 3"):
        table(run)


# area

def test_leaf_devices_with_their_pcell_parameters():
    devices = results.netlist_devices(CASES / "results_leaf.spice")
    assert devices == [
        ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 1),
        ("pmos", {"w": "2u", "l": "0.13u", "ng": "2"}, 3),
        ("rppd", {"w": "0.5u", "l": "20u", "b": "0"}, 1),
        ("cmim", {"w": "10u", "l": "10u"}, 2),
    ]


def test_area_sums_devices_times_count_and_wiring(run, tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    shutil.copy(CASES / "results_leaf.spice", netlists / "naplo_leaf.spice")

    def fake(devices):
        sizes = {"nmos": 1.0, "pmos": 2.0, "rppd": 10.0, "cmim": 100.0}
        return {results.json.dumps([pcell, params], sort_keys=True): sizes[pcell] for pcell, params, _ in devices}

    text = results.areas(run, netlists, "test run", area_of=fake)
    own = 1.0 + 2.0 * 3 + 10.0 + 100.0 * 2
    assert f"| naplo_leaf | {own * results.WIRING_FACTOR:.0f} | estimate, {own:.0f} um² of devices times 2 |" in text
    assert "| naplo_logic | not in yet |" in text


def test_drawn_area_comes_from_the_layout_run(run, tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    shutil.copy(CASES / "results_leaf.spice", netlists / "naplo_tank.spice")
    text = results.areas(run, netlists, "test run", area_of=lambda devices: {})
    assert "| naplo_tank | 24 770 | drawn, bounding box of the layout (lvs of naplo_tank) |" in text


def test_kit_pcell_area_of_a_small_nmos():
    area = results.pcell_areas([("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 1)])
    assert list(area.values()) == [pytest.approx(0.81 * 1.36, rel=1e-3)]


@pytest.mark.parametrize("case, message", [
    ("results_leaf_garbled.spice", "'twenty' is not a value"),
    ("results_leaf_unknown.spice", "R2 is not a kit device"),
])
def test_a_leaf_that_cannot_be_read_fails(case, message):
    with pytest.raises(ResultsError, match=message):
        results.netlist_devices(CASES / case)


# the marked parts

def test_only_the_marked_parts_are_rewritten(tmp_path):
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "results_sheet.md", sheet)
    text = results.rewritten(sheet, {"figures": lambda: "new figures", "areas": lambda: "new areas"})
    assert text == (CASES / "results_sheet.md").read_text().replace("old figures", "new figures").replace(
        "old areas", "new areas")


def test_a_file_with_one_pair_gets_that_part_alone(tmp_path):
    wanted = {"figures": lambda: "table", "areas": lambda: pytest.fail("the areas were made")}
    assert "-->\ntable\n<!--" in results.rewritten(CASES / "results_readme.md", wanted)


def test_a_file_without_markers_fails(tmp_path):
    plain = tmp_path / "plain.md"
    plain.write_text("# Nothing marked\n")
    with pytest.raises(ResultsError, match="no pair of results.py markers"):
        results.rewritten(plain, {"figures": lambda: ""})


def test_the_command_fails_without_writing_on_a_bad_run(run, tmp_path):
    sheet = tmp_path / "sheet.md"
    shutil.copy(CASES / "results_sheet.md", sheet)
    (run / "naplo" / "spec" / "values.csv").unlink()
    arguments = [str(run), "--run", "test run", "--root", str(ROOT), "--write", str(sheet)]
    for config in CONFIGS:
        arguments += ["--config", str(config)]
    assert results.main(arguments) == 1
    assert sheet.read_text() == (CASES / "results_sheet.md").read_text()
