#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges."""

import argparse
import importlib.util
import os
import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/checks/crossings.toml"
OUT = ROOT / "build/crossings"

# corner name in crossings.toml: process, supply, temperature, passives
CROSSINGS = {
    "ss_cold_high": ("ss", 1.26, 0, "wcs"),
    "ss_hot_low": ("ss", 1.14, 85, "wcs"),
    "ff_hot_low": ("ff", 1.14, 85, "bcs"),
    "ff_cold_high": ("ff", 1.26, 0, "bcs"),
    "ff_passives_wcs": ("ff", 1.26, 85, "wcs"),
    "ss_passives_bcs": ("ss", 1.14, 0, "bcs"),
}
SIGNOFF_BENCHES = ["integrators", "settling", "calibration"]
CHECKS = ["comparator", "clockgen"]

# judged figures: lowest and highest value
LIMITS = {
    "integrators": {"gain1_db": (36, None), "gain2_db": (36, None),
                    "overshoot1_pct": (None, 5), "overshoot2_pct": (None, 5)},
    "settling": {"error_mv": (None, 1)},
    "calibration": {"cycles": (None, 64), "current_error_pct": (None, 25)},
    "comparator": {"delay_worst_ps": (None, 1000), "kick_worst_fc": (None, 2)},
}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def load(name):
    path = ROOT / "benches/checks" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def add_corner(module, crossing):
    process, vdd, temp, passives = CROSSINGS[crossing]
    module.CORNERS[crossing] = (f"mos_{process}", f"cap_{passives}", vdd, temp)


def check_comparator(crossing):
    """Delay and kick of the comparator check at one crossing, printed as figures."""
    module = load("comparator_delay")
    add_corner(module, crossing)
    rows = module.delay([crossing], [0.45, 0.55], OUT / "comparator")
    row = rows[crossing]
    print(f"delay_worst_ps = {max(row[name] for name in module.DELAY_FIGURES):.0f}")
    print(f"kick_worst_fc = {max(abs(row[name]) for name in module.KICK_FIGURES):.3f}")


def check_clockgen(crossing):
    """Clock generator timing at one crossing, judged against the check's own budget."""
    module = load("clockgen_timing")
    add_corner(module, crossing)
    run = OUT / "clockgen" / crossing
    vdd = module.prepare(run, crossing)
    figures = module.simulate(run)
    names = list(module.BUDGET) + module.REPORTED + list(module.LOGIC)
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"figures missing: {', '.join(missing)}")
    unmet = []
    for name, (low, high) in module.BUDGET.items():
        value = figures[name]
        print(f"{name} = {value:.3f}")
        if (low is not None and value < low) or (high is not None and value > high):
            unmet.append(name)
    for name in module.REPORTED:
        print(f"{name} = {figures[name]:.3f}")
    for name, level in module.LOGIC.items():
        correct = (figures[name] > 0.9 * vdd) if level else (figures[name] < 0.1 * vdd)
        if not correct:
            unmet.append(name)
    print(f"logic_levels_wrong = {sum(1 for name in unmet if name in module.LOGIC)}")
    print(f"clockgen_unmet = {len(unmet)}")
    if unmet:
        print("unmet: " + ", ".join(unmet))


def command(block, crossing, lane):
    if block in SIGNOFF_BENCHES:
        return ["signoff", "sim", CONFIG, block, "--corner", crossing, "--samples", "0", "-D", f"lane={lane}"]
    return [sys.executable, "-B", str(Path(__file__).resolve()), "--one", block, crossing]


def run_job(block, crossing, lane, keep):
    """Run one block at one crossing and return its figures, CPU seconds and exit code."""
    log = OUT / f"{block}.{crossing}.log"
    record = OUT / f"{block}.{crossing}.cpu"

    # reuse a finished run
    if keep and record.exists() and log.exists():
        cpu, code = record.read_text().split()
        return parse(log.read_text(), f"{block} {crossing}: "), float(cpu), int(code)

    with open(log, "w") as handle:
        process = subprocess.Popen(command(block, crossing, lane), cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    record.write_text(f"{cpu:.1f} {process.returncode}\n")
    return parse(log.read_text(), f"{block} {crossing}: "), cpu, process.returncode


def parse(text, prefix):
    """Read 'name = value' lines, or the 'name=value, ...' line that signoff sim prints for a run."""
    figures = {}
    for line in text.splitlines():
        if line.startswith(prefix):
            # skip the error lines that signoff sim prints with the same prefix
            items = line[len(prefix):].split(", ")
            if not all(re.fullmatch(r"[a-z][a-z0-9_]*=[-+0-9.eE.]+|[a-z][a-z0-9_]*=nan", item.strip())
                       for item in items):
                continue
            for item in items:
                name, _, value = item.partition("=")
                # a range (low..high) keeps its high end
                figures[name.strip()] = float(value.split("..")[-1])
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def judge(block, figures, code):
    """Return the list of misses, where a missing figure or a failed run is a miss."""
    misses = []
    if code != 0:
        misses.append(f"exit code {code}")
    if block == "clockgen":
        limits = {"clockgen_unmet": (None, 0), "logic_levels_wrong": (None, 0)}
    else:
        limits = LIMITS[block]
    for name, (low, high) in limits.items():
        if name not in figures:
            misses.append(f"{name} missing")
            continue
        value = figures[name]
        if value != value or (low is not None and value < low) or (high is not None and value > high):
            misses.append(f"{name} = {value:g}")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", default=",".join(SIGNOFF_BENCHES + CHECKS))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="simulations side by side, one thread each")
    parser.add_argument("--keep", action="store_true", help="reuse the runs already finished in build/crossings")
    parser.add_argument("--one", nargs=2, metavar=("BLOCK", "CROSSING"), help=argparse.SUPPRESS)
    args = parser.parse_args()

    # run one check in this process
    if args.one:
        block, crossing = args.one
        {"comparator": check_comparator, "clockgen": check_clockgen}[block](crossing)
        return 0

    # queue the longest benches first
    OUT.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "xschem", "spice", "rtl", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    print(f"circuits at commit {commit}{' with local changes' if dirty else ''}", flush=True)
    jobs = queue.Queue()
    for block in args.blocks.split(","):
        for crossing in args.crossings.split(","):
            if crossing not in CROSSINGS or block not in SIGNOFF_BENCHES + CHECKS:
                raise RuntimeError(f"unknown block or crossing: {block} {crossing}")
            jobs.put((block, crossing))
    cases = list(jobs.queue)
    results = {}

    # work through the queue, each worker in its own signoff folder
    def worker(lane):
        while True:
            try:
                block, crossing = jobs.get_nowait()
            except queue.Empty:
                return
            print(f"{block} at {crossing} ...", flush=True)
            start = time.time()
            # count a crashed case as a miss
            try:
                figures, cpu, code = run_job(block, crossing, lane, args.keep)
                misses = judge(block, figures, code)
            except Exception as error:
                figures, cpu, misses = {}, 0.0, [f"the case crashed: {error}"]
            results[(block, crossing)] = (figures, cpu, misses)
            verdict = "met" if not misses else "MISSED: " + "; ".join(misses)
            print(f"  {block} at {crossing}: {verdict} ({cpu:.0f} s CPU, {time.time() - start:.0f} s wall)",
                  flush=True)

    threads = [threading.Thread(target=worker, args=(chr(ord("a") + index),)) for index in range(args.jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # print the table
    print("\nblock | crossing | figures | CPU s | verdict")
    total = 0.0
    for (block, crossing), (figures, cpu, misses) in sorted(results.items()):
        total += cpu
        names = LIMITS.get(block, {"clockgen_unmet": None, "gap12_min_ns": None, "qclk_lead_ns": None})
        text = ", ".join(f"{name} {figures[name]:.4g}" for name in names if name in figures)
        print(f"{block} | {crossing} | {text} | {cpu:.0f} | {'met' if not misses else 'missed: ' + '; '.join(misses)}")
    print(f"cpu_total_s = {total:.0f}")
    missed = sum(1 for _, _, misses in results.values() if misses)
    missed += len(cases) - len(results)
    print(f"cases_missed = {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
