# Comparator schematic
from schematic import RowSchematic

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"),
         ("ipin", "LE"), ("opin", "OUT"), ("opin", "OUTB")]
WIRES = [("CLKB", 2), ("TAIL", 1.5), ("DP", 1), ("DN", 1), ("OP", 1), ("ON", 1), ("OPB", 0.5), ("ONB", 0.5),
         ("Q", 1), ("QB", 1)]


def comparator():
    schematic = RowSchematic(PORTS, "comparator")
    mos = schematic.mos

    schematic.newrow("Clock inverter")
    mos("p", "MCKP", "CLKB", "CLK", "VDD", "VDD", 6, 0.13, 1, "tail gate, resets and kick dummies")
    mos("n", "MCKN", "CLKB", "CLK", "VSS", "VSS", 3, 0.13, 1, "half of MCKP")

    schematic.newrow("StrongARM, PMOS input, outputs reset low")
    mos("p", "MTAIL", "TAIL", "CLKB", "VDD", "VDD", 10, 0.13, 2, "tail switch, keeps TAIL near VDD at the 0.6 V input")
    mos("p", "MINP", "DP", "INP", "TAIL", "TAIL", 20, 0.2, 4, "4 um2 for offset, short L for current at 0.6 V input")
    mos("p", "MINN", "DN", "INN", "TAIL", "TAIL", 20, 0.2, 4, "matched to MINP, own well on TAIL")
    mos("p", "MLP", "OP", "ON", "DP", "DP", 2, 0.13, 1, "latch PMOS")
    mos("p", "MLN", "ON", "OP", "DN", "DN", 2, 0.13, 1, "matched to MLP")
    mos("n", "MXP", "OP", "ON", "VSS", "VSS", 1, 0.13, 1, "latch NMOS, pulls the losing side down")
    mos("n", "MXN", "ON", "OP", "VSS", "VSS", 1, 0.13, 1, "matched to MXP")
    mos("n", "MRDP", "DP", "CLKB", "VSS", "VSS", 0.4, 0.13, 1, "reset, small to keep the nodes light")
    mos("n", "MRDN", "DN", "CLKB", "VSS", "VSS", 0.4, 0.13, 1, "as MRDP")
    mos("n", "MROP", "OP", "CLKB", "VSS", "VSS", 0.4, 0.13, 1, "as MRDP")
    mos("n", "MRON", "ON", "CLKB", "VSS", "VSS", 0.4, 0.13, 1, "as MRDP")

    schematic.newrow("Kickback dummies")
    mos("p", "MKP", "CLKB", "INP", "CLKB", "VDD", 11.5, 0.4, 2,
        "same area as MINP, half the overlap, channel on while the pair is off")
    mos("p", "MKN", "CLKB", "INN", "CLKB", "VDD", 11.5, 0.4, 2, "matched to MKP")

    schematic.newrow("Isolating inverters")
    mos("p", "MIPP", "OPB", "OP", "VDD", "VDD", 0.3, 0.13, 1, "narrow PMOS lowers the threshold, so the rising output trips it early")
    mos("n", "MIPN", "OPB", "OP", "VSS", "VSS", 1, 0.13, 1, "wide NMOS switches early on the rising output")
    mos("p", "MINVP", "ONB", "ON", "VDD", "VDD", 0.3, 0.13, 1, "same load on OP and ON whatever the latch holds")
    mos("n", "MINVN", "ONB", "ON", "VSS", "VSS", 1, 0.13, 1, "as MIPN")
    mos("p", "MLEP", "LEB", "LE", "VDD", "VDD", 0.6, 0.13, 1, "LE inverter, drives four small gates")
    mos("n", "MLEN", "LEB", "LE", "VSS", "VSS", 0.3, 0.13, 1, "half of MLEP")

    schematic.newrow("NAND SR latch, inputs ORed with LEB")
    for out, a, b in (("Q", "ONB", "QB"), ("QB", "OPB", "Q")):
        mos("p", f"M{out}PA", f"{out}S", a, "VDD", "VDD", 3, 0.13, 1, "OAI21, wide series PMOS carry the set")
        mos("p", f"M{out}PL", out, "LEB", f"{out}S", "VDD", 3, 0.13, 1, "series with PA, same width")
        mos("p", f"M{out}PB", out, b, "VDD", "VDD", 1, 0.13, 1, "feedback PMOS, only holds the state")
        mos("n", f"M{out}NA", f"{out}M", a, "VSS", "VSS", 1.5, 0.13, 1, "parallel NMOS for the OR")
        mos("n", f"M{out}NL", f"{out}M", "LEB", "VSS", "VSS", 1.5, 0.13, 1, "as NA")
        mos("n", f"M{out}NB", out, b, f"{out}M", "VSS", 1.5, 0.13, 1, "series feedback NMOS")

    schematic.newrow("Output buffer")
    mos("p", "MOP", "OUT", "QB", "VDD", "VDD", 4, 0.13, 1, "30 fF of switch gates per output")
    mos("n", "MON", "OUT", "QB", "VSS", "VSS", 2, 0.13, 1, "half of MOP")
    mos("p", "MOBP", "OUTB", "Q", "VDD", "VDD", 4, 0.13, 1, "as MOP")
    mos("n", "MOBN", "OUTB", "Q", "VSS", "VSS", 2, 0.13, 1, "as MON")

    schematic.newrow("Wire loads, layout estimate")
    for net, femtofarads in WIRES:
        schematic.wire(net, femtofarads, f"{femtofarads:g}f routing estimate")
    schematic.write("comparator")


if __name__ == "__main__":
    comparator()
