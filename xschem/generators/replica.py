# Replica schematic
from integrators import LN, LP, WN, WP, header, mim_side
from schematic import Schematic

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREF"), ("ipin", "REN"),
         ("ipin", "CODE5"), ("ipin", "CODE4"), ("ipin", "CODE3"), ("ipin", "CODE2"),
         ("ipin", "CODE1"), ("ipin", "CODE0"), ("opin", "VREP"), ("opin", "VREF")]


def replica():
    schematic = Schematic(PORTS, "replica")
    header(schematic, 200, 100, enable="REN")

    schematic.text(200, 560, "Replica inverter and reference", 0.4)
    y = 680
    schematic.fet("p", "MP", 200, y, "VREP", "VREP", "VDDL", "VDDL", WP, LP,
                  note="inverter PMOS unit, own well on VDDL")
    schematic.fet("n", "MN", 200, y + 150, "VREP", "VREP", "VSS", "VSS", WN, LN,
                  note="inverter NMOS unit, 4.5 um2 for matching")
    schematic.fet("n", "MREF", 450, y + 150, "VREF", "VREF", "VSS", "VSS", WN, LN,
                  note="same unit as MN, sinks IREF at all times")
    schematic.fet("p", "MPRE", 700, y, "VDDL", "VDD", "VDD", "VDD", 1, 0.5,
                  note="off copy of the integrator precharge, for equal leakage")
    schematic.res("RREF", 450, y, "IREF", "VREF", 0.5, 0.5, "VSS",
                  note="pin strap, keeps IREF and VREF as two nets")

    side = mim_side(500)
    schematic.cap("CREP", 700, y + 150, "VREP", "VSS", side, side,
                  note="0.5 pF, equal to CREF so the kick is common-mode")
    schematic.cap("CREF", 900, y + 150, "VREF", "VSS", side, side, note="0.5 pF")
    side = mim_side(10)
    schematic.cap("CWVDDL", 1100, y + 150, "VDDL", "VSS", side, side, note="wire load on VDDL, 10 fF")
    schematic.write("replica")


if __name__ == "__main__":
    replica()
