import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "logic" / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read(name):
    return (CASES / name).read_text()


def test_route_markers_from_the_last_iteration():
    assert flow.parse_route(read("flow_route.log"), read("flow_route_drc.rpt")) == 2
    assert flow.parse_route(read("flow_route_clean.log"), "") == 0


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route(read("flow_route_clean.log"), read("flow_route_drc.rpt"))
    with pytest.raises(flow.FlowError):
        flow.parse_route(read("flow_route.log"), "")


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_check_figures():
    check = flow.parse_check(read("flow_check.log"))
    assert check["core_area_um2"] == pytest.approx(65280.3)
    assert check["die_area_um2"] == pytest.approx(84388.6)
    assert check["cell_area_um2"] == pytest.approx(30112.4)
    assert check["cells"] == 1702
    assert check["unrouted_nets"] == 1
    assert check["antenna_nets"] == 3
    assert check["antenna_pins"] == 4


def test_truncated_check_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_check(read("flow_check_truncated.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_check(read("flow_check.log").replace("[INFO ANT-0002] Found 3 net violations.\n", ""))


def test_corner_slack():
    slow = flow.parse_timing(read("flow_timing_slow.log"), "slow")
    fast = flow.parse_timing(read("flow_timing_fast.log"), "fast")
    assert slow == {"setup": pytest.approx(0.4427), "hold": pytest.approx(0.2988), "electrical": 1}
    assert fast == {"setup": pytest.approx(2.871), "hold": pytest.approx(-0.012), "electrical": 0}


def test_worst_over_corners_in_both_orders():
    slow = {"setup": 0.4427, "hold": 0.2988, "electrical": 0}
    fast = {"setup": 2.871, "hold": -0.012, "electrical": 0}
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (0.4427, -0.012)
    assert flow.worst_over_corners({"fast": fast, "slow": slow}) == (0.4427, -0.012)
    # setup worst at fast, hold worst at slow
    assert flow.worst_over_corners({"slow": fast, "fast": slow}) == (0.4427, -0.012)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({"slow": {"setup": 1.0, "hold": 1.0, "electrical": 0}})


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(read("flow_timing_garbled.log"), "slow")


def test_incomplete_constraints_fail():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(read("flow_timing_unconstrained.log"), "slow")


def test_loaded_net_without_parasitics_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(read("flow_timing_unannotated.log"), "slow")


def test_truncated_timing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(read("flow_timing_truncated.log"), "slow")
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", "fast")


# one net of a parasitics file in the flow's format
PARASITICS = """*SPEF "ieee 1481-1999"
*DESIGN "naplo_logic"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 _0000_

*D_NET *1 0.00412
*CONN
*I _1503_:Y O
*I _1511_:A I
*CAP
1 *1:1 0.00412
*RES
1 _1503_:Y _1511_:A 12.5
*END
"""


def test_parasitics_scaled_through_the_units():
    text = PARASITICS
    slow = flow.scale_spef(text, 1.12)
    fast = flow.scale_spef(text, 0.88)
    assert "*C_UNIT 1.12 PF" in slow and "*R_UNIT 1.12 OHM" in slow
    assert "*C_UNIT 0.88 PF" in fast and "*R_UNIT 0.88 OHM" in fast
    assert slow.count("*D_NET") == text.count("*D_NET")


def test_parasitics_without_nets_or_units_fail():
    text = PARASITICS
    with pytest.raises(flow.FlowError):
        flow.scale_spef(text[:text.index("*D_NET")], 1.12)
    with pytest.raises(flow.FlowError):
        flow.scale_spef(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), 1.12)


# LVS of the routed block: the deck's verdict and the database's counts, taken from the kit deck's hierarchical
# run (clean) and its flat run (the two identical output buffers of out_en and ready paired crosswise)

def test_lvs_verdict_from_the_summary():
    assert flow.parse_lvs_verdict(read("flow_lvs_pass.log")) is True
    assert flow.parse_lvs_verdict(read("flow_lvs_fail.log")) is False


def test_lvs_log_without_an_outcome_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_lvs_verdict(read("flow_lvs_no_outcome.log"))


def test_lvs_counts():
    clean = flow.parse_lvs_counts(read("flow_lvs_counts_clean.txt"))
    assert set(clean) == set(flow.LVS_COUNTS) and not any(clean.values())
    swapped = flow.parse_lvs_counts(read("flow_lvs_counts_swapped.txt"))
    assert swapped["ambiguous_nets"] == 2 and swapped["renamed_top_pins"] == 2


def test_lvs_counts_truncated_fail():
    with pytest.raises(flow.FlowError):
        flow.parse_lvs_counts(read("flow_lvs_counts_truncated.txt"))


def test_lvs_mismatches_agree_with_the_verdict():
    clean = flow.parse_lvs_counts(read("flow_lvs_counts_clean.txt"))
    swapped = flow.parse_lvs_counts(read("flow_lvs_counts_swapped.txt"))
    assert flow.lvs_mismatches(clean, True) == 0
    # the ambiguous nets are not mismatches, the renamed top pins are
    assert flow.lvs_mismatches(swapped, False) == 2
    with pytest.raises(flow.FlowError):
        flow.lvs_mismatches(swapped, True)
    with pytest.raises(flow.FlowError):
        flow.lvs_mismatches(clean, False)
