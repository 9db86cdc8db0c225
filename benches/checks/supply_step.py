#!/usr/bin/env python3
# Stage 1 local-supply step check

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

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
DECAP_PF = 40.0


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
    # Read the trip point against the local supply from the tied inverter alone.
    lines = {l.split(" ", 1)[0]: l for l in (build / "integrator1.spice").read_text().splitlines()}
    pmos = re.sub(r"^XMP \S+ \S+ \S+ \S+", "XMP g g vddl vddl", lines["XMP"])
    nmos = re.sub(r"^XMN \S+ \S+ \S+ \S+", "XMN g g 0 0", lines["XMN"])
    deck = header("trip point against the local supply") + f"vl vddl 0 {vddl}\n{pmos}\n{nmos}\n"
    deck += f".control\ndc vl {vddl - 0.005} {vddl + 0.005} 0.005\nprint v(g)\n.endc\n.end\n"
    trips = [float(v) for v in re.findall(r"^\d+\s+\S+\s+(\S+)", run(deck, workdir, "trip.sp"), re.M)]
    return (trips[-1] - trips[0]) / 0.01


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


def measure(build, workdir, code, vddl, cycles):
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
    deck += f".include {build}/integrator1.spice\n.include {build}/integrator2.spice\n"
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
    return np.array(rows)


def loop(u, trip_error, decap_pf, leak):
    # Run the difference equations with the trip-point shift of each P2 added to stage 1.
    # Each stage keeps (1 - leak) of its state per cycle, as in the fit of the state update.
    # A shift e moves the summing node by e, which enters as -a1 e plus its first difference.
    x1 = x2 = 0.0
    v = 1.0
    error_prev = 0.0
    out = np.empty(len(u))
    for k in range(len(u)):
        x1_new = (1 - leak) * x1 + A1 * (u[k] - v)
        error = trip_error(x1_new * 0.3, x1 * 0.3) * DECAP_PF / decap_pf / 0.3
        x1 = x1_new - A1 * error + error - error_prev
        error_prev = error
        x2 = (1 - leak) * x2 + A2 * x1 - B2 * v
        v = 1.0 if x2 >= 0 else -1.0
        out[k] = v
    return out


def loop_sndr(trip_error, decap_pf, leak=0.0, cycles=1 << 15, fin=20e3, fs=25e6, osr=125):
    n = np.arange(cycles)
    bin_in = round(fin / fs * cycles)
    out = loop(0.5 * np.sin(2 * np.pi * bin_in * n / cycles), trip_error, decap_pf, leak)
    window = np.hanning(cycles)
    spectrum = np.abs(np.fft.rfft(out * window)) ** 2
    band = int(cycles / 2 / osr)
    signal = spectrum[bin_in - 3:bin_in + 4].sum()
    noise = spectrum[1:band].sum() - signal
    return 10 * math.log10(signal / noise)


def main():
    parser = argparse.ArgumentParser(description="Measure stage 1's local-supply step and estimate its in-band effect.")
    parser.add_argument("--build", default=ROOT / "build/xschem", type=Path)
    parser.add_argument("--cycles", default=120, type=int)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args()
    global PROCESS, TEMP, VDD, PASSIVES
    PROCESS, TEMP, VDD, PASSIVES = CORNERS[args.corner]
    for cell in ("integrator1", "integrator2", "replica"):
        if not (args.build / f"{cell}.spice").exists():
            sys.exit(f"{args.build}/{cell}.spice is missing, run make netlists first")
    os.environ["PDK"] = "ihp-sg13g2"
    build = args.build.resolve()
    with tempfile.TemporaryDirectory(prefix="supply_step_") as tmp:
        workdir = Path(tmp)
        shutil.copy(SPICEINIT, workdir / ".spiceinit")

        # Find the search code and the trip sensitivity
        print(f"searching the header code at {PROCESS} {TEMP} C {VDD} V", flush=True)
        code, vddl = search_code(build, workdir)
        slope = trip_slope(build, workdir, vddl)
        print(f"code {code}, VDDL {vddl:.3f} V, trip point moves {slope:.3f} V per V of VDDL", flush=True)

        # Measure the supply step of each P2
        print(f"running stage 1 for {args.cycles} cycles", flush=True)
        rows = measure(build, workdir, code, vddl, args.cycles)

    # Fit the state update for the input and feedback coefficients, the leak and the input offset
    x1, x1_prev, step, u_volts, v_volts = rows.T
    update = np.c_[u_volts, -v_volts, -x1_prev, np.ones(len(x1))]
    gain_in, gain_dac, leak, offset = np.linalg.lstsq(update, x1 - x1_prev, rcond=None)[0]
    print(f"\nstage 1: input coefficient {gain_in:.4f}, feedback coefficient {gain_dac:.4f} (ideal {A1}), "
          f"leak {leak * 100:.2f} % per cycle, input offset {offset / gain_in * 1e3:+.2f} mV, "
          f"DC transfer {gain_in / gain_dac / (1 + leak):.4f}")

    # Fit the supply step against the output step, each sign apart
    basis = np.c_[np.clip(x1, 0, None), np.clip(x1, None, 0), x1_prev, np.ones(len(x1))]
    up, down, prev, const = np.linalg.lstsq(basis, step, rcond=None)[0]
    residual = np.std(step - basis @ np.array([up, down, prev, const]))
    print("\n| Output step x1 (mV) | P2 phases | Mean supply step (mV) |")
    print("|---|---|---|")
    edges = [-0.25, -0.15, -0.075, -0.025, 0.025, 0.075, 0.15, 0.25]
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (x1 >= low) & (x1 < high)
        if inside.any():
            print(f"| {low * 1e3:+.0f} to {high * 1e3:+.0f} | {inside.sum()} | {step[inside].mean() * 1e3:+.3f} |")
    print(f"\nfit per volt of x1: rising {up * 1e3:.2f} mV/V, falling {down * 1e3:.2f} mV/V, "
          f"previous state {prev * 1e3:.2f} mV/V, constant {const * 1e3:.3f} mV, residual {residual * 1e6:.1f} uV")

    # Estimate the in-band effect for several decoupling values
    trip_error = lambda now, before: slope * (up * max(now, 0) + down * min(now, 0) + prev * before)
    print("\n| Decoupling (pF) | SQNR with the supply step (dB) |")
    print("|---|---|")
    print(f"| none | {loop_sndr(lambda a, b: 0.0, DECAP_PF):.1f} |")
    for decap in (10, 20, 40):
        print(f"| {decap} | {loop_sndr(trip_error, decap):.1f} |", flush=True)

    # Estimate the effect of the fitted leak, taken for both stages, with and without the input weight
    no_error = lambda a, b: 0.0
    print(f"\nwith {leak * 100:.1f} % leak in both stages: SQNR {loop_sndr(no_error, DECAP_PF, leak):.1f} dB")
    print("\n| Input weight over feedback weight | Density at a quarter of full scale (ideal 0.25) |")
    print("|---|---|")
    for weight in (1.0, gain_in / gain_dac):
        quarter = loop(np.full(2200, -0.5 * weight), no_error, DECAP_PF, leak)[-2000:]
        print(f"| {weight:.4f} | {np.mean((quarter + 1) / 2):.4f} |")


if __name__ == "__main__":
    main()
