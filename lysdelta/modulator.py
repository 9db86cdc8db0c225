"""Figures of the whole-modulator bench."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from lysdelta.measure import (MeasureError, crossings, density_error_pct, first_crossing,
                              mean_power_uw, sample, settle_time)
from lysdelta.report import print_figures
from lysdelta.runs import Run, env, prepare
from lysdelta.waves import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/modulator.sp"
LEVELS = ROOT / "spice"
INPUTS = {"quarter": 0.25, "half": 0.5, "three_quarter": 0.75}

NAMES = ["clk", "bs", "done", "p2", "supply_current", "vddl1", "vddl2", "vdd"]
SKIP_CYCLES = 20
TAIL_CYCLES = 20
WINDOW_CYCLES = 200
SETTLE_TOLERANCE = 2e-3
SETTLE_AVERAGE = 8
SAMPLE_LEAD = 1e-9
# A run that stops on a too-small timestep is run again with the trapezoidal rule, because gear and
# the trapezoidal rule each stop at REFP on some whole-circuit decks, never on the same one so far.
TIMESTEP = re.compile(r"[Tt]imestep too small")
FALLBACK_METHOD = "trap"


def start_up(waves, supply):
    """Times of the ramp's end, DONE and the settled local supplies, the clock edges after the ramp,
    and the opening of the measurement window."""
    half = supply / 2
    time, vdd = waves["vdd"]
    ramp_end = first_crossing(time, vdd, (1 - 1e-6) * supply, 1)
    done_rise = first_crossing(*waves["done"], half, 1)

    # start-up from the supply ramp to DONE and settled local supplies
    edges = crossings(*waves["clk"], half, 1)
    edges = edges[edges > ramp_end]
    tail = edges[-TAIL_CYCLES:]
    if tail.size < TAIL_CYCLES or tail[0] <= done_rise:
        raise MeasureError(f"fewer than {TAIL_CYCLES} clock cycles after DONE")
    # Judge each supply by its mean over a few cycles, because its ripple follows the signal.
    ready = done_rise
    kernel = np.ones(SETTLE_AVERAGE) / SETTLE_AVERAGE
    for name in ("vddl1", "vddl2"):
        levels = np.convolve(sample(*waves[name], edges), kernel, mode="valid")
        final = float(np.median(levels[-TAIL_CYCLES:]))
        ready = max(ready, settle_time(edges[SETTLE_AVERAGE - 1:], levels, final, SETTLE_TOLERANCE))

    # open the measurement window once the supplies have settled
    after_done = edges[edges > done_rise]
    if after_done.size <= SKIP_CYCLES:
        raise MeasureError(f"only {after_done.size} clock cycles after DONE")
    opening = max(after_done[SKIP_CYCLES], ready)
    return ramp_end, done_rise, ready, edges, opening


def figures(waves, supply, fraction, label="quarter"):
    """Return the bench's figures from its waveforms, the density ones named after the input."""
    half = supply / 2
    ramp_end, done_rise, ready, edges, opening = start_up(waves, supply)
    window = edges[edges >= opening][:WINDOW_CYCLES + 1]
    if window.size < WINDOW_CYCLES + 1:
        raise MeasureError(f"only {window.size - 1} clock cycles after the supplies settled, "
                           f"{WINDOW_CYCLES} needed")

    # bitstream at the end of each P2
    levels = sample(*waves["bs"], window[1:] - SAMPLE_LEAD)
    bits = (levels > half).astype(int)
    result = {f"{label}_density": float(bits.mean()),
              f"{label}_error_pct": density_error_pct(bits, fraction),
              "window_start_us": (window[0] - ramp_end) * 1e6,
              "window_cycle": int(np.count_nonzero(edges[(edges > done_rise)] < window[0]))}

    # supply power over the window
    time, current = waves["supply_current"]
    result["power_uw"] = mean_power_uw(time, -current, supply, window[0], window[-1])

    result["ready_us"] = (ready - ramp_end) * 1e6

    # decision to P2 margin
    p2_rise = crossings(*waves["p2"], half, 1)
    p2_rise = p2_rise[(p2_rise > window[0]) & (p2_rise < window[-1])]
    bs_edges = np.sort(np.concatenate([crossings(*waves["bs"], half, 1),
                                       crossings(*waves["bs"], half, -1)]))
    margins = []
    for rise in p2_rise:
        before = bs_edges[(bs_edges < rise) & (bs_edges > rise - 0.5 / 25e6)]
        if before.size:
            margins.append(rise - before[-1])
    if not margins:
        raise MeasureError("the bitstream never changed before a P2 in the window")
    result["d_margin_ns"] = min(margins) * 1e9
    return result


def whole_circuit_deck(fraction, header, netlist, method=None):
    """The modulator deck at an input fraction, with the corner's header and netlist and the levels above the cells inlined."""
    title, body = DECK.read_text().split("\n", 1)
    body, count = re.subn(r"^\.param vin_fraction=\S+$", f".param vin_fraction={fraction}", body, flags=re.M)
    if count != 1:
        raise MeasureError(f"{DECK.name} must set vin_fraction on one .param line, found {count}")
    body, count = re.subn(r"^\.include \$ROOT/spice/(\S+)$",
                          lambda match: (LEVELS / match.group(1)).read_text(), body, flags=re.M)
    if count != 2:
        raise MeasureError(f"{DECK.name} must include the two levels above the cells, found {count}")
    body = body.replace("$ROOT", str(ROOT))
    method = f".option method={method}\n" if method else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{method}{body}"


def finish(runs, label, header, netlist):
    """Wait for one whole-circuit run, and run its deck again with the fallback method if it stopped on a too-small timestep."""
    try:
        runs[label].wait()
        return
    except MeasureError:
        log = runs[label].log
        if not log.is_file() or not TIMESTEP.search(log.read_text(errors="replace")):
            raise

    # keep the stopped run's log, then run the deck again
    log.rename(log.with_name("modulator.gear.log"))
    print(f"whole circuit at {INPUTS[label]} of full scale stopped on a too-small timestep; "
          f"running it again with method={FALLBACK_METHOD}", file=sys.stderr, flush=True)
    deck = whole_circuit_deck(INPUTS[label], header, netlist, FALLBACK_METHOD)
    runs[label] = Run(deck, log.parent, "modulator.sp")
    runs[label].wait()


def whole_circuit(workdir, supply):
    """Run the whole circuit at every input side by side, and the model at the same inputs and windows."""
    from lysdelta import model

    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    runs = {}
    try:
        for label, fraction in INPUTS.items():
            folder = prepare(workdir / label)
            print(f"starting the whole circuit at {fraction} of full scale", file=sys.stderr, flush=True)
            runs[label] = Run(whole_circuit_deck(fraction, header, netlist), folder, "modulator.sp")

        # take the model's parameters from its own block runs while the whole circuit runs
        parameters = model.block_parameters(prepare(workdir / "model"))
        for label in INPUTS:
            finish(runs, label, header, netlist)
            print(f"whole circuit at {INPUTS[label]} of full scale finished", file=sys.stderr, flush=True)
    finally:
        for run in runs.values():
            run.stop()

    # figures of each input, and the model over the same window
    result = {}
    for label, fraction in INPUTS.items():
        waves = read_wrdata(workdir / label / "modulator.dat", NAMES)
        found = figures(waves, supply, fraction, label)
        if label == "quarter":
            result.update(found)
        else:
            result[f"{label}_density"] = found[f"{label}_density"]
            result[f"{label}_error_pct"] = found[f"{label}_error_pct"]
            result[f"{label}_window_cycle"] = found["window_cycle"]
        opening = found["window_cycle"]
        estimate = model.run_model(parameters, workdir / "model", fraction=fraction,
                                   cycles=opening + WINDOW_CYCLES + SKIP_CYCLES, name=f"model_{label}")
        density = model.window_density(estimate, opening, WINDOW_CYCLES)
        result[f"model_{label}_density"] = density
        result[f"agreement_{label}_pct"] = abs(density - found[f"{label}_density"]) * 100
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fraction", type=float, default=None,
                        help="read one finished run at this input fraction instead of running the bench")
    parser.add_argument("--data", default=None, help="waveform file of that run (default: in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.fraction is not None:
        data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "modulator.dat"
        return print_figures("modulator", lambda: figures(
            read_wrdata(data, NAMES), float(os.environ["SIGNOFF_VDD"]), args.fraction))
    status = print_figures("modulator", lambda: whole_circuit(
        Path(env("SIGNOFF_DIR")), float(env("SIGNOFF_VDD"))))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {(usage.ru_utime + usage.ru_stime) / 60:.2f} min", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
