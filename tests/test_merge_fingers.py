import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)
CASES = ROOT / "tests" / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv_nmos" in words:
            found[words[0]] = (words[1:5], dict(word.split("=", 1) for word in words[6:]))
    return found


def test_alternating_fingers_become_one_device_with_areas_by_net():
    text, fingers, merged = merge_fingers.merge((CASES / "merge_fingers_switch.spice").read_text())
    assert (fingers, merged) == (6, 3)
    found = devices(text)
    nodes, parameters = found["X1"]
    assert nodes == ["a", "g", "b", "vss"]
    assert float(parameters["w"]) == pytest.approx(3e-6)
    assert parameters["ng"] == "3"
    # net a: 0.2p + 0.4p + 0.5p, net b: 0.3p + 0.3p + 0
    assert float(parameters["ad"]) == pytest.approx(1.1e-12)
    assert float(parameters["as"]) == pytest.approx(0.6e-12)
    assert float(parameters["pd"]) == pytest.approx(8.4e-6)
    assert float(parameters["ps"]) == pytest.approx(4e-6)


def test_other_gate_or_nets_and_other_lines_are_kept():
    text, _, _ = merge_fingers.merge((CASES / "merge_fingers_switch.spice").read_text())
    found = devices(text)
    assert found["X4"][0] == ["a", "g", "vss", "vss"]
    assert found["X4"][1]["ng"] == "1"
    assert "X5 a b cap_cmim l=4u w=4u" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert "X2 " not in text and "X3 " not in text


def test_shorted_varactor_is_written_as_the_schematic_writes_it():
    text, _, _ = merge_fingers.merge((CASES / "merge_fingers_switch.spice").read_text())
    line = next(line for line in text.splitlines() if line.startswith("X6 "))
    # neither the 1084p of the whole vss net nor pre_layout=0 is kept
    assert line == "X6 vss b vss vss sg13_hv_nmos w=4e-06 ng=2 l=0.75u rfmode=1"


def test_garbled_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "merge_fingers_garbled.spice").read_text())


def test_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt cell a vss\nCw0 a vss 1f\n.ends cell\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
