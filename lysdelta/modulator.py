"""Figures of the whole-modulator bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lysdelta.measure import (MeasureError, crossings, density_error_pct, first_crossing,
                              mean_power_uw, sample, settle_time)
from lysdelta.report import print_figures
from lysdelta.waves import read_wrdata

NAMES = ["clk", "bs", "done", "p2", "supply_current", "vddl1", "vddl2", "vdd"]
SKIP_CYCLES = 20
TAIL_CYCLES = 20
WINDOW_CYCLES = 200
SETTLE_TOLERANCE = 2e-3
SETTLE_AVERAGE = 8
SAMPLE_LEAD = 1e-9


def figures(waves, supply, fraction):
    """Return the bench's figures from its waveforms."""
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
    window = edges[edges >= opening][:WINDOW_CYCLES + 1]
    if window.size < WINDOW_CYCLES + 1:
        raise MeasureError(f"only {window.size - 1} clock cycles after the supplies settled, "
                           f"{WINDOW_CYCLES} needed")

    # bitstream at the end of each P2
    levels = sample(*waves["bs"], window[1:] - SAMPLE_LEAD)
    bits = (levels > half).astype(int)
    result = {"quarter_density": float(bits.mean()),
              "quarter_error_pct": density_error_pct(bits, fraction),
              "window_start_us": (window[0] - ramp_end) * 1e6}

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fraction", type=float, required=True,
                        help="input as a fraction of full scale")
    parser.add_argument("--data", default=None, help="waveform file (default: in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    data = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "modulator.dat"
    return print_figures("modulator", lambda: figures(
        read_wrdata(data, NAMES), float(os.environ["SIGNOFF_VDD"]), args.fraction))


if __name__ == "__main__":
    sys.exit(main())
