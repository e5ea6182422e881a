import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump_code  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pump_code_table.sv"


def test_table_is_read_code_31_first():
    table = pump_code.by_band(CASE)
    assert table == [band % 8 for band in range(32)]
    assert pump_code.for_band(0, CASE) == 0
    assert pump_code.for_band(31, CASE) == 7
    assert pump_code.for_band(14, CASE) == 6


def test_the_logic_table_has_32_codes():
    assert len(pump_code.by_band()) == 32


@pytest.mark.parametrize("change", [
    lambda text: text.replace("3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0,   // 31", "3'd7, 3'd6,   // 31"),
    lambda text: text.replace("3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0    // 7", "3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'b0    // 7"),
    lambda text: text.replace("ICP_BY_BAND", "ICP_TABLE"),
])
def test_a_garbled_table_fails(tmp_path, change):
    garbled = tmp_path / "table.sv"
    garbled.write_text(change(CASE.read_text()))
    with pytest.raises(pump_code.TableError):
        pump_code.by_band(garbled)


def test_a_band_outside_the_bank_fails():
    with pytest.raises(pump_code.TableError):
        pump_code.for_band(32, CASE)
