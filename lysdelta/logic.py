"""Search logic benches in Icarus."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from lysdelta.measure import MeasureError
from lysdelta.report import print_figures

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lysdelta_cal.sv"
BENCHES = {
    "search": ROOT / "benches" / "logic" / "search_bench.sv",
    "reset": ROOT / "benches" / "logic" / "reset_bench.sv",
}


def count(log, name):
    """The one count that a bench printed as 'name = N'."""
    lines = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
    if len(lines) != 1:
        raise MeasureError(f"expected one '{name} = N' line, found {len(lines)}")
    if not re.fullmatch(r"\d+", lines[0].strip()):
        raise MeasureError(f"{name} is not a count: {lines[0]}")
    return int(lines[0])


def search_figures(log):
    """Tests and failures of the search bench, which must have run to its end."""
    tests = count(log, "tests")
    failures = count(log, "failures")
    if tests == 0:
        raise MeasureError("the search bench ran no test")
    if failures > tests:
        raise MeasureError(f"{failures} failures in {tests} tests")
    listed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if listed != failures:
        raise MeasureError(f"{listed} FAIL lines for {failures} failures")
    return {"failures": failures, "tests": tests}


def reset_figures(log):
    """Unknown outputs of the reset test and the number of samples it took."""
    samples = count(log, "samples")
    unknown = count(log, "unknown_outputs")
    if samples == 0:
        raise MeasureError("the reset test took no sample")
    listed = len(re.findall(r"^UNKNOWN ", log, re.MULTILINE))
    if listed != unknown:
        raise MeasureError(f"{listed} UNKNOWN lines for {unknown} unknown outputs")
    return {"unknown_outputs": unknown, "reset_samples": samples}


def simulate(name, workdir, design=None):
    """Compile one bench with the search RTL, or with the design files given, run it and return its log."""
    image = workdir / f"{name}.vvp"
    log = workdir / f"{name}.log"
    sources = [str(path) for path in design] if design else ["-Wall", str(RTL)]
    print(f"logic: compiling the {name} bench", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(BENCHES[name])],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the {name} bench:\n{compiled.stderr}")
    print(f"logic: running the {name} bench", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode} on the {name} bench, log {log}")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(f"logic: {line}", file=sys.stderr)
    return result.stdout


def figures(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    workdir.mkdir(parents=True, exist_ok=True)
    result = search_figures(simulate("search", workdir))
    result.update(reset_figures(simulate("reset", workdir)))
    return result


def main():
    base = os.environ.get("SIGNOFF_DIR")
    workdir = Path(base) / "logic" if base else ROOT / "build" / "logic"
    status = print_figures("logic", lambda: figures(workdir.resolve()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic CPU time {(usage.ru_utime + usage.ru_stime):.1f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
