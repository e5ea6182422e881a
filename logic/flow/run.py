#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "logic" / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "naplo_logic"
VARIANT = "base"
CORES = 2

LIBERTY = {
    "slow": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The flow's extraction rules are nominal only. The slow corner takes 12% more
# resistance and capacitance and the fast one 12% less, the spread that
# sign-off applies to the capacitance of these rules.
RC_SCALE = {"slow": 1.12, "fast": 0.88}

# LVS of the routed block with the kit's KLayout deck, against the instances that OpenROAD writes as CDL
# after the platform's cell netlists
LVS_DECK = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.tech" / "klayout" / "tech" / "lvs"
            / "run_lvs.py")
MASTERS_CDL = FLOW_HOME / "platforms" / PLATFORM / "cdl" / "sg13g2_stdcell.cdl"
LVS_COUNTS = ("circuits", "nets", "devices", "subcircuits", "pins", "ambiguous_nets", "renamed_top_pins")
# every count but ambiguous_nets is a mismatch; a net matched by ambiguity is reported on its own
LVS_MISMATCH_COUNTS = tuple(name for name in LVS_COUNTS if name != "ambiguous_nets")

CHECK_KEYS = ("die_area_um2", "core_area_um2", "cell_area_um2", "cells", "fill_cells", "unrouted_nets")


class FlowError(Exception):
    pass


def single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match, found {len(found)}")
    return found[0]


def section(text, name):
    """The lines between '== name' and the next '== ' line."""
    match = re.search(rf"^== {re.escape(name)}\n(.*?)^== ", text, re.M | re.S)
    if not match:
        raise FlowError(f"section '{name}' is missing or unterminated")
    return match.group(1)


def parse_route(log, drc_report):
    """DRC markers left by the detailed router: its last count, which the report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("detailed route log: no violation count")
    markers = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != markers:
        raise FlowError(f"detailed route: log counts {markers} violations, report lists {listed}")
    return markers


def parse_check(text):
    """Area, cells, unrouted nets and antenna violations of the final layout."""
    if not re.search(r"^== end$", text, re.M):
        raise FlowError("check: the session did not reach its end")
    figures = {}
    for key in CHECK_KEYS:
        value = single(rf"^{key} = (\d+(?:\.\d+)?)$", text, f"check {key}")
        figures[key] = float(value) if "." in value else int(value)
    if figures["cells"] == 0 or figures["core_area_um2"] <= 0:
        raise FlowError("check: the layout has no cells")
    figures["antenna_nets"] = int(single(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna nets"))
    figures["antenna_pins"] = int(single(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pins"))
    return figures


def parse_timing(text, corner):
    """Worst setup and hold slack and electrical violations of one corner's session."""
    if not re.search(r"^== end$", text, re.M):
        raise FlowError(f"{corner}: the timing session did not reach its end")
    unannotated = re.findall(r"^unannotated (\S+)$", section(text, "annotation"), re.M)
    if unannotated:
        raise FlowError(f"{corner}: loaded nets without parasitics: " + " ".join(unannotated))
    problems = re.findall(r"^Warning: There (?:is|are) \d+ .*$", section(text, "check_setup"), re.M)
    if problems:
        raise FlowError(f"{corner}: constraints incomplete: " + "; ".join(problems))
    worst = section(text, "worst slack")
    setup = float(single(r"^worst slack max (-?\d+\.\d+)$", worst, f"{corner} setup slack"))
    hold = float(single(r"^worst slack min (-?\d+\.\d+)$", worst, f"{corner} hold slack"))
    electrical = len(re.findall(r"\(VIOLATED\)", section(text, "electrical")))
    return {"setup": setup, "hold": hold, "electrical": electrical}


def worst_over_corners(timing):
    if set(timing) != set(LIBERTY):
        raise FlowError(f"timing: corners {sorted(timing)} instead of {sorted(LIBERTY)}")
    return (min(result["setup"] for result in timing.values()),
            min(result["hold"] for result in timing.values()))


def parse_lvs_verdict(log):
    """True when the kit's LVS deck reports that the netlists match."""
    return single(r"Comparison mode: (PASS|FAIL) \(", log, "LVS outcome") == "PASS"


def parse_lvs_counts(text):
    """The counts that lvs_count.py prints from the LVS database."""
    return {name: int(single(rf"^{name} = (\d+)$", text, f"LVS count {name}")) for name in LVS_COUNTS}


def lvs_mismatches(counts, passed):
    """Mismatches in the LVS database; they must agree with the deck's verdict."""
    mismatches = sum(counts[name] for name in LVS_MISMATCH_COUNTS)
    if passed != (mismatches == 0):
        raise FlowError(f"the LVS deck says {'PASS' if passed else 'FAIL'}, and its database counts "
                        f"{mismatches} mismatches")
    return mismatches


def scale_spef(text, factor):
    """The same parasitics with resistance and capacitance scaled through the units."""
    if "*D_NET" not in text:
        raise FlowError("SPEF: no routed net")
    for unit, name in (("C_UNIT", "PF"), ("R_UNIT", "OHM")):
        line = f"*{unit} 1 {name}"
        if text.count(line) != 1:
            raise FlowError(f"SPEF: no single '{line}' line")
        text = text.replace(line, f"*{unit} {factor:g} {name}", 1)
    return text


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_environment():
    environment = dict(os.environ, TMPDIR="/tmp")
    # a make above this one must not pass its own flags or variables to the flow
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_flow(environment):
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / stage / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"]
    with open(WORK / "flow.log", "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if code != 0:
        tail = (WORK / "flow.log").read_text(errors="replace")[-3000:]
        raise FlowError(f"the flow stopped with exit status {code}:\n{tail}")


def openroad(script, log, environment):
    command = ["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)]
    handle = open(log, "w")
    return subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=environment), handle, log


def finish(process, handle, log):
    code = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    if code != 0:
        raise FlowError(f"{log.name}: openroad exit status {code}:\n{text[-2000:]}")
    return text


def run_lvs(results, environment):
    """The kit's KLayout LVS deck in its hierarchical mode on 6_final.gds against the routed instances as CDL
    after the platform's cell netlists; returns the mismatch count and the database's counts."""
    folder = WORK / "lvs"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    instances = folder / "naplo_logic_instances.cdl"
    cdl_environment = dict(environment, NAPLO_ODB=str(results / "6_final.odb"), NAPLO_MASTERS=str(MASTERS_CDL),
                           NAPLO_CDL=str(instances))
    finish(*openroad(FLOW / "cdl.tcl", folder / "cdl.log", cdl_environment))
    netlist = folder / "naplo_logic.cdl"
    netlist.write_text(read(MASTERS_CDL) + read(instances))
    command = [sys.executable, str(LVS_DECK), f"--layout={results / '6_final.gds'}", f"--netlist={netlist}",
               f"--run_dir={folder / 'run'}", f"--topcell={DESIGN}", "--run_mode=deep"]
    with open(folder / "lvs.log", "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    log = read(folder / "lvs.log")
    if code != 0:
        raise FlowError(f"the LVS deck stopped with exit status {code}:\n{log[-2000:]}")
    passed = parse_lvs_verdict(log)
    database = folder / "run" / "6_final.lvsdb"
    if not database.is_file():
        raise FlowError(f"{database} is missing")
    count = subprocess.run(["klayout", "-b", "-r", str(FLOW / "lvs_count.py"), "-rd", f"lvsdb={database}"],
                           capture_output=True, text=True, env=environment)
    (folder / "count.log").write_text(count.stdout + count.stderr)
    if count.returncode != 0:
        raise FlowError(f"lvs_count.py exit status {count.returncode}:\n{(count.stdout + count.stderr)[-2000:]}")
    counts = parse_lvs_counts(count.stdout)
    return lvs_mismatches(counts, passed), counts


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not installed")
            return 2
    for path in [FLOW_HOME / "Makefile", FLOW / "config.mk", FLOW / "constraint.sdc", LVS_DECK,
                 MASTERS_CDL] + list(LIBERTY.values()):
        if not path.is_file():
            print(f"error: {path} is missing")
            return 2

    environment = flow_environment()
    results = WORK / "results" / PLATFORM / DESIGN / VARIANT
    reports = WORK / "reports" / PLATFORM / DESIGN / VARIANT
    logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT
    timing_dir = WORK / "timing"
    try:
        run_flow(environment)
        cpu_flow = child_cpu()

        markers = parse_route(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        nominal = read(results / "6_final.spef")
        odb = results / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"{odb} is missing")

        shutil.rmtree(timing_dir, ignore_errors=True)
        timing_dir.mkdir(parents=True)
        for corner, factor in RC_SCALE.items():
            (timing_dir / f"{corner}.spef").write_text(scale_spef(nominal, factor))

        check_environment = dict(environment, NAPLO_ODB=str(odb),
                                 NAPLO_ANTENNA_REPORT=str(timing_dir / "antennas.rpt"))
        check_text = finish(*openroad(FLOW / "check.tcl", timing_dir / "check.log", check_environment))

        # each corner in a session of its own, both at once
        sessions = {}
        for corner in LIBERTY:
            corner_environment = dict(environment, NAPLO_ODB=str(odb), NAPLO_LIBERTY=str(LIBERTY[corner]),
                                      NAPLO_SPEF=str(timing_dir / f"{corner}.spef"),
                                      NAPLO_SDC=str(FLOW / "constraint.sdc"))
            sessions[corner] = openroad(FLOW / "timing.tcl", timing_dir / f"{corner}.log", corner_environment)
        for process, handle, log in sessions.values():
            process.wait()
        texts = {corner: finish(*session) for corner, session in sessions.items()}

        check = parse_check(check_text)
        timing = {corner: parse_timing(texts[corner], corner) for corner in LIBERTY}
        setup, hold = worst_over_corners(timing)
        lvs, lvs_counts = run_lvs(results, environment)
    except FlowError as error:
        print(f"error: {error}")
        return 1

    violations = markers + check["antenna_nets"] + check["unrouted_nets"]
    for corner, result in timing.items():
        print(f"setup_slack_{corner}_ns = {result['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {result['hold']:.4f}")
        print(f"electrical_violations_{corner} = {result['electrical']}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_markers = {markers}")
    print(f"antenna_nets = {check['antenna_nets']}")
    print(f"antenna_pins = {check['antenna_pins']}")
    print(f"unrouted_nets = {check['unrouted_nets']}")
    print(f"route_violations = {violations}")
    print(f"lvs_mismatches = {lvs}")
    for name in LVS_COUNTS:
        print(f"lvs_{name} = {lvs_counts[name]}")
    print(f"area_um2 = {check['die_area_um2']:.1f}")
    print(f"core_area_um2 = {check['core_area_um2']:.1f}")
    print(f"cell_area_um2 = {check['cell_area_um2']:.1f}")
    print(f"cells = {check['cells']}")
    print(f"cpu_flow_s = {cpu_flow:.1f}")
    print(f"cpu_s = {child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
