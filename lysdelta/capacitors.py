"""Integrator capacitors from netlists and the kit's MIM model."""

import argparse
import os
import re
import sys
from pathlib import Path

from lysdelta.measure import MeasureError

C1_MIN_FF = 100.0
RATIO = 4.0
RATIO_TOLERANCE = 1e-3
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$")

# Each capacitor by the nets on its plates, top plate first; C1's top net differs by cell.
PLATES = {"C_AZ": ("g", "x"), "C2": ("z", "out")}


def kit_model(pdk_root=None):
    """Return the typical cap_cmim area (F/um2) and edge (F/um) terms read from the kit's model files."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    corners, model = root / "cornerCAP.lib", root / "capacitors_mod.lib"
    for path in (corners, model):
        if not path.is_file():
            raise MeasureError(f"{path}: no such model file")

    # typical corner's area term
    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL", corners.read_text(), re.M | re.S | re.I)
    area = section and re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section.group(1), re.M | re.I)
    if not area:
        raise MeasureError(f"{corners}: no cap_carea in the cap_typ section")

    # edge term of the core model
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model.read_text(), re.M | re.I)
    edge = core and re.search(r"\bCJSW\s*=\s*(\S+)", core.group(1), re.I)
    if not edge:
        raise MeasureError(f"{model}: no CJSW in the cmim_core model")
    return value(area.group(1)), value(edge.group(1))


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def devices(text):
    """Return (plus, minus, w_um, l_um, count) for every cap_cmim instance of a netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "cap_cmim" not in (w.lower() for w in words):
            continue
        model = [w.lower() for w in words].index("cap_cmim")
        nets = words[1:model]
        settings = {}
        for word in words[model + 1:]:
            if "=" not in word:
                raise MeasureError(f"cannot read {word!r} in: {line}")
            key, text_value = word.split("=", 1)
            settings[key.lower()] = value(text_value)
        if len(nets) != 2 or "w" not in settings or "l" not in settings:
            raise MeasureError(f"a cap_cmim needs two nets, w and l: {line}")
        count = settings.get("m", 1.0)
        if count != int(count) or count < 1:
            raise MeasureError(f"cap_cmim multiplier is not a whole count: {line}")
        found.append((nets[0].lower(), nets[1].lower(), settings["w"] * 1e6, settings["l"] * 1e6, int(count)))
    return found


def capacitance_ff(w_um, l_um, model):
    """One cap_cmim at the model's area and edge terms."""
    area, edge = model
    return (area * w_um * l_um + edge * 2 * (w_um + l_um)) * 1e15


def integrator(text, c1_top, model):
    """Return C1, C_AZ and C2 in fF of one integrator netlist, C1 being the device from c1_top to CB."""
    plates = {"C1": (c1_top.lower(), "cb"), **PLATES}
    totals = {name: 0.0 for name in plates}
    for plus, minus, w_um, l_um, count in devices(text):
        for name, pair in plates.items():
            if (plus, minus) == pair:
                totals[name] += count * capacitance_ff(w_um, l_um, model)
            elif (minus, plus) == pair:
                raise MeasureError(f"{name} has its top plate on {minus}, not on {plus}")
    missing = [name for name, total in totals.items() if total == 0]
    if missing:
        raise MeasureError(f"no cap_cmim for {', '.join(missing)}")
    return totals


def faults(totals):
    """The ways in which an integrator's capacitors miss C1 >= 100 fF and C_AZ = C2 = 4 C1."""
    found = []
    if totals["C1"] < C1_MIN_FF:
        found.append(f"C1 is {totals['C1']:.2f} fF, under {C1_MIN_FF:g} fF")
    for name in ("C_AZ", "C2"):
        ratio = totals[name] / totals["C1"]
        if abs(ratio - RATIO) > RATIO * RATIO_TOLERANCE:
            found.append(f"{name} is {ratio:.4f} C1, not {RATIO:g} C1")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check an integrator's C1, C_AZ and C2 at typical MIM.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--c1-top", required=True, help="net on C1's top plate")
    arguments = parser.parse_args(argv)
    try:
        totals = integrator(arguments.netlist.read_text(), arguments.c1_top, kit_model())
    except (OSError, MeasureError) as error:
        print(f"capacitors: {error}")
        return 1
    print(f"capacitors: {arguments.netlist}: " + ", ".join(f"{k} {v:.2f} fF" for k, v in totals.items()))
    problems = faults(totals)
    for problem in problems:
        print(f"capacitors: {arguments.netlist}: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
