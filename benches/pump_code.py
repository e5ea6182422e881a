"""Pump current code that the logic sets for each band code, read from its RTL table ICP_BY_BAND."""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "logic" / "rtl" / "naplo_logic.sv"


class TableError(Exception):
    pass


def by_band(path=RTL):
    """ICP_BY_BAND as a list indexed by band code (the RTL lists code 31 first)."""
    match = re.search(r"ICP_BY_BAND\s*=\s*\{(.*?)\};", Path(path).read_text(), re.S)
    if not match:
        raise TableError(f"{path} has no ICP_BY_BAND table")
    body = re.sub(r"//[^\n]*", "", match.group(1))
    entries = [entry.strip() for entry in body.split(",")]
    values = []
    for entry in entries:
        found = re.fullmatch(r"3'd([0-7])", entry)
        if not found:
            raise TableError(f"ICP_BY_BAND entry '{entry}' is not a 3-bit decimal constant")
        values.append(int(found.group(1)))
    if len(values) != 32:
        raise TableError(f"ICP_BY_BAND has {len(values)} entries, not 32")
    return values[::-1]


def for_band(band, path=RTL):
    if not 0 <= band < 32:
        raise TableError(f"band code {band} is outside 0 to 31")
    return by_band(path)[band]
