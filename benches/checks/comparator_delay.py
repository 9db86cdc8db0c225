#!/usr/bin/env python3
"""Comparator delay, kickback and offset check."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
DELAY_FIGURES = [f"delay_{edge}_cm{cm}_ps" for cm in ("lo", "hi") for edge in ("rise", "fall")]
KICK_FIGURES = [f"kick_{side}_{when}_cm{cm}_fc" for cm in ("lo", "hi") for when in ("lead", "end")
                for side in ("inp", "inn")]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def prepare(run, corner, deck, common_modes, seed=None, cell="comparator"):
    """Write one run folder with its corner header, netlist and deck."""
    mos, cap, vdd, temp = CORNERS[corner]
    if seed is not None:
        mos += "_mismatch"
    run.mkdir(parents=True, exist_ok=True)
    (run / "corner.inc").write_text(
        f"* corner {corner}\n"
        f".lib {MODELS}/cornerMOSlv.lib {mos}\n"
        f".lib {MODELS}/cornerCAP.lib {cap}\n"
        f".param vdd={vdd}\n"
        f".param cm_lo={common_modes[0]} cm_hi={common_modes[1]}\n"
        f".temp {temp}\n"
        ".option num_threads=1 method=gear reltol=1e-4\n"
        + (f".option seed={seed}\n" if seed is not None else ""))
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run)
    netlist = (ROOT / f"build/xschem/{cell}.spice").read_text()
    # wrap another cell under the name the decks instantiate
    if cell != "comparator":
        netlist += ("\n.subckt comparator VDD VSS INP INN CLK LE OUT OUTB\n"
                    f"xcell VDD VSS INP INN CLK LE OUT OUTB {cell}\n.ends comparator\n")
    (run / "comparator.spice").write_text(netlist)
    shutil.copy(ROOT / "benches/checks" / deck, run)


def simulate(run, deck):
    """Run ngspice in the folder and return its printed figures."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, env=env, capture_output=True, text=True)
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


def delay(corners, common_modes, base, cell):
    rows = {}
    for corner in corners:
        print(f"delay and kickback at {corner}, common mode {common_modes[0]} and {common_modes[1]} V ...",
              flush=True)
        run = base / "delay" / corner
        prepare(run, corner, "comparator_delay.sp", common_modes, cell=cell)
        figures = simulate(run, "comparator_delay.sp")
        extra = ["le_to_out_ps", "out_before_le_v", "power_uw", "idle_current_na"]
        missing = [name for name in DELAY_FIGURES + KICK_FIGURES + extra if name not in figures]
        if missing:
            raise RuntimeError(f"{corner}: figures missing: {', '.join(missing)}")
        rows[corner] = figures
        for name in DELAY_FIGURES + KICK_FIGURES + extra:
            print(f"  {corner} {name} = {figures[name]:.4g}", flush=True)
    return rows


def offset(corner, samples, common_modes, base, cell):
    def one(seed):
        run = base / "offset" / corner / f"seed{seed}"
        prepare(run, corner, "comparator_delay.offset.sp", common_modes, seed, cell)
        figures = simulate(run, "comparator_delay.offset.sp")
        values = tuple(figures[f"offset_cm{cm}_mv"] for cm in ("lo", "hi"))
        text = ["beyond 15 mV" if abs(value) > 15 else f"{value:+.3f} mV" for value in values]
        print(f"  {corner} seed {seed}: offset {text[0]} at {common_modes[0]} V, {text[1]} at {common_modes[1]} V",
              flush=True)
        return values

    print(f"offset at {corner} over {samples} mismatch samples ...", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(one, range(1, samples + 1)))
    # A sample beyond the staircase has no figure, so the sigma of the others is a lower bound.
    for index, cm in enumerate(("lo", "hi")):
        column = [value[index] for value in values if abs(value[index]) <= 15]
        print(f"{corner}_offset_beyond_staircase_cm{cm} = {len(values) - len(column)}")
        if len(column) > 1:
            print(f"{corner}_offset_mean_cm{cm}_mv = {statistics.mean(column):.3f}")
            print(f"{corner}_offset_sigma_cm{cm}_mv = {statistics.stdev(column):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--cm", default="0.45,0.55", help="low and high input common mode (V)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples (seeds 1 to N) for the offset")
    parser.add_argument("--offset-corners", default="tt")
    parser.add_argument("--cell", default="comparator", help="comparator or refcomparator")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    base = Path(args.out or ROOT / "build/checks" / args.cell)
    common_modes = [float(value) for value in args.cm.split(",")]
    if len(common_modes) != 2:
        raise RuntimeError("--cm takes two common modes")
    if args.corners:
        rows = delay(args.corners.split(","), common_modes, base, args.cell)
        worst = max(max(row[name] for name in DELAY_FIGURES) for row in rows.values())
        kick = max(max(abs(row[name]) for name in KICK_FIGURES) for row in rows.values())
        print(f"delay_worst_ps = {worst:.0f}")
        print(f"kick_worst_fc = {kick:.2f}")
    if args.samples:
        for corner in args.offset_corners.split(","):
            offset(corner, args.samples, common_modes, base, args.cell)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
