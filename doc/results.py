import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# What each bench simulates, by bench or by bench.figure. The second item names the proof that is
# read from the run: "tank" needs the extracted tank in every run folder's cells, "layout" needs
# signoff to have simulated the configuration's own layout, None has no netlist to show.
SOURCES = {
    "vco": ("transistors, tank extracted", "tank"),
    "pump": ("transistors, tank extracted", "tank"),
    "pump_dc": ("transistors, tank extracted", "tank"),
    "spur": ("pump bench estimate (PFD, pump and filter locked alone, ripple times the oscillator's gain), not the "
             "locked loop's output sideband; transistors, tank extracted", "tank"),
    "charge": ("transistors, tank extracted", "tank"),
    "gate": ("transistors, tank extracted", "tank"),
    "loop": ("transistors, tank extracted", "tank"),
    "loop.model_error_pct": ("model against transistors, tank extracted", "tank"),
    "model": ("model, blocks measured with the tank extracted", "tank"),
    "model.jitter_rms_ps": ("model, an estimate from .noise and simulated sensitivities, tank extracted", "tank"),
    "logic": ("model, RTL around the real-number model", None),
    "flow": ("extracted, routed logic", None),
    "flow.lvs_mismatches": ("routed logic's layout against the flow's netlist", None),
    "tank": ("extracted", "layout"),
    "wake": ("transistors, tank extracted", "tank"),
    "wake.model_difference_pct": ("model against transistors, tank extracted", "tank"),
    "quad": ("transistors, tank extracted", "tank"),
    "divider_band": ("transistors, the tank's swing from a sine through 30 ohm", None),
}

# 0/1 figures, whose margin as a share of the limit means nothing
FLAGS = {"loop.locked"}

EXTRACTED_TANK = re.compile(r"(?m)^\* naplo_tank, extracted by the project$")
FIGURE_LINE = r"(?m)^\s*{}\s*=\s*(\S+)\s*$"
STATISTICS = {"3sigma": "mean ±3 sigma", "sigma": "sigma", "sigma/mean": "sigma over mean", "mean": "mean"}

# kit device to its pcell, and the netlist parameters that the pcell takes
PCELLS = {
    "sg13_lv_nmos": ("nmos", ("w", "l", "ng")),
    "sg13_lv_pmos": ("pmos", ("w", "l", "ng")),
    "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")),
    "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
    "rppd": ("rppd", ("w", "l", "b")),
    "cap_cmim": ("cmim", ("w", "l")),
    "npn13G2": ("npn13G2", ("nx",)),
}

# netlist parameter names that the pcell spells otherwise
PCELL_NAMES = {"nx": "Nx"}
WIRE_LOADS = {"cparasitic"}
WIRING_FACTOR = 2.0
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    own: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def limited(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)

    def binding(self, value):
        """The limit nearest to the value."""
        bars = [(sign * (value - bar), bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars)[1]


@dataclass
class Config:
    name: str
    rows: list
    corners: list
    benches: dict
    typical: str

    def corners_of(self, row):
        """The corners that signoff runs a row at: its own, the typical one for samples, else all."""
        return list(row.corners) or ([self.typical] if row.samples else self.corners)


@dataclass
class Line:
    row: Row
    corner: str
    figure: str
    limit: str
    margin: str
    source: str
    status: str


# configurations

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} cannot be read: {error}")


def read_config(path, root):
    top = read_toml(path)
    included = top.get("include", [])
    files = [(read_toml(root / name), False) for name in ([included] if isinstance(included, str) else included)]
    files.append((top, True))
    rows, corners, benches, typical = [], [], {}, []
    for data, own in files:
        for corner in data.get("corner", []):
            corners.append(corner["name"])
            if [corner.get(key, "typ") for key in ("process", "res", "cap", "hbt")] == ["tt", "typ", "typ", "typ"]:
                typical.append(corner["name"])
        benches |= {bench["name"]: bench for bench in data.get("bench", [])}
        for entry in data.get("spec", []):
            if "figure" not in entry or "." not in entry["figure"]:
                raise ResultsError(f"{path}: row {entry.get('name')} names no bench.figure")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            tuple(entry.get("corners", ())), entry.get("samples", 0), entry.get("statistic", "worst"),
                            entry.get("stretch", False), own))
    if not corners:
        raise ResultsError(f"{path} names no corner")
    return Config(top.get("name", path.name.removesuffix(".toml")), rows, corners, benches, (typical or corners)[0])


# sign-off output

def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return report, items, spec["notes"]
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} cannot be read: {error!r}")


def read_values(folder, config):
    path = folder / "spec" / "values.csv"
    known = {row.name for row in config.rows}
    values = {}
    try:
        with open(path, newline="") as stream:
            table = csv.reader(stream)
            if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
                raise ResultsError(f"{path} does not start with the header row,where,value,unit,netlist")
            for number, fields in enumerate(table, 2):
                if len(fields) != 5 or fields[0] not in known:
                    raise ResultsError(f"{path} line {number} is not a value of a known row: {fields}")
                value = parse_number(fields[2], f"{path} line {number}")
                corner = re.match(r"[^\s,]+", fields[1])
                if not corner or corner[0] not in config.corners:
                    raise ResultsError(f"{path} line {number} names no corner of {config.name}: {fields[1]!r}")
                values.setdefault(fields[0], []).append((value, corner[0], fields[1], fields[4]))
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing")
    return values


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text!r} is not finite")
    return value


def printed(folder, quantity):
    """Values printed as 'quantity = number' in a run folder's own logs."""
    found = []
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            texts = re.findall(FIGURE_LINE.format(re.escape(quantity)), path.read_text())
            found += [parse_number(text, str(path)) for text in texts]
    if not found:
        raise ResultsError(f"{folder} printed no {quantity}")
    return found


def sample_values(folder, row, corner):
    runs = sorted((folder / "spec" / row.bench).glob(f"{corner}_sample_*"))
    if len(runs) != row.samples:
        raise ResultsError(f"{row.name}: {len(runs)} sample folders of bench {row.bench} at {corner}, "
                           f"not {row.samples}")
    values = []
    for run in runs:
        found = set(printed(run, row.quantity))
        if len(found) != 1:
            raise ResultsError(f"{run} printed {row.quantity} {len(found)} different times")
        values += found
    return values


def source_of(row, folder, entries, corners):
    key = row.figure if row.figure in SOURCES else row.bench
    if key not in SOURCES:
        raise ResultsError(f"bench {row.bench} of row {row.name} has no source in the table of doc/results.py")
    words, proof = SOURCES[key]
    if proof == "tank" and entries:
        corners = [corner for corner in corners if corner in {at for _, at, *_ in entries}]
        runs = [run for corner in corners for run in (folder / "spec" / row.bench).glob(f"{corner}_sample_*")]
        runs = runs if row.samples else [folder / "spec" / row.bench / corner for corner in corners]
        if not runs:
            raise ResultsError(f"{row.name}: bench {row.bench} left no run folder")
        for run in runs:
            cells = run / "cells.spice"
            if not cells.exists() or not EXTRACTED_TANK.search(cells.read_text()):
                raise ResultsError(f"{row.name} is tagged '{words}', and {cells} does not hold the extracted tank")
    if proof == "layout" and any(netlist != "layout" for *_, netlist in entries):
        raise ResultsError(f"{row.name} is tagged '{words}', and signoff did not simulate the layout")
    return words


def row_status(row, items, notes):
    """(status, pending reason) as the sign-off gave them."""
    if row.stretch:
        for note in notes:
            if found := re.match(rf"stretch row {re.escape(row.name)}, ([^:]+):", note):
                word = found[1]
                status = next((known for known in ("met", "measured", "not measured") if word.startswith(known)),
                              "unmet")
                return status + " (stretch)", None
        raise ResultsError(f"the report has no note on stretch row {row.name}")
    if row.name not in items:
        raise ResultsError(f"the report has no item for row {row.name}")
    item = items[row.name]
    if item.get("status") == "pass":
        return "met", None
    if item.get("status") == "fail":
        return "unmet", item.get("pending")
    raise ResultsError(f"row {row.name} has the status {item.get('status')!r}")


# formatting

def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    if value != 0 and abs(value) < 1e-4:
        return f"{value:.3e}"
    return f"{value:.4g}"


def area_text(value):
    return f"{value:,.0f}".replace(",", " ")


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if not row.limited:
        return "no limit"
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}{unit}"
    if row.min is not None:
        return f"at least {number(row.min)}{unit}"
    return f"at most {number(row.max)}{unit}"


def margin_text(row, values):
    if not row.limited:
        return ""
    worst = min(values, key=row.margin)
    margin, bar = row.margin(worst), row.binding(worst)
    unit = {"dBc": "dB"}.get(row.unit, row.unit)
    text = f"{margin + 0.0:.3g}" + f" {unit}" * bool(unit)
    if bar != 0 and "db" not in row.unit.lower() and row.figure not in FLAGS:
        text += f" ({100 * margin / abs(bar):.1f}%)"
    return text


def figure_text(row, values):
    unit = f" {row.unit}" if row.unit else ""
    return ", ".join(number(value) for value in sorted(values)) + unit


# the figure tables

def row_lines(row, config, folder, items, notes, values):
    entries = values.get(row.name, [])
    corners = config.corners_of(row)
    source = source_of(row, folder, entries, corners)
    if extra := {corner for _, corner, *_ in entries} - set(corners):
        raise ResultsError(f"{config.name}: row {row.name} has values at {sorted(extra)}, which it does not name")
    status, pending = row_status(row, items, notes)
    status_text = status + (f", pending: {pending}" if pending else "")
    no_corner = "no_corners" in config.benches.get(row.bench, {})
    if not entries:
        if not pending:
            raise ResultsError(f"{config.name}: row {row.name} has no figure and is not pending")
        built = "no figure" if row.bench in config.benches else "not built"
        where = "no corner" if no_corner else ", ".join(corners) + (f", {row.samples} samples" if row.samples else "")
        return [Line(row, where, built, limit_text(row), "", source, status_text)]
    lines = []
    for corner in corners:
        found = [(value, where) for value, at, where, _ in entries if at == corner]
        if not found:
            if not pending:
                raise ResultsError(f"{config.name}: row {row.name} has no figure at {corner}")
            lines.append(Line(row, corner, "no figure", limit_text(row), "", source, status_text))
            continue
        numbers = [value for value, _ in found]
        # a row held at a setting of its own (at = {temp = -40}) names it beside the corner
        settings = {text for _, text in found}
        where = "no corner" if no_corner else (settings.pop() if len(settings) == 1 else corner)
        figure = figure_text(row, numbers)
        if row.samples and row.statistic != "worst":
            spread = sample_values(folder, row, corner)
            where = f"{corner}, {row.samples} samples"
            figure = (f"{figure_text(row, numbers)} ({STATISTICS.get(row.statistic, row.statistic)}; "
                      f"samples from {number(min(spread))} to {number(max(spread))})")
        elif row.samples:
            where = f"{corner}, {row.samples} samples"
            worst = min(numbers, key=row.margin) if row.limited else numbers[0]
            figure = (f"{number(worst)}{' ' + row.unit if row.unit else ''} at worst "
                      f"(samples from {number(min(numbers))} to {number(max(numbers))})")
        # a row that fails at one corner is met at a corner whose own figures all hold
        held = row.limited and not row.stretch and all(row.margin(value) >= 0 for value in numbers)
        line_status = "met" if status == "unmet" and held else status_text
        lines.append(Line(row, where, figure, limit_text(row), margin_text(row, numbers), source, line_status))
    return lines


def layout_lines(config, report):
    lines = []
    try:
        for check in ("drc", "lvs", "pex"):
            part = report["checks"].get(check)
            if not part or part.get("status") == "n/a":
                continue
            for item in part["items"]:
                lines.append(f"| {config.name} | {check} | {item['name']} | {item['text']} | "
                             f"{'passed' if item['status'] == 'pass' else 'failed'} |")
            for name, figure in part.get("figures", {}).items():
                lines.append(f"| {config.name} | {check} | {name} | {number(figure['value'])} | |")
    except (KeyError, TypeError) as error:
        raise ResultsError(f"the report of {config.name} lacks {error} in its layout checks")
    return lines


def figures(signoff_dir, configs, run):
    table = ["| row | corner | figure | limit | margin | source | status |", "|---|---|---|---|---|---|---|"]
    layout, verdicts = [], []
    for config in configs:
        folder = signoff_dir / config.name
        report, items, notes = read_report(folder)
        values = read_values(folder, config)
        verdicts.append(f"{report.get('verdict', 'no verdict')} on {config.name}")
        for row in config.rows:
            for line in row_lines(row, config, folder, items, notes, values):
                name = f"`{line.row.name}`" + " (the project's own)" * line.row.own
                table.append("| " + " | ".join([name, line.corner, line.figure, line.limit, line.margin, line.source,
                                                 line.status]) + " |")
        layout += layout_lines(config, report)
    text = [f"Generated by `doc/results.py` from the {run}, which ended {' and '.join(verdicts)}.", "", *table]
    if layout:
        text += ["", "| configuration | check | item | result | status |", "|---|---|---|---|---|", *layout]
    return "\n".join(text)


# area

def parse_value(text, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ResultsError(f"{where}: {text!r} is not a value")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def netlist_devices(path):
    """[(pcell, {parameter: value}, multiplier)] of a leaf's kit devices; wire loads are left out."""
    text = re.sub(r"\n\+", " ", path.read_text())
    devices, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        where = f"{path} line {number}"
        if words[0][0] not in "xX":
            raise ResultsError(f"{where}: {words[0]} is not a kit device")
        model = next((word for word in words[1:] if "=" not in word and word in {*PCELLS, *WIRE_LOADS}), None)
        if model is None:
            raise ResultsError(f"{where}: {words[0]} is no kit device that doc/results.py knows")
        if model in WIRE_LOADS:
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        pcell, names = PCELLS[model]
        if missing := [name for name in names if name not in params and name != "ng"]:
            raise ResultsError(f"{where}: {words[0]} lacks {', '.join(missing)}")
        given = {}
        for name in names:
            if name in ("w", "l"):
                given[name] = f"{parse_value(params[name], where) * 1e6:.6g}u"
            else:
                given[PCELL_NAMES.get(name, name)] = str(int(parse_value(params.get(name, "1"), where)))
        devices.append((pcell, given, int(parse_value(params.get("m", "1"), where))))
    if not devices:
        raise ResultsError(f"{path} holds no kit device")
    return devices


def pcell_areas(devices):
    """Bounding-box area of each distinct pcell in um^2, drawn by the kit's own pcells in KLayout."""
    distinct = list({json.dumps([pcell, params], sort_keys=True): None for pcell, params, _ in devices})
    if not shutil.which("klayout"):
        raise ResultsError("klayout is not on the path")
    with tempfile.TemporaryDirectory() as work:
        given, taken = Path(work) / "devices.json", Path(work) / "areas.json"
        given.write_text("[" + ", ".join(distinct) + "]")
        environment = dict(os.environ)
        environment["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout"
        run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "doc" / "pcell_area.py"), "-rd", f"devices={given}",
                              "-rd", f"output={taken}"], capture_output=True, text=True, env=environment)
        if run.returncode or not taken.exists():
            raise ResultsError(f"klayout failed: {(run.stderr or run.stdout).strip()[-400:]}")
        areas = json.loads(taken.read_text())
    if len(areas) != len(distinct):
        raise ResultsError(f"klayout gave {len(areas)} areas for {len(distinct)} pcells")
    return dict(zip(distinct, areas))


def device_area(devices, areas):
    return sum(areas[json.dumps([pcell, params], sort_keys=True)] * count for pcell, params, count in devices)


def drawn_areas(signoff_dir):
    found = {}
    for report in sorted(signoff_dir.glob("*/report.json")):
        for name, value in json.loads(report.read_text()).get("figures", {}).items():
            if name.endswith(".area_um2"):
                found[name.removesuffix(".area_um2")] = (value, report.parent.name)
    return found


def logic_area(signoff_dir):
    runs = sorted(signoff_dir.glob("*/spec/flow/*/command.log"))
    if not runs:
        return None
    return printed(runs[0].parent, "area_um2")[0]


def areas(signoff_dir, netlist_dir, run, area_of=pcell_areas):
    drawn = drawn_areas(signoff_dir)
    netlists = sorted(netlist_dir.glob("*.spice"))
    if not netlists:
        raise ResultsError(f"{netlist_dir} holds no netlist")
    cells = {path.stem: netlist_devices(path) for path in netlists}
    measured = area_of([device for devices in cells.values() for device in devices])
    lines = ["| block | area (um²) | from |", "|---|---|---|"]
    total = 0.0
    for cell, devices in cells.items():
        if cell in drawn:
            value, config = drawn[cell]
            lines.append(f"| {cell} | {area_text(value)} | drawn, bounding box of the layout (lvs of {config}) |")
        else:
            own = device_area(devices, measured)
            value = own * WIRING_FACTOR
            lines.append(f"| {cell} | {area_text(value)} | estimate, {area_text(own)} um² of devices "
                         f"times {WIRING_FACTOR:g} |")
        total += value
    logic = logic_area(signoff_dir)
    if logic is None:
        lines.append("| naplo_logic | not in yet | the routed flow on sg13g2_stdcell |")
    else:
        lines.append(f"| naplo_logic | {area_text(logic)} | the routed flow on sg13g2_stdcell |")
        total += logic
    lines.append(f"| all blocks{' but the logic' * (logic is None)} | {area_text(total)} | sum |")
    return "\n".join([f"Generated by `doc/results.py` from the netlists and the drawn areas of the {run}.", "", *lines])


# the marked parts of a file

def rewritten(path, parts):
    """The file's text with each marked part made anew."""
    text = path.read_text()
    done = 0
    for name, body in parts.items():
        begin, end = f"<!-- results.py {name} begin -->", f"<!-- results.py {name} end -->"
        if text.count(begin) != text.count(end) or text.count(begin) > 1:
            raise ResultsError(f"{path} holds the markers of {name} unpaired or more than once")
        if begin not in text:
            continue
        head, rest = text.split(begin)
        if end not in rest:
            raise ResultsError(f"{path}: the end marker of {name} comes before its begin marker")
        text = head + begin + "\n" + body() + "\n" + end + rest.split(end, 1)[1]
        done += 1
    if not done:
        raise ResultsError(f"{path} holds no pair of results.py markers")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/results.py")
    parser.add_argument("signoff", type=Path, help="folder holding one sign-off folder a configuration (build/signoff)")
    parser.add_argument("--run", required=True, help="the run, as the tables name it (CI run on a383307)")
    parser.add_argument("--config", type=Path, action="append", help="configurations, default every one in signoff/")
    parser.add_argument("--netlists", type=Path, help="leaf netlists for the area, default the folder's ../netlist")
    parser.add_argument("--root", type=Path, default=ROOT, help="root that the configurations' paths start from")
    parser.add_argument("--write", type=Path, action="append", required=True, help="file with results.py markers")
    args = parser.parse_args(argv)
    try:
        paths = args.config or sorted(path for path in (args.root / "signoff").glob("*.toml")
                                      if not path.name.endswith(".limits.toml"))
        configs = [read_config(path, args.root) for path in paths]
        made = {}

        def once(name, build):
            return lambda: made.setdefault(name, build())

        parts = {"figures": once("figures", lambda: figures(args.signoff, configs, args.run)),
                 "areas": once("areas", lambda: areas(args.signoff, args.netlists or args.signoff.parent / "netlist",
                                                      args.run))}
        texts = {path: rewritten(path, parts) for path in args.write}
        for path, text in texts.items():
            path.write_text(text)
    except (ResultsError, OSError) as error:
        print(f"doc/results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
