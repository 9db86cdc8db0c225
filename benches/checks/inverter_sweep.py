#!/usr/bin/env python3
# Inverter and header corner sweep

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# (process, temperature, supply, cap and res corner)
CORNERS = [
    ("tt", 27, 1.20, "typ"),
    ("ss", 0, 1.14, "wcs"),
    ("ff", 85, 1.26, "bcs"),
    ("sf", 0, 1.14, "typ"),
    ("sf", 85, 1.26, "typ"),
    ("fs", 0, 1.14, "typ"),
    ("fs", 85, 1.26, "typ"),
]

# The header also sees the other supply end at the sf and fs corners.
HEADER_CORNERS = CORNERS + [
    ("sf", 0, 1.26, "typ"),
    ("sf", 85, 1.14, "typ"),
    ("fs", 0, 1.26, "typ"),
    ("fs", 85, 1.14, "typ"),
]

TARGET = 5e-6
CODES = range(64)


def header(corner, temp, cap):
    return (f"* {{title}}\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{corner}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{cap}\n"
            f".lib {MODELS}/cornerRES.lib res_{cap}\n"
            f".option num_threads=1\n"
            f".temp {temp}\n")


def run(deck, workdir):
    path = workdir / "sweep.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def inverter_lines(netlist):
    lines = {}
    for line in netlist.read_text().splitlines():
        name = line.split(" ", 1)[0]
        if name in ("XMP", "XMN"):
            lines[name] = line
    if set(lines) != {"XMP", "XMN"}:
        sys.exit(f"no inverter devices XMP and XMN in {netlist}")
    return lines


def sweep_inverter(lines, corner, temp, cap, workdir):
    # Feed the tied inverter 5 uA from an ideal source in place of the header.
    pmos = re.sub(r"^XMP \S+ \S+ \S+ \S+", "XMP g g vddl vddl", lines["XMP"])
    nmos = re.sub(r"^XMN \S+ \S+ \S+ \S+", "XMN g g 0 0", lines["XMN"])
    deck = header(corner, temp, cap).format(title="tied inverter at 5 uA")
    deck += f"ifeed 0 vddl {TARGET}\n{pmos}\n{nmos}\n"
    probes = " ".join(f"@n.x{d}.nsg13_lv_{t}[{p}]" for p in ("gm", "gds") for d, t in (("mn", "nmos"), ("mp", "pmos")))
    deck += f".control\nop\nprint v(vddl) v(g) {probes}\n.endc\n.end\n"
    values = [float(v) for v in re.findall(r"=\s*(\S+)", run(deck, workdir))]
    vddl, trip, gm_n, gm_p, gds_n, gds_p = values[-6:]
    gain = (gm_n + gm_p) / (gds_n + gds_p)
    return {"vddl": vddl, "trip": trip, "gain_db": 20 * math.log10(gain),
            "gm_id_n": gm_n / TARGET, "gm_id_p": gm_p / TARGET}


def sweep_codes(replica, corner, temp, vdd, cap, workdir):
    deck = header(corner, temp, cap).format(title="replica current against code")
    deck += f".include {replica}\n.param code=0\n"
    deck += f"vdd vdd 0 {vdd}\nvren ren 0 {vdd}\niref 0 iref {TARGET}\n"
    for bit in range(6):
        deck += f"vc{bit} code{bit} 0 {{{vdd}*(floor(code/{2**bit})-2*floor(code/{2**(bit+1)}))}}\n"
    deck += "xrep vdd 0 iref ren code5 code4 code3 code2 code1 code0 vrep vref replica\n"
    deck += ".control\n"
    deck += f"foreach c {' '.join(str(c) for c in CODES)}\n"
    deck += "alterparam code=$c\nreset\nop\nlet current = -i(vdd)\nlet diff = v(vrep) - v(vref)\n"
    deck += "echo result $c $&current $&diff\nend\n.endc\n.end\n"
    rows = re.findall(r"^result (\d+) (\S+) (\S+)", run(deck, workdir), re.M)
    if len(rows) != len(CODES):
        sys.exit(f"code sweep at {corner} {temp} C returned {len(rows)} of {len(CODES)} points")
    return [(int(c), float(i), float(d)) for c, i, d in rows]


def summarize(points):
    # The search keeps a bit when the replica draws less than the reference.
    below = [c for c, i, d in points if d < 0]
    code = max(below) if below else 0
    current = {c: i for c, i, d in points}
    step = lambda c: 100 * (current[min(c + 1, 63)] / current[c] - 1)
    return code, current, step


def main():
    parser = argparse.ArgumentParser(description="Sweep the integrator inverter and its header over the corners.")
    parser.add_argument("--netlist", default=ROOT / "build/xschem/replica.spice", type=Path)
    args = parser.parse_args()
    if not args.netlist.exists():
        sys.exit(f"{args.netlist} is missing, run make netlists first")
    os.environ["PDK"] = "ihp-sg13g2"
    with tempfile.TemporaryDirectory(prefix="inverter_sweep_") as tmp:
        sweep(args.netlist, Path(tmp))


def sweep(netlist, workdir):
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    lines = inverter_lines(netlist)
    print(f"devices: {lines['XMN'].split(' sg13')[0]} ... / {lines['XMP'].split(' sg13')[0]} ...", flush=True)

    # Sweep the tied inverter
    inverter = {}
    for corner, temp, vdd, cap in CORNERS:
        print(f"inverter at {corner} {temp} C", flush=True)
        inverter[(corner, temp)] = sweep_inverter(lines, corner, temp, cap, workdir)

    # Sweep the replica header code
    codes = {}
    for corner, temp, vdd, cap in HEADER_CORNERS:
        print(f"header codes at {corner} {temp} C {vdd} V", flush=True)
        codes[(corner, temp, vdd)] = summarize(sweep_codes(netlist.resolve(), corner, temp, vdd, cap, workdir))

    # Print the tables
    print("\n| Corner | VDDL (V) | Trip point (V) | Gain (dB) | gm/Id NMOS (1/V) | gm/Id PMOS (1/V) |")
    print("|---|---|---|---|---|---|")
    for corner, temp, vdd, cap in CORNERS:
        r = inverter[(corner, temp)]
        print(f"| {corner} {temp} C | {r['vddl']:.3f} | {r['trip']:.3f} | {r['gain_db']:.1f} | "
              f"{r['gm_id_n']:.1f} | {r['gm_id_p']:.1f} |")
    print("\n| Corner | Supply (V) | Search code | Current at code (uA) | Step at code (%) | "
          "I(0) (uA) | I(32) (uA) | I(63) (uA) | Spare codes below / above |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, temp, vdd, cap in HEADER_CORNERS:
        code, current, step = codes[(corner, temp, vdd)]
        print(f"| {corner} {temp} C | {vdd:.2f} | {code} | {current[code]*1e6:.2f} | {step(code):.1f} | "
              f"{current[0]*1e6:.2f} | {current[32]*1e6:.2f} | {current[63]*1e6:.2f} | {code} / {63 - code} |")
    worst = max(codes[k][2](codes[k][0]) for k in codes)
    print(f"\nlargest step at the search code = {worst:.2f} %")


if __name__ == "__main__":
    main()
