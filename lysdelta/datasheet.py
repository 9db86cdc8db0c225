"""Figure tables of the datasheet."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"
CONFIGS = ("signoff/lysdelta.toml", "signoff/integrator1.toml")

LABELS = {
    "quarter_scale_typical": "Quarter-scale density error, typical",
    "quarter_scale": "Quarter-scale density error",
    "power": "Supply power",
    "power_stretch": "Supply power, stretch",
    "startup": "Start-up to DONE and settled local supplies",
    "gain_first": "Stage 1 inverter gain",
    "gain_second": "Stage 2 inverter gain",
    "stability_first": "Stage 1 small-step overshoot",
    "stability_second": "Stage 2 small-step overshoot",
    "settling_first": "Stage 1 settling error at 16 ns",
    "calibration_cycles": "Calibration cycles",
    "calibration_current": "Replica current error",
    "calibration_current_mismatch": "Replica current error, mismatch seeds, worst",
    "calibration_current_mismatch_corners": "Replica current error, mismatch seeds at slow and fast, worst",
    "loop_sqnr": "Loop SQNR from the fitted difference equations (estimate)",
    "sndr": "SNDR at -6 dBFS, 20 kHz (estimate)",
    "sndr_stretch": "SNDR at -6 dBFS, 20 kHz, stretch (estimate)",
    "agreement_quarter": "Model against transistors at 1/4 of full scale",
    "agreement_half": "Model against transistors at 1/2 of full scale",
    "agreement_three_quarter": "Model against transistors at 3/4 of full scale",
    "logic_bench": "Logic bench failures",
    "logic_reset": "Reset test unknown outputs",
    "flow_violations": "OpenROAD flow violations",
    "flow_setup_slack": "OpenROAD setup slack",
    "flow_hold_slack": "OpenROAD hold slack",
}

# Name the netlist of each bench here, because signoff's values.csv labels every row of a models
# configuration 'schematic' even where the run simulates integrator1's extraction.
SOURCES = {
    "lysdelta": {
        "modulator": "extracted integrator1, other blocks schematic",
        "integrators": "extracted integrator1, schematic integrator2",
        "settling": "extracted integrator1, schematic integrator2",
        "loop": "extracted integrator1, other blocks schematic",
        "calibration": "schematic",
        "model": "model",
        "logic": "logic and model",
        "flow": "logic",
    },
    "integrator1": {
        "integrators": "extracted integrator1",
    },
}
AGREEMENT = "model against extracted integrator1"
STATUS = {"pass": "met", "fail": "**unmet**", "stretch met": "met (stretch, gates nothing)",
          "stretch missed": "missed (stretch, gates nothing)"}


class ReportError(ValueError):
    """A report, configuration or datasheet that is missing or cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool = False
    samples: int = 0
    values: dict = field(default_factory=dict)
    worst: float | None = None
    status: str | None = None
    text: str = ""


def load_config(path, root=ROOT):
    """Corners and [[spec]] rows of a signoff configuration, with its includes."""
    path = Path(root) / path
    if not path.is_file():
        raise ReportError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    corners, specs = [], []
    if "include" in config:
        corners, specs = load_config(config["include"], root)
    corners += [corner["name"] for corner in config.get("corner", [])]
    specs += config.get("spec", [])
    return corners, specs


def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise ReportError(f"{path}: no verdict or checks")
    return report


def load_values(path):
    """{(row, where): value} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such values file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{path}: unexpected header {header}")
        for number, line in enumerate(reader, 2):
            if len(line) != 5:
                raise ReportError(f"{path}:{number}: {len(line)} fields, expected 5")
            try:
                value = float(line[2])
            except ValueError:
                raise ReportError(f"{path}:{number}: value {line[2]!r} is not a number") from None
            values[(line[0], line[1])] = value
    return values


def corner_of(where, corners):
    """The corner that a values.csv location names, as its first word."""
    head = re.split(r"[^A-Za-z0-9_]", where, maxsplit=1)[0]
    return head if head in corners else None


def worst(values, low, high):
    """The value nearest to failing: the highest against a maximum, the lowest against a minimum."""
    if not values:
        return None
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return max(values, key=lambda value: max(value - high, low - value))


def collect(config, report, values, root=ROOT):
    """Rows of a configuration with their per-corner values and the report's status for each."""
    corners, specs = load_config(config, root)
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
    notes = report["checks"].get("spec", {}).get("notes", [])
    figures = report.get("figures", {})
    rows = []
    for spec in specs:
        row = Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                  spec.get("corners", corners), bool(spec.get("stretch")), int(spec.get("samples", 0)))
        found = {}
        for (name, where), value in values.items():
            if name != row.name:
                continue
            corner = corner_of(where, corners)
            if corner is None:
                raise ReportError(f"row {name} has a value at {where!r}, which names no corner of {config}")
            found.setdefault(corner, []).append(value)
        row.values = {corner: worst(found[corner], row.low, row.high) for corner in found}
        item = items.get(row.name)
        if item is not None:
            row.status = item.get("status")
            row.text = item.get("text", "")
        elif row.stretch:
            # A stretch row gates nothing, so the report gives it a note and no item.
            said = [note for note in notes if re.match(rf"stretch row {re.escape(row.name)}, (met|missed)\b", note)]
            if len(said) == 1:
                row.status = "stretch met" if said[0].startswith(f"stretch row {row.name}, met") else "stretch missed"
                row.text = said[0]
        value = figures.get(f"spec.{row.name}")
        if isinstance(value, (int, float)) and math.isfinite(value):
            row.worst = float(value)
        rows.append(row)
    return corners, rows


def source_of(name, row):
    bench = row.figure.split(".")[0]
    if row.name.startswith("agreement"):
        return AGREEMENT
    try:
        return SOURCES[name][bench]
    except KeyError:
        raise ReportError(f"no source is known for bench {bench} of {name}") from None


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts) + (" (stretch)" if row.stretch else "")


def margin(row):
    """Distance from the worst measured value to the limit, positive on the passing side."""
    value = row.worst
    if value is None and row.values:
        value = worst(list(row.values.values()), row.low, row.high)
    if value is None:
        return None
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def margin_text(row):
    value = margin(row)
    return "" if value is None else f"{value:.3g}"


def status_text(row):
    if row.status is None:
        return "not measured"
    if row.worst is None and not row.values:
        return "not measured" + (", **unmet**" if row.status == "fail" else "")
    return STATUS.get(row.status, row.status)


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:,.0f}"


def spec_table(name, corners, rows):
    lines = [f"| Row | Limit | Unit | Source | {' | '.join(corners)} | Margin | Status |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        cells = []
        for corner in corners:
            if corner not in row.corners:
                cells.append("")
            elif corner in row.values:
                cells.append(number(row.values[corner]))
            else:
                cells.append("not measured")
        label = LABELS.get(row.name, row.name)
        if row.samples:
            label += f" ({row.samples} seeds)"
        lines.append(f"| {label} | {limit_text(row)} | {row.unit} | {source_of(name, row)} | "
                     f"{' | '.join(cells)} | {margin_text(row)} | {status_text(row)} |")
    return lines


def check_table(reports):
    lines = ["| Configuration | Check | Status | Result |", "|---|---|---|---|"]
    for name, report in reports.items():
        for check, body in report["checks"].items():
            items = body.get("items", [])
            passed = sum(item.get("status") == "pass" for item in items)
            lines.append(f"| {name} | {check} | {body.get('status', 'no status')} | "
                         f"{passed} of {len(items)} items passed |")
        for check in report.get("not_run", []):
            lines.append(f"| {name} | {check} | not run | |")
    return lines


def area_lines(reports):
    lines = []
    for name, report in reports.items():
        for key, value in sorted(report.get("figures", {}).items()):
            if key.endswith("area_um2") and isinstance(value, (int, float)):
                lines.append(f"| {key} | {value:,.0f} | layout, signoff/{name}.toml |")
    return lines


def head_commit(root=ROOT):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise ReportError(f"no commit at {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def generate(runs, run_name, commit, root=ROOT):
    """Markdown of the figure tables from {configuration: run folder}, the run's name and the commit."""
    reports, sections = {}, []
    for config, folder in runs.items():
        folder = Path(folder)
        name = Path(config).stem
        report = load_report(folder / "report.json")
        reports[name] = report
        corners, rows = collect(config, report, load_values(folder / "spec/values.csv"), root)
        sections.append((name, config, report, corners, rows))

    lines = [f"Generated by `python3 -m lysdelta.datasheet` on commit {commit} from the reports of "
             f"{run_name}. Edit the generator, not these tables. A row that the report does not hold "
             "is shown as not measured. Each corner's cell is that corner's worst value.", ""]
    for name, config, report, corners, rows in sections:
        lines += [f"### {config}", "", f"Verdict: `SIGNOFF {report['verdict']}`.", ""]
        lines += spec_table(name, corners, rows) + [""]
    lines += ["### Checks", ""] + check_table(reports) + [""]
    areas = area_lines(reports)
    if areas:
        lines += ["### Area", "", "| Figure | um² | Source |", "|---|---|---|"] + areas + [""]
    return "\n".join(lines)


def replace_between_markers(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ReportError("the datasheet must hold each marker once, begin before end")
    start = text.index(BEGIN) + len(BEGIN)
    return text[:start] + "\n" + body.rstrip("\n") + "\n" + text[text.index(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's figure tables from finished signoff runs.")
    parser.add_argument("--run", required=True, help="the run that made the reports, for example 'CI run of commit abc1234'")
    parser.add_argument("--lysdelta", default=ROOT / "build/signoff/lysdelta", type=Path)
    parser.add_argument("--integrator1", default=ROOT / "build/signoff/integrator1", type=Path)
    parser.add_argument("--datasheet", default=ROOT / "doc/datasheet.md", type=Path)
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.lysdelta} and {args.integrator1}", flush=True)
        body = generate({CONFIGS[0]: args.lysdelta, CONFIGS[1]: args.integrator1}, args.run, head_commit())
        text = replace_between_markers(args.datasheet.read_text(), body)
    except (ReportError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    print(f"wrote the figure tables of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
