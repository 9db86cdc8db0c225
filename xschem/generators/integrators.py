# Integrator schematics
import math

from schematic import Schematic

# inverter and header units
WN, LN = 2, 3
WP, LP = 28, 0.35
# Stage 2 has no settling row, so its inverter trades speed for gain and a smaller gate-drain overlap.
WN2, LN2 = 2, 6
WP2, LP2 = 6, 0.6
HW, HL, H0 = 0.3, 36, 6
DRIVER_N, DRIVER_P = 0.3, 0.6

SWITCHES = {"S1": (1, 2), "S2": (1, 1), "S3P": (0.5, 3), "S3N": (1, 0.5), "S4": (1, 1), "S5": (1, 1),
            "SAZ": (2, 2), "SCP": (1, 1), "SD": (0.5, 0.5), "SR": (0.5, 1), "SU": (0.3, 0.6)}
# 8.14 um gives 100.7 fF at typical MIM with the unit's edge term, so C1 meets 100 fF. The 8.13 um
# unit also met it but read the model's SNDR at slow 10% lower, so it was not kept.
CU = 8.14
# CUP and CUN at the kit's smallest MIM side; the drawn column adds about 0.6 fF to each from CB's wiring
COMPENSATION_FF = 4

PORTS = ["VDD", "VSS", "IN", "REFP", "REFN", "START", "CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0",
         "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "CP", "CPB", "D", "DB", "OUT", "G"]

# integrator1 is drawn, so its wires come from the extracted layout and it carries no estimate
WIRES2 = [("X", 10), ("Z", 10), ("G", 5), ("OUT", 20), ("VDDL", 20), ("CB", 5), ("CDT", 5)]

# signal path rows and columns
RAIL_P, RAIL_N = 420, 480
ARRAYS = 700
CB_BUS = 1020
OUT_X = 3260


def mim_side(femtofarads):
    return round(math.sqrt(femtofarads / 1.5), 2)


def ports(first):
    names = list(PORTS)
    names[2] = first
    kinds = ["iopin", "iopin"] + ["ipin"] * 22 + ["opin", "opin"]
    return list(zip(kinds, names))


def caption(schematic, x, y, lines, size=0.2):
    for index, line in enumerate(lines):
        schematic.text(x, y + 15 * index, line, size)


def header(schematic, x0, y0, enable=None):
    schematic.text(x0, y0 - 80, "Header", 0.4)
    always_on_gate = "VSS" if enable is None else "HON"
    schematic.fet("p", "MH0", x0, y0, "VDDL", always_on_gate, "VDD", "VDD", HW * H0, HL, H0,
                  note=f"always on, {H0} header units")
    for bit in range(6):
        schematic.fet("p", f"MH{bit + 1}", x0 + 200 * (bit + 1), y0, "VDDL", f"HB{bit}", "VDD", "VDD",
                      HW * 2**bit, HL, 2**bit, note=f"bit {bit}, {2**bit} units of {HW:g}/{HL:g} as fingers")

    schematic.text(x0, y0 + 120, "Header gate drivers", 0.4)
    yd = y0 + 220
    for bit in range(6):
        x = x0 + 200 * (bit + 1)
        code, gate = f"CODE{bit}", f"HB{bit}"
        if enable is None:
            schematic.fet("p", f"MDP{bit}", x, yd, gate, code, "VDD", "VDD", DRIVER_P, 0.13, note="static driver")
            schematic.fet("n", f"MDN{bit}", x, yd + 100, gate, code, "VSS", "VSS", DRIVER_N, 0.13,
                          note="static driver, minimum size")
        else:
            schematic.fet("p", f"MDP{bit}", x, yd, gate, code, "VDD", "VDD", DRIVER_P, 0.13, note="static NAND")
            schematic.fet("p", f"MDE{bit}", x + 90, yd, gate, enable, "VDD", "VDD", DRIVER_P, 0.13,
                          note="enable", note_dy=75)
            schematic.fet("n", f"MDN{bit}", x, yd + 100, gate, code, f"HS{bit}", "VSS", DRIVER_N, 0.13,
                          note="NAND with the enable, minimum size")
            schematic.fet("n", f"MDF{bit}", x, yd + 200, f"HS{bit}", enable, "VSS", "VSS", DRIVER_N, 0.13,
                          note="minimum size")
    if enable is not None:
        schematic.fet("p", "MONP", x0, yd, "HON", enable, "VDD", "VDD", DRIVER_P, 0.13, note="static driver")
        schematic.fet("n", "MONN", x0, yd + 100, "HON", enable, "VSS", "VSS", DRIVER_N, 0.13,
                      note="enable low turns the always-on device off too")


def series_switch(schematic, name, x, y, a, b, on, on_bar, size, notes, a_side="right", title=None):
    # NMOS on the signal line with its gate up, PMOS below it with its gate down
    wn, wp = SWITCHES[size]
    n = schematic.mos("n", name + "N", x, y - 20, {"D": a, "G": on, "S": b, "B": "VSS"}, wn, 0.13,
                      D=a_side, G="up")
    p = schematic.mos("p", name + "P", x, y + 80, {"D": a, "G": on_bar, "S": b, "B": "VDD"}, wp, 0.13,
                      D=a_side, G="down")
    left, right = (b, a) if a_side == "right" else (a, b)
    for net, edge, pin in ((left, x - 50, "S" if a_side == "right" else "D"),
                           (right, x + 50, "D" if a_side == "right" else "S")):
        schematic.wire(net, (edge, y), n[pin])
        schematic.wire(net, (edge, y), (edge, y + 60), p[pin])

    schematic.wire("VSS", n["B"], (x, y + 15))
    schematic.label(x, y + 15, "VSS", flip=1)
    schematic.wire("VDD", p["B"], (x, y + 45))
    schematic.label(x, y + 45, "VDD", flip=1)
    schematic.label(*n["G"], on)
    schematic.label(*p["G"], on_bar)
    caption(schematic, x - 50, y + 115, [f"{title or name}  N {wn:g}, P {wp:g}"] + notes)
    return (x - 50, y), (x + 50, y)


def shunt_switch(schematic, name, x, y, a, b, on, on_bar, size, notes, a_side="up", title=None, beside=False):
    # NMOS left of the node with its gate left, PMOS right of it with its gate right
    wn, wp = SWITCHES[size]
    n = schematic.mos("n", name + "N", x - 70, y, {"D": a, "G": on, "S": b, "B": "VSS"}, wn, 0.13,
                      D=a_side, G="left")
    p = schematic.mos("p", name + "P", x + 70, y, {"D": a, "G": on_bar, "S": b, "B": "VDD"}, wp, 0.13,
                      D=a_side, G="right")
    top, bottom = (a, b) if a_side == "up" else (b, a)
    for net, edge in ((top, y - 30), (bottom, y + 30)):
        schematic.wire(net, (x - 50, edge), (x, edge), (x + 50, edge))

    schematic.label(*n["B"], "VSS", flip=1)
    schematic.label(*p["B"], "VDD")
    schematic.label(*n["G"], on)
    schematic.label(*p["G"], on_bar, flip=1)
    lines = [f"{title or name}  N {wn:g}, P {wp:g}"] + notes
    if beside:
        caption(schematic, x + 140, y - 7.5 * len(lines), lines)
    else:
        caption(schematic, x + 10, y + 45, lines)
    return (x, y - 30), (x, y + 30)


def dummy(schematic, name, kind, x, y, node, gate, width, notes):
    # hang below the node, drain and source both looped back to it
    bulk = "VSS" if kind == "n" else "VDD"
    pins = schematic.mos(kind, name, x, y + 80, {"D": node, "G": gate, "S": node, "B": bulk}, width, 0.13,
                         D="up", G="left")
    schematic.wire(node, (x + 20, y), pins["D"])
    schematic.wire(node, pins["S"], (x + 20, y + 130), (x + 80, y + 130), (x + 80, y))
    schematic.label(*pins["B"], bulk, flip=1)
    schematic.label(*pins["G"], gate)
    caption(schematic, x - 40, y + 145, [f"{name}  {kind.upper()} {width:g}"] + notes)


def capacitor_stack(schematic, names, x, y, left, right, plus_side, step=-50):
    # units in parallel, stacked away from the signal line
    plus, minus = (left, right) if plus_side == "left" else (right, left)
    for index, name in enumerate(names):
        schematic.capacitor(name, x, y + step * index, plus, minus, CU, CU, side=plus_side)
    if len(names) > 1:
        last = y + step * (len(names) - 1)
        schematic.wire(left, (x - 30, y), (x - 30, last))
        schematic.wire(right, (x + 30, y), (x + 30, last))
    return (x - 30, y), (x + 30, y)


def inverter_core(schematic, x, y, first):
    # MP over MN, gates tied on the left, OUT taken from the joined drains
    if first:
        sizes = (WP, LP, WN, LN)
        notes = (["weak inversion for gm, L sets gain"], ["long L for gain", "keeps the trip point up at ff"])
    else:
        sizes = (WP2, LP2, WN2, LN2)
        notes = (["narrow for 3 fF of overlap", "against C_AZ, L for gain"],
                 ["long L for gain, 10 um", "did not settle in its phase"])
    wp, lp, wn, ln = sizes
    p = schematic.mos("p", "MP", x, y - 50, {"D": "OUT", "G": "G", "S": "VDDL", "B": "VDDL"}, wp, lp,
                      D="down", G="left")
    n = schematic.mos("n", "MN", x, y + 50, {"D": "OUT", "G": "G", "S": "VSS", "B": "VSS"}, wn, ln,
                      D="up", G="left")
    schematic.wire("G", p["G"], n["G"])
    schematic.wire("OUT", p["D"], n["D"])
    for pins, net in ((p, "VDDL"), (n, "VSS")):
        schematic.label(*pins["S"], net, flip=1)
        schematic.label(*pins["B"], net, flip=1)
    caption(schematic, x + 70, y - 110, [f"MP  W {wp:g}, L {lp:g}"] + notes[0])
    caption(schematic, x + 70, y + 60, [f"MN  W {wn:g}, L {ln:g}"] + notes[1])
    return (x - 20, y), (x + 20, y)


def integrator_tail(schematic, first):
    # CB to OUT: S2, its dummy, S4, node X with S5, S_CP and C_AZ, then G, S_AZ, the inverter and C2
    sample, share = ("P1", "P2") if first else ("P2", "P1")
    sample_bar = sample + "B"
    y = 0

    s2_top, s2_bottom = shunt_switch(schematic, "S2", 1160, 200, "CB", "REFN", sample + "E", sample + "EB", "S2",
                                     ["early edge", "equal widths cancel feedthrough"])
    schematic.wire("CB", (1160, y), s2_top)
    schematic.wire("REFN", s2_bottom, (1160, RAIL_N))
    dummy(schematic, "DS2", "n", 1360, y, "CB", sample + "EB", 0.5,
          ["half-size dummy of S2", "C1 still holds VIN"] if first else ["half-size dummy of S2"])
    s4_left, s4_right = series_switch(schematic, "S4", 1580, y, "CB", "X", share + "E", share + "EB", "S4",
                                      ["early edge", "equal widths cancel", "feedthrough"], a_side="left")
    schematic.wire("CB", (CB_BUS, y), s4_left)
    schematic.label(1100, y, "CB")

    s5_top, s5_bottom = shunt_switch(schematic, "S5", 1800, 200, "X", "REFN", sample + "E", sample + "EB", "S5",
                                     ["early edge", "equal widths cancel feedthrough"])
    schematic.wire("X", (1800, y), s5_top)
    schematic.wire("REFN", s5_bottom, (1800, RAIL_N))
    dummy(schematic, "DS5", "n", 2000, y, "X", sample + "EB", 0.5, ["half size, absorbs", "the charge of S5"])
    cp_top, cp_bottom = shunt_switch(schematic, "SCP", 1760, -200, "Z", "X", "CP", "CPB", "SCP",
                                     ["equal widths cancel feedthrough"], title="S_CP")
    schematic.wire("X", cp_bottom, (1760, y))
    az_left, az_right = capacitor_stack(schematic, ["CAZA", "CAZB", "CAZC", "CAZD"], 2240, y, "X", "G", "right",
                                        step=50)
    caption(schematic, 2190, 175, ["C_AZ  4 x 100 fF", "top plate on G"])
    schematic.wire("X", s4_right, az_left)
    schematic.label(1660, y, "X")

    # Cancel S_AZ's charge on G, because X already floats when S_AZ opens and G's charge stays in the state.
    dummy(schematic, "DAZN", "n", 2360, y, "G", sample_bar, 1, ["half of the S_AZ NMOS", "takes back its charge"])
    dummy(schematic, "DAZP", "p", 2560, y, "G", sample, 1, ["half of the S_AZ PMOS"])
    az_note = ["wide for auto-zero at ss"] if first else ["equal widths cancel feedthrough"]
    saz_left, saz_right = series_switch(schematic, "SAZ", 2500, -220, "G", "OUT", sample, sample_bar, "SAZ",
                                        az_note, a_side="left", title="S_AZ")
    gate, drain = inverter_core(schematic, 2780, y, first)
    schematic.wire("G", az_right, gate)
    schematic.wire("G", (2320, y), (2320, -220), saz_left)
    schematic.label(2320, -120, "G", flip=1)
    schematic.wire("OUT", saz_right, (3080, -220), (3080, y))

    c2_left, c2_right = capacitor_stack(schematic, ["C2A", "C2B", "C2C", "C2D"], 2500, -420, "Z", "OUT", "left")
    caption(schematic, 2560, -600, ["C2  4 x 100 fF", "top plate on Z"])
    schematic.wire("Z", cp_top, (1760, -420), c2_left)
    schematic.label(1900, -420, "Z")
    schematic.wire("OUT", c2_right, (3160, -420), (3160, y))
    schematic.wire("OUT", drain, (OUT_X, y))

    schematic.text(1040, -700, "Every switch and dummy has L = 0.13 um. Widths and lengths are in um, "
                   "and a transmission gate is listed as N width, P width.", 0.25)


def arrays(schematic, decoupling_pf, wires, x0, y0):
    schematic.text(x0, y0 - 80, "Precharge and decoupling of VDDL", 0.4)
    schematic.fet("p", "MPRE", x0, y0, "VDDL", "START", "VDD", "VDD", 1, 0.5,
                  note="precharge while START is low, L=0.5u for leakage")

    # split the decoupling into MIM plates of at most 8 pF, or take the drawn plates as given
    if isinstance(decoupling_pf, list):
        plates = decoupling_pf
        total = sum(w * l * 1.5e-3 for w, l in plates)
    else:
        count = max(1, math.ceil(decoupling_pf / 8.0))
        side = round(math.sqrt(decoupling_pf * 1000 / count / 1.5), 1)
        plates = [(side, side)] * count
        total = decoupling_pf
    for index, (w, l) in enumerate(plates):
        schematic.cap(f"CDEC{index}", x0 + 250 + 200 * index, y0, "VDDL", "VSS", w, l,
                      note=f"{w * l * 1.5e-3:.1f} pF of {total:.3g}, under the MIM.g area")

    if wires:
        schematic.text(x0, y0 + 120, "Estimated wire loads (fF)", 0.4)
    for index, (net, femtofarads) in enumerate(wires):
        side = mim_side(femtofarads)
        schematic.cap(f"CW{net}", x0 + 200 * index, y0 + 220, net, "VSS", side, side,
                      note=f"{net} {femtofarads} fF")


def input_only(schematic, capacitor, top, row, reference, x, rises):
    # SUP2 rises and SUN2 drops, so each meets its own reference label between the two rows
    name = "SU" + capacitor[-1]
    left, right = series_switch(schematic, name + "1", 240, row, top, "VIN", "P1", "P1B", "SU",
                                ["small for the 2 fF load", "wider PMOS for the", "upper half of VIN"])
    schematic.wire("VIN", (120, row), left)
    schematic.label(310, row, top, flip=1)

    passes = "REFP passes on the PMOS" if reference == "REFP" else "REFN passes on the NMOS"
    notes = ["small for the 2 fF load", passes]
    if rises:
        reference_end, node_end = shunt_switch(schematic, name + "2", x, row - 80, top, reference, "P2", "P2B",
                                               "SU", notes, a_side="down", beside=True)
        stub = (x, reference_end[1] - 20)
    else:
        node_end, reference_end = shunt_switch(schematic, name + "2", x, row + 80, top, reference, "P2", "P2B",
                                               "SU", notes)
        stub = (x, reference_end[1] + 20)
    schematic.wire(top, (x, row), node_end)
    schematic.wire(reference, reference_end, stub)
    schematic.label(*stub, reference)

    side = mim_side(COMPENSATION_FF / 2)
    plus = schematic.capacitor(capacitor, 960, row, top, "CB", side, side, side="left")["plus"]
    schematic.wire(top, right, plus)
    schematic.wire("CB", (990, row), (CB_BUS, row))
    caption(schematic, 900, row + 25, [f"{capacitor}  {COMPENSATION_FF / 2:g} fF"])


def nand(schematic, name, x, y, a, b, out, middle):
    schematic.fet("p", name + "PA", x, y, out, a, "VDD", "VDD", 0.6, 0.13, note="drives one switch gate")
    schematic.fet("p", name + "PB", x + 160, y, out, b, "VDD", "VDD", 0.6, 0.13, note="small")
    schematic.fet("n", name + "NA", x, y + 100, out, a, middle, "VSS", 0.6, 0.13, note="stacked pair, 0.6 um")
    schematic.fet("n", name + "NB", x, y + 200, middle, b, "VSS", "VSS", 0.6, 0.13, note="stacked pair, 0.6 um")


def inverter(schematic, name, x, y, a, out):
    schematic.fet("p", name + "P", x, y, out, a, "VDD", "VDD", 0.6, 0.13, note="drives one switch gate")
    schematic.fet("n", name + "N", x, y + 100, out, a, "VSS", "VSS", 0.3, 0.13, note="minimum size")


def new_sheet(first):
    placed = {"VIN" if first else "IN": (40, 0, 0, 0), "REFN": (40, RAIL_N, 0, 0), "OUT": (OUT_X, 0, 0, 0),
              "REFP": (40, RAIL_P, 0, 0) if first else (20, -960, 0, 0)}
    return Schematic(ports("VIN" if first else "IN"), "integrators", placed=placed, column=(-300, -500),
                     title=(-300, -800 if first else -1160))


def integrator1():
    schematic = new_sheet(True)
    y = 0

    # VIN through S1 onto C1, with S3P and S3N taking the top plate to a reference
    schematic.wire("VIN", (40, y), (120, y))
    s1_left, s1_right = series_switch(schematic, "S1", 240, y, "CT", "VIN", "P1", "P1B", "S1",
                                      ["samples VIN in P1", "PMOS carries the", "upper half of VIN"])
    schematic.wire("VIN", (120, y), s1_left)
    for name, x, reference, rail, phase, notes in (
            ("S3P", 440, "REFP", RAIL_P, "P2D", ["REFP passes on the PMOS"]),
            ("S3N", 740, "REFN", RAIL_N, "P2N", ["small PMOS", "REFN passes on the NMOS"])):
        top, bottom = shunt_switch(schematic, name, x, 200, "CT", reference, phase, phase + "B", name, notes)
        schematic.wire("CT", (x, y), top)
        schematic.wire(reference, bottom, (x, rail))
    c1_plus, c1_minus = capacitor_stack(schematic, ["C1"], 960, y, "CT", "CB", "left")
    caption(schematic, 900, 45, ["C1  one unit", "100 fF for kT/C"])
    schematic.wire("CT", s1_right, c1_plus)
    schematic.label(310, y, "CT", flip=1)
    schematic.wire("CB", c1_minus, (CB_BUS, y))

    # references along the bottom
    schematic.wire("REFP", (40, RAIL_P), (440, RAIL_P))
    schematic.wire("REFN", (40, RAIL_N), (1800, RAIL_N))

    # input-only capacitors above C1
    schematic.wire("VIN", (120, y), (120, -480))
    input_only(schematic, "CUP", "CUTP", -240, "REFP", 440, rises=True)
    input_only(schematic, "CUN", "CUTN", -480, "REFN", 800, rises=False)
    schematic.wire("CB", (CB_BUS, y), (CB_BUS, -480))
    caption(schematic, 1080, -520, [
        "CUP and CUN add about 5% of C1 with their wiring to the input weight only, which makes",
        "up for the leak of the stage, so the DC transfer stays exact. Their tops return to REFP and REFN",
        "in P2, whose mean is mid-scale, so they add no offset."])

    integrator_tail(schematic, True)

    header(schematic, 300, ARRAYS)
    schematic.text(1900, ARRAYS - 80, "Gate S3P and S3N with D", 0.4)
    nand(schematic, "GP", 1900, ARRAYS, "P2", "D", "P2DB", "GPM")
    inverter(schematic, "IP", 2280, ARRAYS, "P2DB", "P2D")
    nand(schematic, "GN", 2560, ARRAYS, "P2", "DB", "P2NB", "GNM")
    inverter(schematic, "IN", 2940, ARRAYS, "P2NB", "P2N")
    # two plates as wide as the column, one over the header and one below it
    arrays(schematic, [(54, 86), (54, 86)], [], 300, ARRAYS + 540)
    schematic.write("integrator1")


def integrator2():
    schematic = new_sheet(False)
    y = 0

    # reference select by D, with REFP outside and REFN inside
    rows = (("SOP", -960, "REFP", "RO", "DB", "D", ["RO is the opposite", "REFP passes on the PMOS"]),
            ("SON", -720, "REFN", "RO", "D", "DB", ["RO to REFN", "REFN passes on the NMOS"]),
            ("SRN", -480, "REFN", "RD", "DB", "D", ["RD to REFN", "REFN passes on the NMOS"]),
            ("SRP", -240, "REFP", "RD", "D", "DB", ["RD follows D", "REFP passes on the PMOS"]))
    for name, row, reference, node, on, on_bar, notes in rows:
        left, right = series_switch(schematic, name, 240, row, node, reference, on, on_bar, "SR", notes)
        bus = 80 if reference == "REFP" else 130
        schematic.wire(reference, (bus, row), left)
        schematic.wire(node, right, (340, row))
    schematic.wire("REFP", (20, -960), (80, -960), (80, -240))
    schematic.wire("REFN", (130, -720), (130, -480))
    schematic.label(130, -600, "REFN")
    schematic.wire("RO", (340, -960), (340, -720))
    schematic.wire("RD", (340, -480), (340, -240))

    # C_D2 switched between RD and RO, onto CB
    for name, row, node, phase, notes in (("SDO", -840, "RO", "P2", ["C_D2 to the opposite", "reference in P2"]),
                                          ("SDD", -360, "RD", "P1", ["C_D2 to the reference", "of D in P1"])):
        left, right = series_switch(schematic, name, 560, row, "CDT", node, phase, phase + "B", "SD", notes)
        schematic.wire(node, (340, row), left)
        schematic.label(360, row, node, flip=1)
        schematic.wire("CDT", right, (760, row))
    schematic.wire("CDT", (760, -840), (760, -360))
    plus = schematic.capacitor("CD2", 960, -600, "CDT", "CB", 2.88, 2.88, side="left")["plus"]
    caption(schematic, 900, -575, ["C_D2  C2/32"])
    schematic.wire("CDT", (760, -600), plus)
    schematic.label(780, -600, "CDT", flip=1)
    schematic.wire("CB", (990, -600), (CB_BUS, -600), (CB_BUS, y))

    # IN straight onto C1
    c1_plus, c1_minus = capacitor_stack(schematic, ["C1"], 960, y, "IN", "CB", "left")
    caption(schematic, 900, 45, ["C1  one unit", "100 fF for kT/C"])
    schematic.wire("IN", (40, y), c1_plus)
    schematic.wire("CB", c1_minus, (CB_BUS, y))
    schematic.wire("REFN", (40, RAIL_N), (1800, RAIL_N))

    integrator_tail(schematic, False)

    header(schematic, 300, ARRAYS)
    arrays(schematic, 5, WIRES2, 1900, ARRAYS)
    schematic.write("integrator2")


if __name__ == "__main__":
    integrator1()
    integrator2()
