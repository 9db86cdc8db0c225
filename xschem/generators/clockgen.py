# Clock generator schematic
from schematic import RowSchematic

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "DONE"), ("ipin", "CEN")] + \
        [("opin", name) for name in "P1 P1B P1E P1EB P2 P2B P2E P2EB CP1 CP1B CP2 CP2B QCLK CCLK".split()]

# widths in um, delay cells as (PMOS width, NMOS width, length, MIM side)
INPUT1 = (1, 0.5)
INPUT2 = (2, 1)
RESTORE = (1, 0.5)
STROBE_DELAY = (0.9, 0.3, 1, 4.1)
EARLY_DELAY = (0.9, 0.3, 0.5, 2.2)
GAP_DELAY = (0.9, 0.3, 1, 4.45)
NOR = (2, 0.5)
EARLY = (1, 0.5)
DRIVER = (4, 2)
QUANTIZER = (2, 1)
CCLK_GATE = (2, 0.5)
AOI = (2, 1)
RESET_DRIVER = (2, 1)
WIRES = [("CK", 3), ("CKD", 2), ("CKDB", 2), ("S1", 2), ("S2", 2), ("FB1", 3), ("FB2", 3)]


def inverter(schematic, name, a, y, size, l=0.13, note=""):
    wp, wn = size
    schematic.mos("p", f"M{name}P", y, a, "VDD", "VDD", wp, l, 1, note or "twice the NMOS for equal edges")
    schematic.mos("n", f"M{name}N", y, a, "VSS", "VSS", wn, l, 1, "pairs with the PMOS above")


def nor2(schematic, name, a, b, y, note="", size=NOR):
    wp, wn = size
    schematic.mos("p", f"M{name}PA", f"{name}_S", a, "VDD", "VDD", wp, 0.13, 1,
                  note or "series PMOS, wide for the rising edge")
    schematic.mos("p", f"M{name}PB", y, b, f"{name}_S", "VDD", wp, 0.13, 1, "series PMOS, same as PA")
    schematic.mos("n", f"M{name}NA", y, a, "VSS", "VSS", wn, 0.13, 1, "parallel NMOS, light input load")
    schematic.mos("n", f"M{name}NB", y, b, "VSS", "VSS", wn, 0.13, 1, "same as NA")


# y = not(a1 a2 + b)
def aoi21(schematic, name, a1, a2, b, y, note=""):
    wp, wn = AOI
    schematic.mos("p", f"M{name}PA1", f"{name}_S", a1, "VDD", "VDD", wp, 0.13, 1, note or "AOI21 pull-up, two in series")
    schematic.mos("p", f"M{name}PA2", f"{name}_S", a2, "VDD", "VDD", wp, 0.13, 1, "as PA1")
    schematic.mos("p", f"M{name}PB", y, b, f"{name}_S", "VDD", wp, 0.13, 1, "as PA1")
    schematic.mos("n", f"M{name}NA1", y, a1, f"{name}_M", "VSS", wn, 0.13, 1, "series pair for A1 and A2")
    schematic.mos("n", f"M{name}NA2", f"{name}_M", a2, "VSS", "VSS", wn, 0.13, 1, "as NA1")
    schematic.mos("n", f"M{name}NB", y, b, "VSS", "VSS", wn, 0.13, 1, "as NA1")


def delay(schematic, name, a, y, cell, note=""):
    wp, wn, l, side = cell
    inverter(schematic, name + "A", a, name + "_R", (wp, wn), l, note)
    schematic.cap(f"C{name}", name + "_R", "VSS", side, side, "MIM sets the delay with the long inverter")
    inverter(schematic, name + "B", name + "_R", y, RESTORE, note="small, restores the edge with little crowbar")


def clockgen():
    schematic = RowSchematic(PORTS, "clockgen")

    schematic.newrow("Input buffer")
    inverter(schematic, "IN1", "CLK", "CKB", INPUT1, note="small load on the CLK pin")
    inverter(schematic, "IN2", "CKB", "CK", INPUT2, note="drives the strobe delay and NQ")

    schematic.newrow("Strobe delay, sets the QCLK lead")
    delay(schematic, "DLS", "CK", "CKD", STROBE_DELAY, "lead of QCLK ahead of P1E")
    inverter(schematic, "DLI", "CKD", "CKDB", RESTORE, note="second polarity for the P1 side")

    schematic.newrow("Non-overlap core")
    nor2(schematic, "NS1", "CKDB", "FB2", "S1", "P1 set, held off by the P2 feedback")
    nor2(schematic, "NS2", "CKD", "FB1", "S2")

    for k in "12":
        schematic.newrow(f"Phase {k} drivers")
        inverter(schematic, f"E{k}", f"S{k}", f"E{k}N", EARLY, note="fans out to the early drivers")
        inverter(schematic, f"P{k}EDRV", f"E{k}N", f"P{k}E", DRIVER, note="60 fF of switch gates plus wire")
        inverter(schematic, f"P{k}EBDRV", f"S{k}", f"P{k}EB", DRIVER, note="same load as the early phase")
        delay(schematic, f"DLE{k}", f"S{k}", f"S{k}D", EARLY_DELAY, "late phase falls after the early one")
        nor2(schematic, f"NL{k}", f"S{k}", f"S{k}D", f"L{k}", "late phase rises with the early one")
        inverter(schematic, f"P{k}DRV", f"L{k}", f"P{k}", DRIVER, note="60 fF of switch gates plus wire")
        inverter(schematic, f"P{k}BPRE", f"L{k}", f"L{k}N", EARLY, note="predriver for the complement")
        inverter(schematic, f"P{k}BDRV", f"L{k}N", f"P{k}B", DRIVER, note="same load as the late phase")
        delay(schematic, f"DLF{k}", f"S{k}D", f"FB{k}", GAP_DELAY, "non-overlap gap")

    schematic.newrow("Quantizer and replica strobes")
    nor2(schematic, "NQ", "CK", "S2", "QN", "evaluate from CLK fall until P2 starts")
    inverter(schematic, "QB", "QN", "QBN", EARLY, note="feeds the QCLK driver and the CCLK gate")
    inverter(schematic, "QDRV", "QBN", "QCLK", QUANTIZER, note="one comparator clock input")
    inverter(schematic, "CENI", "CEN", "CENB", (0.5, 0.3), note="static input, minimum size")
    nor2(schematic, "NC", "QBN", "CENB", "CCLK", "gated copy of QCLK", CCLK_GATE)

    schematic.newrow("Integrator reset drives")
    inverter(schematic, "DONEI", "DONE", "DONEB", (0.5, 0.3), note="static input, minimum size")
    aoi21(schematic, "CP1G", "P1", "DONEB", "P2E", "CP1B", "CP1B = not(P2E or P1 and not DONE)")
    inverter(schematic, "CP1DRV", "CP1B", "CP1", RESET_DRIVER, note="15 fF of switch gates")
    aoi21(schematic, "CP2G", "P2", "DONEB", "P1E", "CP2B")
    inverter(schematic, "CP2DRV", "CP2B", "CP2", RESET_DRIVER, note="15 fF of switch gates")

    schematic.newrow("Wire loads, layout estimate")
    for net, femtofarads in WIRES:
        schematic.wire(net, femtofarads, f"{femtofarads:g}f routing estimate")
    schematic.write("clockgen")


if __name__ == "__main__":
    clockgen()
