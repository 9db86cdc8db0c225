# Replica comparator schematic
from schematic import RowSchematic

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"),
         ("ipin", "LE"), ("opin", "OUT"), ("opin", "OUTB")]
WIRES = [("TAIL", 1.5), ("DP", 1), ("DN", 1), ("OP", 1), ("ON", 1), ("OPB", 0.5), ("ONB", 0.5),
         ("OPD", 0.5), ("OND", 0.5), ("Q", 1), ("QB", 1)]


def refcomparator():
    schematic = RowSchematic(PORTS, "refcomparator")
    mos = schematic.mos

    # The inputs sit at 0.38 to 0.47 V, where an NMOS pair stays in saturation through the whole decision.
    schematic.newrow("StrongARM, NMOS input, outputs reset high")
    mos("n", "MTAIL", "TAIL", "CLK", "VSS", "VSS", 4, 0.13, 1, "tail switch")
    mos("n", "MINP", "DP", "INP", "TAIL", "VSS", 16, 0.5, 4, "8 um2 and long L for offset")
    mos("n", "MINN", "DN", "INN", "TAIL", "VSS", 16, 0.5, 4, "matched to MINP")
    mos("n", "MXP", "OP", "ON", "DP", "VSS", 2, 0.5, 1, "latch NMOS, long L for offset")
    mos("n", "MXN", "ON", "OP", "DN", "VSS", 2, 0.5, 1, "matched to MXP")
    mos("p", "MLP", "OP", "ON", "VDD", "VDD", 2, 0.5, 1, "latch PMOS, long L for offset")
    mos("p", "MLN", "ON", "OP", "VDD", "VDD", 2, 0.5, 1, "matched to MLP")
    mos("p", "MRDP", "DP", "CLK", "VDD", "VDD", 0.5, 0.13, 1, "reset, small to keep the nodes light")
    mos("p", "MRDN", "DN", "CLK", "VDD", "VDD", 0.5, 0.13, 1, "as MRDP")
    mos("p", "MROP", "OP", "CLK", "VDD", "VDD", 0.5, 0.13, 1, "as MRDP")
    mos("p", "MRON", "ON", "CLK", "VDD", "VDD", 0.5, 0.13, 1, "as MRDP")

    schematic.newrow("Isolating buffers")
    mos("p", "MIPP", "OPB", "OP", "VDD", "VDD", 0.6, 0.13, 1, "same load on OP and ON whatever the latch holds")
    mos("n", "MIPN", "OPB", "OP", "VSS", "VSS", 0.3, 0.13, 1, "half of MIPP")
    mos("p", "MINVP", "ONB", "ON", "VDD", "VDD", 0.6, 0.13, 1, "as MIPP")
    mos("n", "MINVN", "ONB", "ON", "VSS", "VSS", 0.3, 0.13, 1, "as MIPN")
    mos("p", "MDPP", "OPD", "OPB", "VDD", "VDD", 0.6, 0.13, 1, "low once OP has fallen")
    mos("n", "MDPN", "OPD", "OPB", "VSS", "VSS", 0.3, 0.13, 1, "half of MDPP")
    mos("p", "MDNP", "OND", "ONB", "VDD", "VDD", 0.6, 0.13, 1, "low once ON has fallen")
    mos("n", "MDNN", "OND", "ONB", "VSS", "VSS", 0.3, 0.13, 1, "half of MDNP")
    mos("p", "MLEP", "LEB", "LE", "VDD", "VDD", 0.6, 0.13, 1, "LE inverter, drives four small gates")
    mos("n", "MLEN", "LEB", "LE", "VSS", "VSS", 0.3, 0.13, 1, "half of MLEP")

    schematic.newrow("NAND SR latch, inputs ORed with LEB")
    for out, a, b in (("Q", "OPD", "QB"), ("QB", "OND", "Q")):
        mos("p", f"M{out}PA", f"{out}S", a, "VDD", "VDD", 1, 0.13, 1, "OAI21, series PMOS carry the set")
        mos("p", f"M{out}PL", out, "LEB", f"{out}S", "VDD", 1, 0.13, 1, "series with PA, same width")
        mos("p", f"M{out}PB", out, b, "VDD", "VDD", 0.5, 0.13, 1, "feedback PMOS, only holds the state")
        mos("n", f"M{out}NA", f"{out}M", a, "VSS", "VSS", 0.5, 0.13, 1, "parallel NMOS for the OR")
        mos("n", f"M{out}NL", f"{out}M", "LEB", "VSS", "VSS", 0.5, 0.13, 1, "as NA")
        mos("n", f"M{out}NB", out, b, f"{out}M", "VSS", 0.5, 0.13, 1, "series feedback NMOS")

    schematic.newrow("Output buffer")
    mos("p", "MOP", "OUT", "QB", "VDD", "VDD", 1, 0.13, 1, "drives one bridge input")
    mos("n", "MON", "OUT", "QB", "VSS", "VSS", 0.5, 0.13, 1, "half of MOP")
    mos("p", "MOBP", "OUTB", "Q", "VDD", "VDD", 1, 0.13, 1, "as MOP")
    mos("n", "MOBN", "OUTB", "Q", "VSS", "VSS", 0.5, 0.13, 1, "as MON")

    schematic.newrow("Wire loads, layout estimate")
    for net, femtofarads in WIRES:
        schematic.wire(net, femtofarads, f"{femtofarads:g}f routing estimate")
    schematic.write("refcomparator")


if __name__ == "__main__":
    refcomparator()
