#!/usr/bin/env python3
# Stage 1 local-supply step check

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lysdelta.model import fit_supply  # noqa: E402
from lysdelta.spectrum import bitstream_harmonic_dbc, bitstream_sndr_db  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# (process, temperature, supply, cap and res corner)
CORNERS = {
    "tt": ("tt", 27, 1.20, "typ"),
    "slow": ("ss", 0, 1.14, "wcs"),
    "fast": ("ff", 85, 1.26, "bcs"),
}
PROCESS, TEMP, VDD, PASSIVES = CORNERS["tt"]
REFP, REFN = 0.9, 0.3
PERIOD = 40e-9
EDGE = 0.2e-9
A1 = A2 = 0.25
B2 = 1 / 16
C1, C2, C_AZ = 100e-15, 400e-15, 400e-15
# X, CB and Z together, from the wiring budget of the lysdelta architecture (Layout and model)
C_X = 20e-15
DECAPS_PF = (10, 14, 20, 40)
FS = 25e6
# 41 periods in 2048 samples after sinc3 by 25, 20.0 kHz
TONE_PERIODS = 41
RECORD = 25 * 2048
WARM_UP = 2000


def header(title):
    return (f"* {title}\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{PROCESS}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{PASSIVES}\n"
            f".lib {MODELS}/cornerRES.lib res_{PASSIVES}\n"
            f".option num_threads=1 method=gear reltol=1e-4\n"
            f".temp {TEMP}\n")


def run(deck, workdir, name):
    path = workdir / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def search_code(build, workdir):
    # Repeat the calibration search on the replica at its operating point.
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        deck = header("replica at one code") + f".include {build}/replica.spice\n"
        deck += f"vdd vdd 0 {VDD}\nvren ren 0 {VDD}\niref 0 iref 5u\n"
        deck += "".join(f"vc{b} code{b} 0 {VDD if trial >> b & 1 else 0}\n" for b in range(6))
        deck += "xrep vdd 0 iref ren code5 code4 code3 code2 code1 code0 vrep vref replica\n"
        deck += ".control\nop\nlet diff = v(vrep) - v(vref)\nlet vl = v(xrep.vddl)\necho result $&diff $&vl\n.endc\n.end\n"
        diff, vddl = map(float, re.search(r"result (\S+) (\S+)", run(deck, workdir, "code.sp")).groups())
        if diff < 0:
            code, vddl_code = trial, vddl
    return code, vddl_code


def trip_slope(build, workdir, vddl):
    # Read the trip point against the local supply, and G's capacitance to VSS and to VDDL, from the tied inverter alone.
    lines = {l.split(" ", 1)[0]: l for l in (build / "integrator1.spice").read_text().splitlines()}
    pmos = re.sub(r"^XMP \S+ \S+ \S+ \S+", "XMP g g vddl vddl", lines["XMP"])
    nmos = re.sub(r"^XMN \S+ \S+ \S+ \S+", "XMN g g 0 0", lines["XMN"])
    deck = header("trip point against the local supply") + f"vl vddl 0 {vddl}\n{pmos}\n{nmos}\n"
    probes = " ".join(f"@n.x{d}.nsg13_lv_{t}[{c}]" for d, t in (("mn", "nmos"), ("mp", "pmos"))
                      for c in ("cgs", "cgb", "cgsol"))
    deck += f".control\ndc vl {vddl - 0.005} {vddl + 0.005} 0.005\nprint v(g)\nop\nprint {probes}\n.endc\n.end\n"
    output = run(deck, workdir, "trip.sp")
    trips = [float(v) for v in re.findall(r"^\d+\s+\S+\s+(\S+)", output, re.M)]
    caps = [float(v) for v in re.findall(r"= (\S+)", output)[-6:]]
    return (trips[-1] - trips[0]) / 0.01, sum(caps[:3]), sum(caps[3:])


def decoupling_pf(netlist):
    lines = [l for l in netlist.read_text().splitlines() if l.startswith("XCDEC")]
    if not lines:
        sys.exit(f"no decoupling devices XCDEC in {netlist}")
    area = sum(float(re.search(r" w=(\S+)", l).group(1)) * float(re.search(r" l=(\S+)", l).group(1)) for l in lines)
    return area * 1e12 * 1.5e-3


def scaled_netlist(netlist, target_pf, folder):
    # Scale every decoupling plate's sides alike, so that the devices sum to target_pf.
    factor = math.sqrt(target_pf / decoupling_pf(netlist))
    scale = lambda match: f" {match.group(1)}={float(match.group(2)) * factor:.4e}"
    lines = [re.sub(r" ([wl])=(\S+)", scale, l) if l.startswith("XCDEC") else l
             for l in netlist.read_text().splitlines()]
    path = folder / f"integrator1_{target_pf}pf.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_decisions(u):
    x1 = x2 = 0.0
    v = 1.0
    decisions = []
    for sample in u:
        x1 = x1 + A1 * (sample - v)
        x2 = x2 + A2 * x1 - B2 * v
        v = 1.0 if x2 >= 0 else -1.0
        decisions.append(v)
    return decisions


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in points)


def phase_sources(cycles):
    edges = {"p1": [], "p1e": [], "p2": [], "p2e": []}
    for k in range(cycles):
        t0 = k * PERIOD
        edges["p1"] += [(t0 + 1e-9, VDD), (t0 + PERIOD / 2 - 1.4e-9, 0)]
        edges["p1e"] += [(t0 + 1e-9, VDD), (t0 + PERIOD / 2 - 1.9e-9, 0)]
        edges["p2"] += [(t0 + PERIOD / 2 + 1e-9, VDD), (t0 + PERIOD - 1.4e-9, 0)]
        edges["p2e"] += [(t0 + PERIOD / 2 + 1e-9, VDD), (t0 + PERIOD - 1.9e-9, 0)]
    text = ""
    for name, events in edges.items():
        for suffix, level in (("", lambda v: v), ("b", lambda v: VDD - v)):
            points = [(0, level(0))]
            value = 0
            for t, new in events:
                points += [(t, level(value)), (t + EDGE, level(new))]
                value = new
            text += f"v{name}{suffix} {name}{suffix}_src 0 pwl({pwl(points)})\n"
            text += f"r{name}{suffix} {name}{suffix}_src {name}{suffix} 100\n"
    return text


def measure(build, stage1, workdir, code, vddl, cycles):
    # Drive stage 1 with a fast sine and the decisions of the ideal loop.
    n = np.arange(cycles)
    u = 0.5 * np.sin(2 * np.pi * 7 * n / cycles)
    decisions = ideal_decisions(u)
    vin = [(0, REFN + 0.3 * (1 + u[0]))]
    # The decision of one cycle is used in the P2 of the next and changes after P1E falls.
    d = [(0, VDD)]
    for k in range(1, cycles):
        t = k * PERIOD
        vin += [(t, REFN + 0.3 * (1 + u[k - 1])), (t + 1e-9, REFN + 0.3 * (1 + u[k]))]
        t_d = k * PERIOD + PERIOD / 2 - 1.0e-9
        level = VDD if decisions[k - 1] > 0 else 0
        d += [(t_d, d[-1][1]), (t_d + EDGE, level)]
    deck = header("stage 1 supply step")
    deck += f".include {stage1}\n.include {build}/integrator2.spice\n"
    deck += f"vdd vdd 0 {VDD}\nvss vss 0 0\nvstart start 0 {VDD}\n"
    deck += f"vrefp refp_src 0 {REFP}\nrrefp refp_src refp 50\nvrefn refn_src 0 {REFN}\nrrefn refn_src refn 50\n"
    deck += f"vin vin_src 0 pwl({pwl(vin)})\nrvin vin_src vin 5k\ncvin vin 0 1p\n"
    deck += f"vd d_src 0 pwl({pwl(d)})\nrd d_src d 100\n"
    deck += f"bdb db_src 0 v={VDD}-v(d_src)\nrdb db_src db 100\n"
    deck += "".join(f"vc{b} code{b} 0 {VDD if code >> b & 1 else 0}\n" for b in range(6))
    deck += phase_sources(cycles)
    deck += "bcp1 cp1 0 v=v(p2e)\nbcp1b cp1b 0 v=v(p2eb)\nbcp2 cp2 0 v=v(p1e)\nbcp2b cp2b 0 v=v(p1eb)\n"
    pins = "code5 code4 code3 code2 code1 code0 p1 p1b p1e p1eb p2 p2b p2e p2eb"
    deck += f"xi1 vdd vss vin refp refn start {pins} cp1 cp1b d db out1 g1 integrator1\n"
    deck += f"xi2 vdd vss out1 refp refn start {pins} cp2 cp2b d db out2 g2 integrator2\n"
    deck += f".ic v(xi1.vddl)={vddl} v(xi2.vddl)={vddl} v(xi1.z)={REFN} v(xi2.z)={REFN}\n"
    deck += f".control\nsave v(out1) v(xi1.vddl)\ntran 0.1n {cycles * PERIOD * 1e9:.1f}n 0 1n\n"
    deck += "wrdata supply.dat v(out1) v(xi1.vddl)\n.endc\n.end\n"
    run(deck, workdir, "supply.sp")
    wave = np.loadtxt(workdir / "supply.dat")
    t, out, supply = wave[:, 0], wave[:, 1], wave[:, 3]
    end_p1 = lambda k: k * PERIOD + PERIOD / 2 - 1.6e-9
    end_p2 = lambda k: (k + 1) * PERIOD - 1.6e-9
    rows = []
    for k in range(2, cycles):
        x1 = np.interp(end_p2(k), t, out) - np.interp(end_p1(k), t, out)
        x1_prev = np.interp(end_p2(k - 1), t, out) - np.interp(end_p1(k - 1), t, out)
        step = np.interp(end_p2(k), t, supply) - np.interp(end_p1(k), t, supply)
        rows.append((x1, x1_prev, step, 0.3 * u[k], 0.3 * decisions[k - 1]))

    # supply and output move at the end of every phase, P1 then P2
    ends = [end(k) for k in range(2, cycles) for end in (end_p1, end_p2)]
    levels = np.interp(ends, t, supply)
    outputs = np.interp(ends, t, out)
    moves = np.diff(outputs, prepend=np.interp(end_p2(1), t, out))
    integrating = np.tile([False, True], cycles - 2)
    return np.array(rows), fit_supply(levels, moves, integrating), levels


def loop(u, injection, supply=None, slope=0.0, reference=0.0, leak=0.0):
    """Difference equations in volts, with stage 1's local supply stepped at the end of every phase.

    The supply follows its fitted one-pole update. A trip-point move e over P2 adds alpha e to the
    charge on C2, and OUT1 ends P2 at k e above that, which stage 2 sees against the trip point of the
    next P1. Each stage keeps (1 - leak) of its state per cycle.
    """
    alpha, k = injection
    half = 0.3
    charge = x2 = trip = 0.0
    v = 1.0
    level_p1 = reference
    out = np.empty(len(u))

    def after(level, move, integrating):
        return (level - supply.recovery * level + (supply.integrate if integrating else supply.autozero)
                + supply.rise * max(move, 0) + supply.fall * min(move, 0))

    for n in range(len(u)):
        # integrate, solving the dip against the step that it feeds
        charge = (1 - leak) * charge + A1 * half * (u[n] - v)
        error = 0.0
        if supply:
            for _ in range(3):
                level_p2 = after(level_p1, charge + (alpha + k) * error - trip, True)
                error = slope * (level_p2 - level_p1)
        charge += alpha * error
        shown = charge + k * error

        # auto-zero, with OUT1 back at the next trip point
        if supply:
            level_p1 = after(level_p2, trip - shown, False)
            trip = slope * (level_p1 - reference)

        # stage 2 integrates OUT1's move from P2 to the next P1
        x2 = (1 - leak) * x2 + A2 * (shown - trip) - B2 * half * v
        v = 1.0 if x2 >= 0 else -1.0
        out[n] = v
    return out


def loop_figures(injection, supply=None, slope=0.0, reference=0.0, leak=0.0):
    """SNDR and HD2 after sinc3 by 25 on a coherent tone at -6 dBFS."""
    tail = 72
    n = np.arange(WARM_UP + tail + RECORD)
    u = 0.5 * np.sin(2 * np.pi * TONE_PERIODS * (n - WARM_UP - tail) / RECORD)
    bits = loop(u, injection, supply, slope, reference, leak)[WARM_UP:]
    tone = TONE_PERIODS * FS / RECORD
    return bitstream_sndr_db(bits, FS, signal=tone)[0], bitstream_harmonic_dbc(bits, FS, tone, 2)


def injection(slope, to_vss, to_supply):
    """Weights of a trip-point move e over P2: alpha e onto C2's charge, and k e on OUT1 only."""
    k = 1 + (to_vss + to_supply * (1 - 1 / slope)) / C_AZ
    return (C1 + C_X) / C2 * k + k - 1, k


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Measure stage 1's local-supply step and estimate its in-band effect.")
    parser.add_argument("--build", default=ROOT / "build/xschem", type=Path)
    parser.add_argument("--cycles", default=120, type=int)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--decaps", default=DECAPS_PF, type=int, nargs="+", metavar="PF",
                        help="decoupling values to run, the largest of which also gives the state update")
    args = parser.parse_args()
    global PROCESS, TEMP, VDD, PASSIVES
    PROCESS, TEMP, VDD, PASSIVES = CORNERS[args.corner]
    for cell in ("integrator1", "integrator2", "replica"):
        if not (args.build / f"{cell}.spice").exists():
            sys.exit(f"{args.build}/{cell}.spice is missing, run make netlists first")
    os.environ["PDK"] = "ihp-sg13g2"
    build = args.build.resolve()
    decaps = sorted(set(args.decaps))
    drawn_pf = decoupling_pf(build / "integrator1.spice")
    runs = {}
    with tempfile.TemporaryDirectory(prefix="supply_step_") as tmp:
        workdir = Path(tmp)
        shutil.copy(SPICEINIT, workdir / ".spiceinit")

        # Find the search code, the trip sensitivity and G's capacitances
        print(f"searching the header code at {PROCESS} {TEMP} C {VDD} V", flush=True)
        code, vddl = search_code(build, workdir)
        slope, to_vss, to_supply = trip_slope(build, workdir, vddl)
        alpha, k = injection(slope, to_vss, to_supply)
        print(f"code {code}, VDDL {vddl:.3f} V, trip point moves {slope:.3f} V per V of VDDL, "
              f"G to VSS {to_vss * 1e15:.1f} fF, G to VDDL {to_supply * 1e15:.1f} fF", flush=True)
        print(f"a trip move e over P2 adds {alpha:.3f} e to the state and {k:.3f} e to OUT1 alone", flush=True)

        # Measure the supply steps at each decoupling value
        print(f"the netlist holds {drawn_pf:.1f} pF of decoupling", flush=True)
        for decap in decaps:
            print(f"running stage 1 for {args.cycles} cycles with {decap} pF", flush=True)
            start = child_cpu_seconds()
            runs[decap] = measure(build, scaled_netlist(build / "integrator1.spice", decap, workdir), workdir,
                                  code, vddl, args.cycles)
            print(f"{decap} pF took {(child_cpu_seconds() - start) / 60:.1f} CPU minutes", flush=True)

    # Fit the state update for the input and feedback coefficients, the leak and the input offset
    rows = runs[max(decaps)][0]
    x1, x1_prev, step, u_volts, v_volts = rows.T
    update = np.c_[u_volts, -v_volts, -x1_prev, np.ones(len(x1))]
    gain_in, gain_dac, leak, offset = np.linalg.lstsq(update, x1 - x1_prev, rcond=None)[0]
    print(f"\nstage 1 at {max(decaps)} pF: input coefficient {gain_in:.4f}, feedback coefficient {gain_dac:.4f} "
          f"(ideal {A1}), leak {leak * 100:.2f} % per cycle, input offset {offset / gain_in * 1e3:+.2f} mV, "
          f"DC transfer {gain_in / gain_dac / (1 + leak):.4f}")

    # Print the supply step against the output step
    edges = [-0.25, -0.15, -0.075, -0.025, 0.025, 0.075, 0.15, 0.25]
    print("\n| Output step x1 (mV) | P2 phases | " + " | ".join(f"Mean supply step at {d} pF (mV)" for d in decaps) + " |")
    print("|---|---|" + "---|" * len(decaps))
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (x1 >= low) & (x1 < high)
        if inside.any():
            means = []
            for decap in decaps:
                other = runs[decap][0]
                chosen = (other[:, 0] >= low) & (other[:, 0] < high)
                means.append(f"{other[chosen, 2].mean() * 1e3:+.3f}" if chosen.any() else "none")
            print(f"| {low * 1e3:+.0f} to {high * 1e3:+.0f} | {inside.sum()} | " + " | ".join(means) + " |")

    # Print the fitted one-pole supply of each run
    print("\n| Decoupling (pF) | Recovery per phase | Rise (mV/V) | Fall (mV/V) | Residual (uV) |")
    print("|---|---|---|---|---|")
    for decap in decaps:
        supply = runs[decap][1]
        print(f"| {decap} | {supply.recovery:.4f} | {supply.rise * 1e3:.2f} | {supply.fall * 1e3:.2f} | "
              f"{supply.residual * 1e6:.1f} |")

    # Run the loop with each fitted supply, without and with the fitted leak
    print("\n| Decoupling (pF) | SNDR, supply alone (dB) | HD2, supply alone (dBc) | "
          f"SNDR with {leak * 100:.1f} % leak in both stages (dB) |")
    print("|---|---|---|---|")
    sndr, hd2 = loop_figures((alpha, k))
    print(f"| none | {sndr:.1f} | {hd2:.1f} | {loop_figures((alpha, k), leak=leak)[0]:.1f} |", flush=True)
    for decap in decaps:
        supply, levels = runs[decap][1], runs[decap][2]
        reference = float(levels[::2].mean())
        sndr, hd2 = loop_figures((alpha, k), supply, slope, reference)
        leaky = loop_figures((alpha, k), supply, slope, reference, leak)[0]
        print(f"| {decap} | {sndr:.1f} | {hd2:.1f} | {leaky:.1f} |", flush=True)

    # Check the quarter-scale density with and without the input weight
    print("\n| Input weight over feedback weight | Density at a quarter of full scale (ideal 0.25) |")
    print("|---|---|")
    for weight in (1.0, gain_in / gain_dac):
        quarter = loop(np.full(2200, -0.5 * weight), (alpha, k), leak=leak)[-2000:]
        print(f"| {weight:.4f} | {np.mean((quarter + 1) / 2):.4f} |")


if __name__ == "__main__":
    main()
