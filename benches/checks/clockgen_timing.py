#!/usr/bin/env python3
"""Clock generator timing check at the three corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": ("mos_tt", "cap_typ", 1.2, 27),
    "slow": ("mos_ss", "cap_wcs", 1.14, 0),
    "fast": ("mos_ff", "cap_bcs", 1.26, 85),
    "fast_low": ("mos_ff", "cap_bcs", 1.14, 85),
    "fast_cold": ("mos_ff", "cap_bcs", 1.26, 0),
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")

# budget per figure: lowest and highest value
BUDGET = {
    "width_p1_ns": (17, None),
    "width_p2_ns": (17, None),
    "gap12_min_ns": (1, 2.5),
    "gap12_max_ns": (1, 2.5),
    "gap21_min_ns": (1, 2.5),
    "gap21_max_ns": (1, 2.5),
    "lead_p1e_ns": (0.3, None),
    "lead_p2e_ns": (0.3, None),
    "qclk_lead_ns": (1, 2),
    "edge_max_ns": (None, 0.3),
}
REPORTED = ["width_p1e_ns", "width_p2e_ns", "qclk_fall_after_p2_ns", "skew_p1_ns", "skew_p1_fall_ns",
            "skew_p1e_ns", "power_uw"]
LOGIC = {
    "cp1_p1_done_low": 1, "cp1_p1_done_high": 0, "cp2_p2_done_low": 1, "cp2_p2_done_high": 0,
    "cclk_cen_high": 1, "cclk_cen_low": 0,
}


def prepare(run, corner):
    mos, cap, vdd, temp = CORNERS[corner]
    run.mkdir(parents=True, exist_ok=True)
    (run / "corner.inc").write_text(
        f"* corner {corner}\n"
        f".lib {MODELS}/cornerMOSlv.lib {mos}\n"
        f".lib {MODELS}/cornerCAP.lib {cap}\n"
        f".param vdd={vdd}\n"
        f".temp {temp}\n"
        ".option num_threads=1 method=gear reltol=1e-4\n")
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    for cell in ("clockgen", "comparator"):
        shutil.copy(ROOT / f"build/xschem/{cell}.spice", run)
    shutil.copy(ROOT / "benches/checks/clockgen_timing.sp", run)
    return vdd


def simulate(run):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "clockgen_timing.sp"], cwd=run, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0 or "failed!" in log or re.search(r"^Error", log, re.M):
        raise RuntimeError(f"ngspice failed in {run}, see run.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--out", default=str(ROOT / "build/checks/clockgen"))
    args = parser.parse_args()
    unmet = []
    for corner in args.corners.split(","):
        print(f"clock generator at {corner} ...", flush=True)
        run = Path(args.out) / corner
        vdd = prepare(run, corner)
        figures = simulate(run)
        missing = [name for name in list(BUDGET) + REPORTED + list(LOGIC) if name not in figures]
        if missing:
            raise RuntimeError(f"{corner}: figures missing: {', '.join(missing)}")
        for name, (low, high) in BUDGET.items():
            value = figures[name]
            met = (low is None or value >= low) and (high is None or value <= high)
            print(f"  {corner} {name} = {value:.3f} {'met' if met else 'UNMET'}", flush=True)
            if not met:
                unmet.append(f"{corner} {name}")
        for name in REPORTED:
            print(f"  {corner} {name} = {figures[name]:.3f}", flush=True)
        for name, level in LOGIC.items():
            correct = (figures[name] > 0.9 * vdd) if level else (figures[name] < 0.1 * vdd)
            print(f"  {corner} {name} = {figures[name]:.3f} {'met' if correct else 'UNMET'}", flush=True)
            if not correct:
                unmet.append(f"{corner} {name}")
    print("unmet: " + (", ".join(unmet) if unmet else "none"))
    return 1 if unmet else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
