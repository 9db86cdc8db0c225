"""Figures of the integrator bench."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lysdelta.measure import MeasureError, first_crossing, gain_db, overshoot_pct, plane_fit, sample
from lysdelta.report import print_figures
from lysdelta.waves import WaveError, read_wrdata

NAMES = ["done", "out1", "g1", "out2", "g2", "vddl1", "vddl2"]
PARAMETERS = ["t_cycle", "v_half", "t_hd2", "t_sq1", "t_sq2", "t_seg"]
SEGMENTS = 7
SEGMENT_LEAD = 1e-9
STEP_DELAY = 40e-9
STEP_WINDOW = 60e-9
STEP_BLANK = 0.5e-9
MIN_CYCLES_TO_HOLD = 0.5


def read_parameters(path, names):
    """Return {name: value} from a file of 'name = value' lines holding exactly the names given."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such parameter file")
    found = {}
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3 or fields[1] != "=":
                raise WaveError(f"{path}:{number}: not a 'name = value' line")
            name = fields[0].lower()
            if name not in names:
                raise WaveError(f"{path}:{number}: unexpected parameter {fields[0]}")
            if name in found:
                raise WaveError(f"{path}:{number}: {name} given twice")
            try:
                value = float(fields[2])
            except ValueError:
                raise WaveError(f"{path}:{number}: {fields[2]} is not a number") from None
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"{path}: missing {', '.join(missing)}")
    return found


def stage_figures(waves, stage, start, segment):
    """Gain, trip-point shift, offset and overshoot of one stage from its square wave at start."""
    out, gate, vddl = waves[f"out{stage}"], waves[f"g{stage}"], waves[f"vddl{stage}"]

    # fit over the ends of the flat segments
    ends = start + np.arange(SEGMENTS) * segment - SEGMENT_LEAD
    out_ends = sample(*out, ends)
    slope_out, slope_vddl = plane_fit(sample(*gate, ends), out_ends, sample(*vddl, ends))
    swing_mv = 1e3 * (out_ends.max() - out_ends.min())
    print(f"stage {stage}: OUT swing {swing_mv:.4g} mV, dG/dOUT {slope_out:.4g}, dG/dVDDL {slope_vddl:.4g}")

    # read the operating point against the auto-zeroed level
    before = start - SEGMENT_LEAD
    offset_mv = 1e3 * float(sample(*out, before)[0] - sample(*gate, before)[0])
    print(f"stage {stage}: OUT - G before the square wave {offset_mv:.4g} mV")

    # take the overshoot of the fast step beyond its final value
    step = start + (SEGMENTS - 1) * segment + STEP_DELAY
    initial, final = sample(*out, [step - SEGMENT_LEAD, step + STEP_WINDOW])
    overshoot = overshoot_pct(*out, step + STEP_BLANK, initial, final, stop=step + STEP_WINDOW)
    return {f"gain{stage}_db": gain_db(1.0, slope_out),
            f"overshoot{stage}_pct": overshoot,
            f"trip_vddl{stage}": slope_vddl,
            f"op_offset{stage}_mv": offset_mv}


def figures(waves, parameters):
    """Return the bench's figures from its waveforms and timing."""
    # check that the first hold comes after DONE
    done_rise = first_crossing(*waves["done"], parameters["v_half"], 1)
    cycles = (parameters["t_hd2"] - done_rise) / parameters["t_cycle"]
    print(f"DONE at {done_rise:.6g} s, first hold {cycles:.3g} cycles later")
    if cycles < MIN_CYCLES_TO_HOLD:
        raise MeasureError("DONE came too late for the first hold")

    # measure each stage, second first
    result = {}
    for stage in (2, 1):
        result.update(stage_figures(waves, stage, parameters[f"t_sq{stage}"], parameters["t_seg"]))
    order = ["gain1_db", "gain2_db", "overshoot1_pct", "overshoot2_pct",
             "trip_vddl1", "trip_vddl2", "op_offset1_mv", "op_offset2_mv"]
    return {name: result[name] for name in order}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding integrators.dat and integrators.par (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    return print_figures("integrators", lambda: figures(
        read_wrdata(folder / "integrators.dat", NAMES),
        read_parameters(folder / "integrators.par", PARAMETERS)))


if __name__ == "__main__":
    sys.exit(main())
