"""Figures of the first integrator settling bench."""

import argparse
import os
import sys
from pathlib import Path

from lysdelta.integrators import read_parameters
from lysdelta.measure import MeasureError, first_crossing, line_value, sample, settling_error_mv, worst
from lysdelta.report import print_figures
from lysdelta.waves import read_wrdata

NAMES = ["done", "p1", "p2", "out1"]
PARAMETERS = ["t_cycle", "v_half", "t_hold_up", "t_hold_down"]
LOOK_BACK = 30e-9
TRIP_LEAD = 0.3e-9
ERROR_AT = 16e-9
LINE_FIRST = 60e-9
LINE_SECOND = 100e-9
STEP_MIN_MV = 150.0
STEP_MAX_MV = 250.0


def step_figures(waves, direction, hold, done_rise, parameters):
    """Step and settling error of the held P2 that starts near hold."""
    half = parameters["v_half"]
    time, out = waves["out1"]

    # find the held P2 and the end of the P1 before it
    look = hold - LOOK_BACK
    p1_fall = first_crossing(*waves["p1"], half, -1, after=look)
    p2_rise = first_crossing(*waves["p2"], half, 1, after=look)
    cycles = (p2_rise - done_rise) / parameters["t_cycle"]
    print(f"step {direction}: held P2 rises at {p2_rise:.6g} s, {cycles:.3g} cycles after DONE")

    # read the output at the trip point, at 16 ns and on the settled line
    trip = float(sample(time, out, p1_fall - TRIP_LEAD)[0])
    settled = line_value(time, out, p2_rise + LINE_FIRST, p2_rise + LINE_SECOND, p2_rise + ERROR_AT)
    step_mv = 1e3 * (settled - trip)
    error_mv = settling_error_mv(time, out, p2_rise + ERROR_AT, settled)
    print(f"step {direction}: {step_mv:.4g} mV, error {error_mv:.4g} mV")
    return step_mv, error_mv


def figures(waves, parameters):
    """Return the bench's figures from its waveforms and timing."""
    done_rise = first_crossing(*waves["done"], parameters["v_half"], 1)
    print(f"DONE at {done_rise:.6g} s")

    # measure each held P2, up first
    result = {}
    problems = []
    for direction in ("up", "down"):
        step_mv, error_mv = step_figures(waves, direction, parameters[f"t_hold_{direction}"],
                                         done_rise, parameters)
        if not STEP_MIN_MV <= abs(step_mv) <= STEP_MAX_MV:
            problems.append(f"the held P2 of the step {direction} carried {step_mv:.4g} mV, "
                            f"not a step of {STEP_MIN_MV:g} to {STEP_MAX_MV:g} mV")
        result[f"step_{direction}_mv"] = step_mv
        result[f"error_{direction}_mv"] = error_mv
    if problems:
        raise MeasureError(" and ".join(problems))

    # keep the worse of the two steps
    order = ["step_up_mv", "step_down_mv", "error_up_mv", "error_down_mv"]
    chosen = {name: result[name] for name in order}
    chosen["error_mv"] = worst([result["error_up_mv"], result["error_down_mv"]], "max")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding settling.dat and settling.par (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    return print_figures("settling", lambda: figures(
        read_wrdata(folder / "settling.dat", NAMES),
        read_parameters(folder / "settling.par", PARAMETERS)))


if __name__ == "__main__":
    sys.exit(main())
