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
            "SAZ": (2, 2), "SCP": (1, 1), "SD": (0.5, 0.5), "SR": (0.5, 1)}
CU = 8.1
COMPENSATION_FF = 6

PORTS = ["VDD", "VSS", "IN", "REFP", "REFN", "START", "CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0",
         "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "CP", "CPB", "D", "DB", "OUT", "G"]

PMOS_NOTES = {
    "S1": "PMOS carries the upper half of VIN",
    "S3P": "REFP passes on the PMOS",
    "S3N": "small, REFN passes on the NMOS",
    "SRP": "REFP passes on the PMOS",
    "SOP": "REFP passes on the PMOS",
    "SRN": "REFN passes on the NMOS",
    "SON": "REFN passes on the NMOS",
    "SUP1": "wider PMOS for the upper half of VIN",
    "SUN1": "wider PMOS for the upper half of VIN",
    "SUP2": "REFP passes on the PMOS",
    "SUN2": "REFN passes on the NMOS",
}

WIRES1 = [("X", 10), ("Z", 10), ("G", 5), ("OUT", 20), ("VDDL", 50), ("CT", 10), ("CB", 5)]
WIRES2 = [("X", 10), ("Z", 10), ("G", 5), ("OUT", 20), ("VDDL", 20), ("CB", 5), ("CDT", 5)]


def mim_side(femtofarads):
    return round(math.sqrt(femtofarads / 1.5), 2)


def ports(first):
    names = list(PORTS)
    names[2] = first
    kinds = ["iopin", "iopin"] + ["ipin"] * 22 + ["opin", "opin"]
    return list(zip(kinds, names))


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


def transmission_gate(schematic, name, x, y, a, b, on, on_bar, wn, wp, note=None):
    schematic.fet("n", name + "N", x, y, a, on, b, "VSS", wn, 0.13, note=note)
    schematic.fet("p", name + "P", x + 110, y, a, on_bar, b, "VDD", wp, 0.13,
                  note=PMOS_NOTES.get(name, "same width as the NMOS, so feedthrough cancels"), note_dy=75)


def switch(schematic, name, x, y, a, b, on, on_bar, size, note):
    transmission_gate(schematic, name, x, y, a, b, on, on_bar, *SWITCHES[size], note=note)


def dummy(schematic, name, x, y, node, gate, note="half-size dummy, absorbs the channel charge"):
    schematic.fet("n", name, x, y, node, gate, node, "VSS", 0.5, 0.13, note=note)


def gate_dummies(schematic, x, y, phase, phase_bar):
    # Cancel S_AZ's charge on G, because X already floats when S_AZ opens and G's charge stays in the state.
    schematic.fet("n", "DAZN", x, y, "G", phase_bar, "G", "VSS", 1, 0.13,
                  note="half of S_AZ's NMOS, takes back its channel charge")
    schematic.fet("p", "DAZP", x + 110, y, "G", phase, "G", "VDD", 1, 0.13,
                  note="half of S_AZ's PMOS", note_dy=75)


def core(schematic, x0, y0, decoupling_pf, wires, first=True):
    schematic.text(x0, y0 - 80, "Inverter and precharge", 0.4)
    if first:
        schematic.fet("p", "MP", x0, y0, "OUT", "G", "VDDL", "VDDL", WP, LP,
                      note="weak inversion for gm, L sets gain")
        schematic.fet("n", "MN", x0, y0 + 150, "OUT", "G", "VSS", "VSS", WN, LN,
                      note="long L for gain, keeps trip point up at ff")
    else:
        schematic.fet("p", "MP", x0, y0, "OUT", "G", "VDDL", "VDDL", WP2, LP2,
                      note="narrow for 3 fF of overlap against C_AZ, L for gain")
        schematic.fet("n", "MN", x0, y0 + 150, "OUT", "G", "VSS", "VSS", WN2, LN2,
                      note="long L for gain, 10 um did not settle in its phase")
    schematic.fet("p", "MPRE", x0 + 250, y0, "VDDL", "START", "VDD", "VDD", 1, 0.5,
                  note="precharge while START is low, L=0.5u for leakage")

    # split the decoupling into MIM plates of at most 8 pF
    count = max(1, math.ceil(decoupling_pf / 8.0))
    side = round(math.sqrt(decoupling_pf * 1000 / count / 1.5), 1)
    for index in range(count):
        schematic.cap(f"CDEC{index}", x0 + 450 + 150 * index, y0 + 50, "VDDL", "VSS", side, side,
                      note=f"{decoupling_pf / count:.1f} pF of {decoupling_pf:g}, under the MIM.g area")

    schematic.text(x0, y0 + 260, "Estimated wire loads (fF)", 0.4)
    for index, (net, femtofarads) in enumerate(wires):
        side = mim_side(femtofarads)
        schematic.cap(f"CW{net}", x0 + 150 * index, y0 + 360, net, "VSS", side, side,
                      note=f"{net} {femtofarads} fF")


def capacitors(schematic, x0, y0, c1_plus):
    schematic.text(x0, y0 - 80, "C1, C2 and C_AZ, 100 fF units", 0.4)
    schematic.cap("C1", x0, y0, c1_plus, "CB", CU, CU, note="C1, one unit, 100 fF for kT/C")
    for index, letter in enumerate("ABCD"):
        schematic.cap(f"C2{letter}", x0 + 150 * (index + 1), y0, "Z", "OUT", CU, CU,
                      note="C2 unit of 4, top plate on Z" if index == 0 else "C2 unit of 4")
    for index, letter in enumerate("ABCD"):
        schematic.cap(f"CAZ{letter}", x0 + 150 * (index + 5), y0, "G", "X", CU, CU,
                      note="C_AZ unit of 4, top plate on G" if index == 0 else "C_AZ unit of 4")


def nand(schematic, name, x, y, a, b, out, middle):
    schematic.fet("p", name + "PA", x, y, out, a, "VDD", "VDD", 0.6, 0.13, note="drives one switch gate")
    schematic.fet("p", name + "PB", x + 90, y, out, b, "VDD", "VDD", 0.6, 0.13, note="small", note_dy=75)
    schematic.fet("n", name + "NA", x, y + 100, out, a, middle, "VSS", 0.6, 0.13, note="stacked pair, 0.6 um")
    schematic.fet("n", name + "NB", x, y + 200, middle, b, "VSS", "VSS", 0.6, 0.13, note="stacked pair, 0.6 um")


def inverter(schematic, name, x, y, a, out):
    schematic.fet("p", name + "P", x, y, out, a, "VDD", "VDD", 0.6, 0.13, note="drives one switch gate")
    schematic.fet("n", name + "N", x, y + 100, out, a, "VSS", "VSS", 0.3, 0.13, note="minimum size")


def integrator1():
    schematic = Schematic(ports("VIN"), "integrators")
    header(schematic, 300, 100)
    core(schematic, 300, 700, 40, WIRES1)
    capacitors(schematic, 300, 1350, "CT")

    schematic.text(300, 1520, "Switches", 0.4)
    y = 1620
    switch(schematic, "S1", 300, y, "CT", "VIN", "P1", "P1B", "S1", "S1, sample VIN in P1")
    switch(schematic, "S2", 550, y, "CB", "REFN", "P1E", "P1EB", "S2", "S2, early edge")
    switch(schematic, "S3P", 800, y, "CT", "REFP", "P2D", "P2DB", "S3P", "S3P, PMOS carries REFP")
    switch(schematic, "S3N", 1050, y, "CT", "REFN", "P2N", "P2NB", "S3N", "S3N, NMOS carries REFN")
    y += 200
    switch(schematic, "S4", 300, y, "CB", "X", "P2E", "P2EB", "S4", "S4, early edge")
    switch(schematic, "S5", 550, y, "X", "REFN", "P1E", "P1EB", "S5", "S5, early edge")
    switch(schematic, "SAZ", 800, y, "G", "OUT", "P1", "P1B", "SAZ", "S_AZ, wide for ss auto-zero")
    switch(schematic, "SCP", 1050, y, "Z", "X", "CP", "CPB", "SCP", "S_CP")
    dummy(schematic, "DS5", 1300, y, "X", "P1EB")
    dummy(schematic, "DS2", 1550, y, "CB", "P1EB", note="half-size dummy of S2, C1 still holds VIN")
    gate_dummies(schematic, 1300, y + 200, "P1", "P1B")

    side = mim_side(COMPENSATION_FF / 2)
    schematic.text(1300, 1240, "Leak compensation", 0.4)
    schematic.text(1300, 1280, "Input-only capacitors, 6% of C1, that raise the input weight over the DAC weight "
                   "by the leak of the stage, so the DC transfer stays exact. Their tops return to REFP and REFN "
                   "in P2, whose mean is mid-scale, so they add no offset.", 0.15)
    schematic.cap("CUP", 1300, 1350, "CUTP", "CB", side, side, note="3 fF, to REFP in P2")
    schematic.cap("CUN", 1450, 1350, "CUTN", "CB", side, side, note="3 fF, to REFN in P2")
    transmission_gate(schematic, "SUP1", 1800, y - 200, "CUTP", "VIN", "P1", "P1B", 0.3, 0.6, note="small, 3 fF load")
    transmission_gate(schematic, "SUN1", 2050, y - 200, "CUTN", "VIN", "P1", "P1B", 0.3, 0.6, note="small, 3 fF load")
    transmission_gate(schematic, "SUP2", 1800, y, "CUTP", "REFP", "P2", "P2B", 0.3, 0.6, note="small, 3 fF load")
    transmission_gate(schematic, "SUN2", 2050, y, "CUTN", "REFN", "P2", "P2B", 0.3, 0.6, note="small, 3 fF load")

    schematic.text(300, y + 150, "Gate S3P and S3N with D", 0.4)
    y += 250
    nand(schematic, "GP", 300, y, "P2", "D", "P2DB", "GPM")
    inverter(schematic, "IP", 550, y, "P2DB", "P2D")
    nand(schematic, "GN", 800, y, "P2", "DB", "P2NB", "GNM")
    inverter(schematic, "IN", 1050, y, "P2NB", "P2N")
    schematic.write("integrator1")


def integrator2():
    schematic = Schematic(ports("IN"), "integrators")
    header(schematic, 300, 100)
    core(schematic, 300, 700, 5, WIRES2, first=False)
    capacitors(schematic, 300, 1350, "IN")
    schematic.cap("CD2", 300 + 150 * 9, 1350, "CDT", "CB", 2.88, 2.88, note="C_D2 = C2/32")

    schematic.text(300, 1520, "Switches, phases exchanged", 0.4)
    y = 1620
    switch(schematic, "S2", 300, y, "CB", "REFN", "P2E", "P2EB", "S2", "S2, early edge")
    switch(schematic, "S4", 550, y, "CB", "X", "P1E", "P1EB", "S4", "S4, early edge")
    switch(schematic, "S5", 800, y, "X", "REFN", "P2E", "P2EB", "S5", "S5, early edge")
    switch(schematic, "SAZ", 1050, y, "G", "OUT", "P2", "P2B", "SAZ", "S_AZ")
    y += 200
    switch(schematic, "SCP", 300, y, "Z", "X", "CP", "CPB", "SCP", "S_CP")
    dummy(schematic, "DS5", 1300, y, "X", "P2EB")
    dummy(schematic, "DS2", 1550, y, "CB", "P2EB", note="half-size dummy of S2")
    gate_dummies(schematic, 1300, y + 200, "P2", "P2B")
    switch(schematic, "SDO", 550, y, "CDT", "RO", "P2", "P2B", "SD", "C_D2 to the opposite reference in P2")
    switch(schematic, "SDD", 800, y, "CDT", "RD", "P1", "P1B", "SD", "C_D2 to the reference of D in P1")

    schematic.text(300, y + 150, "Reference select by D", 0.4)
    y += 250
    switch(schematic, "SRP", 300, y, "RD", "REFP", "D", "DB", "SR", "RD follows D")
    switch(schematic, "SRN", 550, y, "RD", "REFN", "DB", "D", "SR", "RD to REFN")
    switch(schematic, "SOP", 800, y, "RO", "REFP", "DB", "D", "SR", "RO is the opposite")
    switch(schematic, "SON", 1050, y, "RO", "REFN", "D", "DB", "SR", "RO to REFN")
    schematic.write("integrator2")


if __name__ == "__main__":
    integrator1()
    integrator2()
