#!/usr/bin/env python3
"""Second-harmonic split on the loop deck."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lysdelta.loop import NAMES, PERIOD, SKIP_CYCLES, cycle_samples, transient_deck  # noqa: E402
import numpy as np  # noqa: E402

from lysdelta.measure import MeasureError, crossings, sample  # noqa: E402
from lysdelta.spectrum import bitstream_tone_spectrum, tone_spectrum  # noqa: E402
from lysdelta.waves import WaveError, read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/lysdelta.sim.loop/spec/loop/tt"
SCHEMATIC = ROOT / "build/xschem/integrator1.spice"
RATE = 1 / PERIOD
REFP, REFN = 0.9, 0.3
MID = (REFP + REFN) / 2
PRELUDE = 72
TAIL = 56
EXTRA = ["vddl1", "vin_src"]

# Ideal quantizer: the sign of INP - INN is tracked while QCLK is high and passed on while LE is
# high, as the StrongARM and its output latch do, with 20 ps edges.
IDEAL_COMPARATOR = """.subckt comparator VDD VSS INP INN CLK LE OUT OUTB
bdecide decide 0 v=0.6*(1+tanh(1e4*(v(inp)-v(inn))))
stake decide held clk 0 ideal_switch
cheld held 0 10f
spass held passed le 0 ideal_switch
cpassed passed 0 10f
bout outsrc 0 v=v(vdd)*0.5*(1+tanh(40*(v(passed)-0.6)))
boutb outbsrc 0 v=v(vdd)*0.5*(1-tanh(40*(v(passed)-0.6)))
rout outsrc OUT 100
routb outbsrc OUTB 100
cout OUT 0 10f
coutb OUTB 0 10f
.model ideal_switch sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends
"""


# Clock generator's 50% edges at tt within one 40 ns cycle (rise, fall), read from a 400 ns run of
# this deck with integrator1's schematic, an ideal quantizer and the transistor clock generator; the ideal phases copy them with 0.15 ns edges.
PHASE_EDGES = {
    "P1": (3.232, 22.114), "P1B": (22.200, 3.319), "P1E": (3.185, 21.710), "P1EB": (21.601, 3.072),
    "P2": (23.601, 1.781), "P2B": (1.858, 23.680), "P2E": (23.551, 1.374), "P2EB": (1.259, 23.423),
    "CP1": (23.611, 1.437), "CP1B": (1.415, 23.583), "CP2": (3.241, 21.780), "CP2B": (21.752, 3.224),
    "QCLK": (20.351, 23.561),
}


def ideal_clockgen(period, supply, edge=0.15e-9, start=1e-9):
    lines = [".subckt clockgen VDD VSS CLK DONE CEN P1 P1B P1E P1EB P2 P2B P2E P2EB CP1 CP1B CP2 CP2B QCLK CCLK"]
    for name, (rise, fall) in PHASE_EDGES.items():
        rise, fall = rise * 1e-9, fall * 1e-9
        low, high, first, second = (0, supply, rise, fall) if rise < fall else (supply, 0, fall, rise)
        lines.append(f"v{name.lower()} {name} VSS pulse({low} {high} {start + first - edge / 2:.4g} {edge:.3g} {edge:.3g} "
                     f"{second - first - edge:.4g} {period:.4g})")
    lines += ["vcclk CCLK VSS 0", ".ends", ""]
    return "\n".join(lines)


def subcircuit(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"no subcircuit {cell}")
    return found


def replace_subcircuit(text, cell, body):
    found = subcircuit(text, cell)
    return text[:found.start()] + body + text[found.end():]


def hold_supply(text, level, cell="integrator1"):
    """Hold an integrator's local supply with an ideal source inside its subcircuit."""
    found = subcircuit(text, cell)
    body = found.group(0)
    if not re.search(r"\bvddl\b", body, re.I):
        raise MeasureError(f"{cell} has no node vddl")
    body = re.sub(r"^\.ends", f"vhold_vddl vddl VSS {level}\n.ends", body, count=1, flags=re.M | re.I)
    return text[:found.start()] + body + text[found.end():]


def run_settings(run):
    """Supply, header code and replica VDDL of a finished loop bench run."""
    deck = (run / "loop.sp").read_text()
    supply = float(re.search(r"^vdd vdd 0 (\S+)", deck, re.M).group(1))
    vddl = float(re.search(r"v\(xi1\.vddl\)=(\S+)", deck).group(1))
    code = sum(1 << int(bit) for bit, level in re.findall(r"^vcode(\d) code\d 0 (\S+)", deck, re.M)
               if float(level) > supply / 2)
    return supply, code, vddl


def build(args, out):
    supply, code, vddl = run_settings(args.run)
    cells = (args.run / "cells.spice").read_text()
    header = (args.run / "header.spice").read_text()

    # apply the variant to the cells
    if "schematic" in args.variant:
        schematic = SCHEMATIC.read_text()
        cells = replace_subcircuit(cells, "integrator1", subcircuit(schematic, "integrator1").group(0))
        if re.search(r"^\.include", schematic, re.M):
            raise MeasureError(f"{SCHEMATIC} includes other files")
    if "hold_vddl1" in args.variant:
        cells = hold_supply(cells, args.vddl1 if args.vddl1 is not None else vddl)
    if "hold_vddl2" in args.variant:
        cells = hold_supply(cells, vddl, "integrator2")
    if "ideal_comparator" in args.variant:
        cells = replace_subcircuit(cells, "comparator", IDEAL_COMPARATOR)
    if "ideal_phases" in args.variant:
        cells = replace_subcircuit(cells, "clockgen", ideal_clockgen(PERIOD, supply))
    if args.options:
        header += f".option {args.options}\n"
    (out / "cells.spice").write_text(cells)
    (out / "header.spice").write_text(header)

    # build the deck with the tone on the record's length and run it longer
    amplitude = 10 ** (args.level / 20)
    deck = transient_deck(out / "header.spice", out / "cells.spice", supply, code, vddl, REFN, MID,
                          args.cycles, amplitude=amplitude, periods=args.periods,
                          extra=["xi1.vddl", "vin_src"])
    total = PRELUDE + SKIP_CYCLES + args.cycles + TAIL
    stop = total * PERIOD + 2e-9
    deck, count = re.subn(r"^tran 0\.1n \S+ 0 (\S+)",
                          lambda m: f"tran 0.1n {stop * 1e9:.1f}n 0 {args.max_step or m.group(1)}",
                          deck, flags=re.M)
    if count != 1:
        raise MeasureError("the deck has no tran line to lengthen")
    scale = args.clock_scale * (2 if "half_clock" in args.variant else 1)
    if scale != 1:
        deck, count = re.subn(r"pulse\(0 (\S+) 1n 0\.2n 0\.2n \S+ \S+\)",
                              lambda m: f"pulse(0 {m.group(1)} 1n 0.2n 0.2n {scale * PERIOD / 2 - 0.2e-9:.4g} {scale * PERIOD:.4g})", deck)
        deck, count_sine = re.subn(r"sin\((\S+) (\S+) (\S+) 0 0 0\)",
                                   lambda m: f"sin({m.group(1)} {m.group(2)} {float(m.group(3)) / scale:.6g} 0 0 0)", deck)
        deck = re.sub(r"^tran 0\.1n (\S+)n", lambda m: f"tran 0.1n {scale * float(m.group(1)):.1f}n", deck, flags=re.M)
        if count != 1 or count_sine != 1:
            raise MeasureError("the deck's clock or tone line was not found")
    if "ideal_vin" in args.variant:
        deck = deck.replace("vin_src vin_src 0", "vin_src vin 0")
        deck = re.sub(r"^rvin .*\n|^cvin .*\n", "", deck, flags=re.M)
        deck = deck.replace("v(vin_src)", "v(vin)")
    if "ideal_references" in args.variant:
        deck, count = re.subn(r"^(rref[pn] \S+ \S+) 50$", r"\1 1m", deck, flags=re.M)
        if count != 2:
            raise MeasureError("the deck's reference resistors were not found")
    if "source_1ohm" in args.variant:
        deck = re.sub(r"^rvin vin_src vin 5k", "rvin vin_src vin 1", deck, flags=re.M)
    if args.vin_cap is not None:
        deck = re.sub(r"^cvin vin 0 1p", f"cvin vin 0 {args.vin_cap}", deck, flags=re.M)
    (out / "harmonic.sp").write_text(deck)
    return supply, code, vddl, total


def simulate(out):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The kit's start-up file loads its models from $PDK, which must name this kit.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with (out / "harmonic.log").open("w") as log:
        code = subprocess.run(["ngspice", "-b", "harmonic.sp"], cwd=out, stdout=log, env=environment,
                              stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    text = (out / "harmonic.log").read_text(errors="replace")
    stopped = re.search(r"(timestep too small.*|doAnalyses.*|simulation interrupted.*)", text, re.I)
    if code != 0 or stopped:
        reached = re.findall(r"time = (\S+)", text[-4000:], re.I)
        where = f" at {reached[-1]} s" if reached else ""
        raise MeasureError(f"ngspice stopped{where}: {stopped.group(1) if stopped else f'exit {code}'} "
                           f"after {minutes:.1f} CPU minutes")
    return minutes


def drift(values, periods, cycles):
    """Line and tone harmonics 1 to 3 fitted over values[PRELUDE:PRELUDE + cycles] after the spectrum's sinc3 by 32.

    Returns the line's rise over the record, the line over all values, and the filtered mean less
    the harmonics over the prelude and each eighth of the record.
    """
    # Fit the filtered values, because a line fitted to the raw decisions picks up their shaped noise
    # at the record's edges and reads rises of several mFS on a loop with no drift.
    kernel = np.ones(1)
    for _ in range(3):
        kernel = np.convolve(kernel, np.ones(32) / 32)
    filtered = np.convolve(values, kernel, mode="same")

    index = np.arange(values.size) - PRELUDE - cycles / 2
    phase = 2 * np.pi * periods * index / cycles
    basis = np.column_stack([np.ones(values.size), index]
                            + [part(order * phase) for order in (1, 2, 3) for part in (np.cos, np.sin)])
    record = slice(PRELUDE, PRELUDE + cycles)
    solution, *_ = np.linalg.lstsq(basis[record], filtered[record], rcond=None)
    level = filtered - basis[:, 2:] @ solution[2:]
    blocks = [level[kernel.size // 2:PRELUDE].mean()] + [block.mean() for block in np.split(level[record], 8)]
    return solution[1] * cycles, solution[1] * index, blocks


def analyse(out, args, supply):
    names = NAMES + EXTRA
    waves = read_wrdata(out / "loop.dat", names)
    if "ideal_vin" in args.variant:
        waves["vin_src"] = waves["vin"]
    samples = cycle_samples(waves, supply, MID, (REFP - REFN) / 2)
    bits = samples["decision"].astype(float)
    spectrum = bitstream_tone_spectrum(bits, args.periods, args.cycles, PRELUDE, RATE)

    # slow drift of the decisions and of stage 1's state over the record
    levels = 2 * bits - 1
    rise, line, blocks = drift(levels, args.periods, args.cycles)
    detrended = tone_spectrum(levels - line, args.periods, args.cycles, PRELUDE, RATE)
    state_rise, _, state_blocks = drift(samples["x1"], args.periods, args.cycles)
    trends = {"rise": rise, "blocks": blocks, "hd2_dbc": detrended.hd2_dbc, "sndr_db": detrended.sndr_db,
              "state_rise": state_rise, "state_blocks": state_blocks}

    # stage 1's update with even-order terms, and VIN against its source when P1 falls
    state, before = samples["x1"][1:], samples["x1"][:-1]
    drive, feedback, previous = samples["u"][1:], samples["v"][1:], samples["v"][:-1]
    names = ["a_in", "a_fb", "leak", "a_prev", "x1[n-1]^2", "u^2", "offset"]
    basis = np.column_stack([drive, -feedback, -before, previous, before ** 2, drive ** 2, np.ones(drive.size)])
    solution, *_ = np.linalg.lstsq(basis, state - before, rcond=None)
    residual = state - before - basis @ solution
    spread = np.sqrt(np.diag(np.linalg.inv(basis.T @ basis)) * residual.var())
    terms = {name: (value, error) for name, value, error in zip(names, solution, spread)}
    falls = crossings(*waves["p1"], supply / 2, -1)
    falls = falls[falls > (SKIP_CYCLES + PRELUDE) * PERIOD]
    settling = sample(*waves["vin"], falls) - sample(*waves["vin_src"], falls)
    source = sample(*waves["vin_src"], falls) - MID
    column = np.polyfit(source, settling, 2)

    # local supply over the record
    time, level = waves["vddl1"]
    period = args.clock_scale * (2 if "half_clock" in args.variant else 1) * PERIOD
    record = (time > (SKIP_CYCLES + PRELUDE) * period)
    return (spectrum, float(level[record].mean()), float(level[record].min()), bits.size, terms, residual.std(), column,
            trends)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop deck variants for the second harmonic, read as a coherent tone.")
    parser.add_argument("name", help="run folder name under --root")
    parser.add_argument("--root", type=Path, default=Path("/tmp/harmonic"), help="parent of the run folders")
    parser.add_argument("--run", type=Path, default=RUN, help=f"finished loop bench run (default {RUN})")
    parser.add_argument("--variant", nargs="*", default=[],
                        choices=["ideal_vin", "source_1ohm", "hold_vddl1", "schematic", "ideal_comparator", "half_clock", "ideal_phases", "hold_vddl2", "ideal_references"])
    parser.add_argument("--cycles", type=int, default=1024, help="record length in cycles")
    parser.add_argument("--periods", type=int, default=1, help="tone periods in the record")
    parser.add_argument("--level", type=float, default=-6.02, help="tone in dBFS")
    parser.add_argument("--vddl1", type=float, default=None, help="held VDDL1 (default the replica's)")
    parser.add_argument("--clock-scale", type=float, default=1.0, help="clock period and tone period scaled by this factor")
    parser.add_argument("--vin-cap", default=None, help="column line capacitance in place of 1p")
    parser.add_argument("--options", default="", help="extra .option line")
    parser.add_argument("--max-step", default=None, help="maximum time step in place of the deck's")
    parser.add_argument("--analyse", action="store_true", help="read a finished run only")
    args = parser.parse_args(argv)
    out = args.root / args.name
    out.mkdir(parents=True, exist_ok=True)

    try:
        # write the deck and run it
        supply, code, vddl, total = build(args, out)
        print(f"{args.name}: code {code}, VDDL {vddl:.4f} V, {total} cycles, variant {args.variant or 'none'}, "
              f"{args.periods} periods in {args.cycles} at {args.level:.2f} dBFS", flush=True)
        minutes = None
        if not args.analyse:
            spiceinit = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
            shutil.copy(args.run / ".spiceinit" if (args.run / ".spiceinit").is_file() else spiceinit, out)
            print(f"{args.name}: running ngspice in {out}", flush=True)
            minutes = simulate(out)
            print(f"{args.name}: ngspice took {minutes:.1f} CPU minutes", flush=True)

        # read the spectrum
        spectrum, mean, lowest, rows, terms, residual, column, trends = analyse(out, args, supply)
    except (MeasureError, WaveError, OSError) as error:
        print(f"{args.name}: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}: {rows} cycles, record from cycle {PRELUDE} after the first {SKIP_CYCLES}", flush=True)
    print(f"{args.name}: SNDR {spectrum.sndr_db:.2f} dB, tone {spectrum.tone_dbfs:.2f} dBFS, "
          f"HD2 {spectrum.hd2_dbc:.2f} dBc, HD3 {spectrum.hd3_dbc:.2f} dBc, "
          f"VDDL1 mean {mean:.4f} V, lowest {lowest:.4f} V"
          + (f", {minutes:.1f} CPU minutes" if minutes is not None else ""))
    print(f"{args.name}: stage 1 fit, residual {residual * 1e3:.3f} mV: "
          + ", ".join(f"{name} {value:+.5f} ({error:.5f})" for name, (value, error) in terms.items()))
    print(f"{args.name}: VIN less its source at P1's fall against the source's offset from mid-scale: "
          f"{column[2] * 1e3:+.3f} mV {column[1] * 1e3:+.3f} mV/V {column[0] * 1e3:+.3f} mV/V^2")
    print(f"{args.name}: decisions less the tone, prelude then eighths of the record: "
          + " ".join(f"{value * 1e3:+.2f}" for value in trends["blocks"])
          + f" mFS, straight rise over the record {trends['rise'] * 1e3:+.2f} mFS")
    print(f"{args.name}: x1 less the tone, prelude then eighths of the record: "
          + " ".join(f"{value * 1e3:+.2f}" for value in trends["state_blocks"])
          + f" mV, straight rise over the record {trends['state_rise'] * 1e3:+.2f} mV")
    print(f"{args.name}: with the straight rise removed, SNDR {trends['sndr_db']:.2f} dB, HD2 {trends['hd2_dbc']:.2f} dBc")
    for frequency, power in zip(spectrum.frequencies, spectrum.power_dbfs):
        print(f"{frequency / 1e3:10.2f} kHz {power:8.2f} dBFS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
