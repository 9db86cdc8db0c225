"""Search logic through the kit's stock OpenROAD flow."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from lysdelta.logic import reset_figures, search_figures, simulate
from lysdelta.measure import MeasureError
from lysdelta.report import print_figures

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "lysdelta_cal"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
           "rtl/lysdelta_cal.sv"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The kit's global density and coverage rules hold for a whole chip, whose fill meets them.
DENSITY_RULES = re.compile(r"AFil\.g/g1|AFil\.g2/g3|GFil\.g|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d")


def last_count(text, pattern, what):
    """The last integer that pattern's group captures in text."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise MeasureError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log):
    """Detailed routing's violation count after its last iteration."""
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                      "detailed routing violation count")


def antenna_violations(log):
    """Nets and pins that break the antenna rule, from one check_antennas."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log, re.MULTILINE)
    if len(nets) != 1 or len(pins) != 1:
        raise MeasureError(f"expected one antenna check, found {len(nets)} net and {len(pins)} pin counts")
    return int(nets[0]) + int(pins[0])


def kit_drc_violations(report):
    """Markers of the kit's KLayout deck as (rule markers, chip density markers)."""
    try:
        root = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise MeasureError(f"DRC report is not readable: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise MeasureError("DRC report has no categories or items")
    rules = {name.text for name in root.iterfind("categories/category/name")}
    if not rules:
        raise MeasureError("DRC report lists no rule")
    counted, density = 0, 0
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise MeasureError(f"DRC marker of an unknown rule: {rule!r}")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.isdigit():
            raise MeasureError(f"DRC marker multiplicity is not a count: {multiplicity}")
        if DENSITY_RULES.fullmatch(rule):
            density += int(multiplicity)
        else:
            counted += int(multiplicity)
    return counted, density


def worst_slacks(log):
    """Setup and hold worst slack in ns from one corner's OpenSTA log."""
    section = re.search(r"^check_setup begin$(.*?)^check_setup end$", log, re.MULTILINE | re.DOTALL)
    if section is None:
        raise MeasureError("no check_setup section in the timing log")
    if section.group(1).strip():
        raise MeasureError(f"check_setup found: {section.group(1).strip()}")
    for line in log.splitlines():
        if line.startswith("Error") or line.startswith("Warning"):
            raise MeasureError(f"timing log: {line}")
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
        if not re.fullmatch(NUMBER, lines[0]):
            raise MeasureError(f"worst slack {kind} is not a number: {lines[0]}")
        slacks[kind] = float(lines[0])
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks):
    """The lowest slack of a {corner: slack} table and its corner."""
    if not slacks:
        raise MeasureError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def read_report(path):
    """The text of a report that the flow must have written."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    return path.read_text(errors="replace")


def run(command, log, environment, workdir):
    """Run a tool with its output in log, and fail with the log's tail if it fails."""
    print(f"flow: {' '.join(str(part) for part in command[:3])} ... > {log.name}", file=sys.stderr)
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                cwd=workdir)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-20:])
        raise MeasureError(f"{command[0]} exited with {result.returncode}, log {log}:\n{tail}")
    return read_report(log)


def figures(workdir):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    if not (flow_home / "Makefile").is_file():
        raise MeasureError(f"no OpenROAD-flow-scripts at {flow_home}")

    # copy the design beside its configuration
    if workdir.exists():
        shutil.rmtree(workdir)
    design = workdir / "design"
    design.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, design)
    orfs = workdir / "orfs"
    logs = workdir / "logs"
    logs.mkdir()

    # Give yosys and abc a short TMPDIR, because abc hangs on a long one.
    scratch = Path(tempfile.mkdtemp(prefix="lysflow", dir="/tmp"))
    environment = dict(os.environ, TMPDIR=str(scratch), FLOW_HOME=str(flow_home))
    try:
        # run the stock flow to its final report and the kit's DRC
        report = orfs / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.log"
        drc_report = orfs / "reports" / PLATFORM / DESIGN / VARIANT / "6_drc.lyrdb"
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={design / 'config.mk'}",
             f"WORK_HOME={orfs}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", str(report),
             str(drc_report)],
            logs / "orfs.log", environment, workdir)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    results = orfs / "results" / PLATFORM / DESIGN / VARIANT

    # count routing and antenna violations
    drc = route_violations(read_report(orfs / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log"))
    kit_drc, density = kit_drc_violations(read_report(drc_report))
    antenna_log = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/antenna.tcl")],
                      logs / "antenna.log", dict(environment, ODB=str(results / "6_final.odb")),
                      workdir)
    antenna = antenna_violations(antenna_log)

    # time the routed block at each corner alone
    setup, hold = {}, {}
    for corner, liberty in CORNERS.items():
        timing_environment = dict(
            environment,
            LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
            NETLIST=str(results / "6_final.v"),
            SPEF=str(results / "6_final.spef"),
            CONSTRAINTS=str(design / "constraint.sdc"))
        log = run(["sta", "-no_init", "-exit", str(ROOT / "flow/sta.tcl")],
                  logs / f"sta_{corner}.log", timing_environment, workdir)
        setup[corner], hold[corner] = worst_slacks(log)
        print(f"flow: {corner} setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns",
              file=sys.stderr)

    # run both logic benches on the routed netlist
    cells = flow_home / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"
    gates = workdir / "gates"
    gates.mkdir()
    netlist = [cells, results / "6_final.v"]
    gate_search = search_figures(simulate("search", gates, netlist))
    gate_reset = reset_figures(simulate("reset", gates, netlist))

    worst_setup, setup_corner = worst_over_corners(setup)
    worst_hold, hold_corner = worst_over_corners(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    return {
        "violations": drc + kit_drc + antenna,
        "route_violations": drc,
        "kit_drc_violations": kit_drc,
        "density_markers": density,
        "antenna_violations": antenna,
        "setup_slack_ns": worst_setup,
        "hold_slack_ns": worst_hold,
        "setup_slack_slow_ns": setup["slow"],
        "setup_slack_fast_ns": setup["fast"],
        "hold_slack_slow_ns": hold["slow"],
        "hold_slack_fast_ns": hold["fast"],
        "gate_failures": gate_search["failures"],
        "gate_unknown_outputs": gate_reset["unknown_outputs"],
    }


def main():
    base = os.environ.get("SIGNOFF_DIR")
    workdir = Path(base) / "flow" if base else ROOT / "build" / "flow"
    status = print_figures("flow", lambda: figures(workdir.resolve()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {(usage.ru_utime + usage.ru_stime) / 60:.2f} min", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
