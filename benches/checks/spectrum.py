#!/usr/bin/env python3
"""Transistor spectrum of the whole modulator."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lysdelta.measure import MeasureError  # noqa: E402
from lysdelta.spectrum import bitstream_tone_spectrum  # noqa: E402
from lysdelta.tone_record import (CYCLES, NAMES, PERIODS, RATE, cycle_bits, input_tone,  # noqa: E402
                                  summary, write_spectra, write_spectrum)
from lysdelta.waves import WaveError, read_wrdata  # noqa: E402

DATA = ROOT / "build/signoff/spectrum/spec/spectrum/fast/spectrum.dat"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, HD2, HD3 and the in-band spectrum of a finished spectrum run.")
    parser.add_argument("data", nargs="?", default=DATA, type=Path, help=f"waveform file (default {DATA})")
    parser.add_argument("--label", default="fast", help="corner named in the CSV's file name")
    parser.add_argument("--out", default=ROOT / "build", type=Path, help="folder for the CSV")
    parser.add_argument("--model", type=Path, default=None,
                        help="parameter file of the model bench at the same corner (model.par); the model then "
                             "runs the same tone from DONE and its spectrum is written beside the transistors'")
    parser.add_argument("--start", type=int, default=None,
                        help="first cycle of the record, counted from the first cycle after DONE "
                             "(default: where the modulator bench's window opens)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"record length in cycles (default {CYCLES})")
    parser.add_argument("--periods", type=int, default=PERIODS, help=f"tone periods in the record (default {PERIODS})")
    args = parser.parse_args(argv)

    try:
        # read the run and sample its decisions
        print(f"reading {args.data}", flush=True)
        waves = read_wrdata(args.data, NAMES)
        time, vdd = waves["vdd"]
        supply = float(vdd[time >= 0.9 * time[-1]].mean())
        bits, edges, opening = cycle_bits(waves, supply)
        print(f"{bits.size} cycles after DONE, the modulator bench's window opens at cycle {opening} "
              f"({edges[opening] * 1e6:.3f} us) with VDD {supply:.3f} V", flush=True)
        if args.start is not None:
            opening = args.start
            print(f"the record starts at cycle {opening} as asked", flush=True)

        # check the input and measure the bitstream
        level = input_tone(waves, edges, opening, args.periods, args.cycles)
        print(f"input: {args.periods} periods in {args.cycles} cycles at {level:.2f} dBFS", flush=True)
        spectrum = bitstream_tone_spectrum(bits, args.periods, args.cycles, opening, RATE)
    except (MeasureError, WaveError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    # run the model on the same tone and record
    if args.model is not None:
        from lysdelta.model import read_parameters, run_model
        try:
            print(f"running the model with the parameters of {args.model}", flush=True)
            args.out.mkdir(parents=True, exist_ok=True)
            estimate = run_model(read_parameters(args.model), args.out, tone=(args.periods * RATE / args.cycles, 0.5),
                                 cycles=opening + args.cycles + 64, record=args.cycles,
                                 name=f"model_spectrum_{args.label}")
            write_spectra(bits, estimate.decisions, opening, args.out, args.label, args.periods, args.cycles)
        except (MeasureError, WaveError) as error:
            print(f"spectrum: {error}", file=sys.stderr)
            return 1
        return 0

    # print and write the spectrum
    print(summary("transistors", spectrum))
    print("frequency (kHz)  power (dBFS)")
    for frequency, power in zip(spectrum.frequencies, spectrum.power_dbfs):
        print(f"{frequency / 1e3:15.3f}  {power:12.2f}")
    path = args.out / f"spectrum_{args.label}_transistors.csv"
    write_spectrum(path, spectrum)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
