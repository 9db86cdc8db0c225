# integrator1 layout

import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

NETLIST, GDS = sys.argv[1], sys.argv[2]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

WIRE = 0.24
TRACK_PITCH = 0.5
COLUMN_SPACE = 0.45
ROW_COLUMN_SPACE = 1.0
UNIT = 8.1
UNIT_GAP = 3.3
UNIT_PITCH = UNIT + UNIT_GAP
DECAP_GAP = 1.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")
pcells = {}


def snap(value):
    return round(value * 200) / 200


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(snap(x), snap(y))))


def via(lower, upper, x, y):
    """A stack of vias between two metals, with pads that meet the minimum areas."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        square(VIAS[level], x, y, 0.19)
    for level in range(first, last + 1):
        if level == 0:
            box("Metal1", x - 0.14, y - 0.17, x + 0.14, y + 0.17)
        else:
            box(METALS[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def landing(x, y):
    """A TopVia1 from a top-plate tab onto a Metal5 island, and a Via4 down to Metal4."""
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.62)
    square("Via4", x, y, 0.19)
    box("Metal4", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def metres(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.e]+)([unpf]?)", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# read the drawn netlist
ports, devices = [], []
with open(NETLIST) as deck:
    lines = deck.read().replace("\n+", " ").splitlines()
for line in lines:
    words = line.split()
    if not words or words[0].startswith("*"):
        continue
    if words[0].lower() == ".subckt":
        ports = words[2:]
    elif words[0][0] in "Xx":
        values = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices.append({"name": words[0][1:], "model": nets[-1], "nets": nets[:-1],
                        "w": metres(values["w"]) * 1e6, "l": metres(values["l"]) * 1e6,
                        "ng": int(values.get("ng", 1))})
print(f"integrator1: {len(devices)} devices, {len(ports)} ports")

# sort the devices by role
header = [d for d in devices if d["model"] == "sg13_lv_pmos" and d["l"] > 30]
inverter = {d["name"]: d for d in devices if d["name"] in ("MP", "MN")}
capacitors = [d for d in devices if d["model"] == "cap_cmim"]
decaps = [d for d in capacitors if d["name"].startswith("CDEC")]
units = [d for d in capacitors if abs(d["w"] - UNIT) < 1e-3]
small_caps = [d for d in capacitors if d not in decaps and d not in units]
rows = {"p": [], "n": []}
for device in devices:
    if device["model"].startswith("sg13_lv") and device not in header and device["name"] not in inverter:
        rows["p" if device["model"].endswith("pmos") else "n"].append(device)


# route each pin on a column of its own to its net's track in one channel
class Channel:
    def __init__(self, name):
        self.name, self.nets, self.pins = name, [], []

    def add(self, net, x, y, layer):
        """A pin. Pins on the analog channel claim their column at once, so that the rows can avoid it."""
        # follow the pin's detour on Metal4, and start its column where the detour ends
        path = detours.pop((snap(x), snap(y)), [])
        for (x1, y1), (x2, y2) in zip([(x, y)] + path, path):
            box("Metal4", min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2, max(x1, x2) + WIRE / 2, max(y1, y2) + WIRE / 2)
        x, y = path[-1] if path else (x, y)
        if net not in self.nets:
            self.nets.append(net)
        self.pins.append((net, snap(x), snap(y), layer))
        if self.name == "analog":
            ty = analog_height - analog_offsets[self.nets.index(net)]
            register(layer, snap(x), min(y, ty) - 0.145, max(y, ty) + 0.145)
            column_net[(layer, snap(x))] = net


analog, above, below = Channel("analog"), Channel("clock_above"), Channel("clock_below")
detours, column_net = {}, {}


SENSITIVE = ["G", "X", "Z", "OUT", "CT", "CB", "CUTP", "CUTN", "VIN", "REFP", "REFN"]
SUPPLIES = ["VDD", "VDDL", "VSS"]
GATED = ["P2D", "P2DB", "P2N", "P2NB", "GPM", "GNM"]


# G and X at the top, and the nets that switches join to them at the bottom, so that the two columns
# of a switch part at once. Neighbours across a capacitor (G and X across C_AZ, OUT and Z across C2)
# or driven from low impedance in both phases need no shield between them.
TOP = ["G", "X", "REFN", "CT", "VIN", "REFP"]
BOTTOM = ["CUTN", "CUTP", "CB", "OUT", "Z"]
# CB beside a charge-cancelling plate would unbalance CUP and CUN, and CB beside OUT would hold
# charge that each auto-zero phase dumps, a leak of about 0.3% for each fF
SHIELDED = [("CUTP", "CB"), ("CB", "OUT")]
# every track beside a summing node (X in both phases, CB while S4 is closed) or beside OUT loads it
# and slows the charge transfer, so those gaps are three times the minimum
WIDE = ["X", "CB", "OUT"]


def order_analog(nets):
    middle = [n for n in nets if n not in SENSITIVE + SUPPLIES + GATED]
    ordered = []
    for net in [n for n in TOP + middle + GATED + SUPPLIES + BOTTOM if n in nets]:
        if ordered and (ordered[-1], net) in SHIELDED:
            ordered.append(f"shield{len(ordered)}")
        ordered.append(net)
    return ordered


def track_offsets(nets):
    """The depth of each track below the channel's top edge, with the wide gaps beside WIDE nets."""
    offsets, depth = [], 0.0
    for index, net in enumerate(nets):
        wide = index and (net in WIDE or nets[index - 1] in WIDE) and {net, nets[index - 1]} != {"G", "X"}
        depth += TRACK_PITCH + (2 * (TRACK_PITCH - WIRE) if wide else 0.0)
        offsets.append(depth)
    return offsets


def rank(device):
    """Switches on X, Z and G first, then the other switches, the code inverters, and the gating logic last."""
    nets = set(device["nets"][:3])
    if nets & {"X", "Z", "G"}:
        return 0
    if nets & set(GATED):
        return 3
    if nets & set(SENSITIVE):
        return 1
    return 2


for members in rows.values():
    members.sort(key=rank)


# keep the columns on each layer apart
columns = {"Metal2": [], "Metal4": []}


def register(layer, x, y1, y2):
    y1, y2 = sorted((y1, y2))
    for other_x, other_1, other_2 in columns[layer]:
        if abs(other_x - x) < COLUMN_SPACE - 1e-6 and y1 < other_2 + 0.205 and other_1 < y2 + 0.205:
            raise SystemExit(f"integrator1: {layer} columns at x={x:.3f} and x={other_x:.3f} collide")
    columns[layer].append((x, y1, y2))


# measure the kit's single-finger PCells
def mos_geometry(device):
    length = device["l"]
    return {"width": 0.68 + length, "left": 0.15, "right": 0.53 + length, "gate": 0.34 + length / 2}


def gate_pad(x, edge, direction, length):
    """A poly pad, contact and Metal1 beyond the end of the gate, with a via to Metal2. Returns the via's y."""
    far = edge + direction * 0.52
    half = max(0.15, length / 2)
    box("GatPoly", x - length / 2, edge, x + length / 2, edge + direction * 0.3)
    box("GatPoly", x - half, edge + direction * 0.22, x + half, far)
    centre = edge + direction * 0.37
    square("Cont", x, centre, 0.16)
    box("Metal1", x - 0.18, centre - 0.13, x + 0.18, centre + 0.13)
    square("Via1", x, centre, 0.19)
    return centre


def sd_via(x, y):
    square("Via1", x, y, 0.19)
    box("Metal1", x - 0.14, y - 0.17, x + 0.14, y + 0.17)


# size the channels from the nets on each side
for device in rows["p"] + rows["n"]:
    drain, gate, source, _ = device["nets"]
    analog.nets += [n for n in (drain, source) if n not in analog.nets]
    side = above if device in rows["p"] else below
    side.nets += [gate] if gate not in side.nets else []
for net in ["G", "OUT", "VSS", "VDD", "VDDL", "X", "Z", "CT", "CB", "CUTP", "CUTN"] + [d["nets"][1] for d in header]:
    if net not in analog.nets:
        analog.nets.append(net)
analog.nets = order_analog(analog.nets)
analog_offsets = track_offsets(analog.nets)
analog_height = analog_offsets[-1] + TRACK_PITCH

# set the rows beside the analog channel
p_bottom = analog_height + 1.2
n_top = -1.2

# place the decoupling plates left of the origin, VDDL on TopMetal1, VSS on one Metal5 sheet
decap_size = decaps[0]["w"]
decap_pitch = decap_size + DECAP_GAP
grid = [(0, 0), (1, 0), (2, 0), (0, 1), (1, 1)]
grid_right = -8.0
grid_left = grid_right - 3 * decap_pitch + DECAP_GAP
grid_bottom = analog_height / 2 - decap_pitch + DECAP_GAP / 2
for column_index, row_index in grid:
    x = grid_left + column_index * decap_pitch
    y = grid_bottom + row_index * decap_pitch
    place("cmim", x, y, w=f"{decap_size}u", l=f"{decap_size}u")
lower_top = grid_bottom + decap_size + 0.04
upper_right = grid_left + 2 * decap_pitch - DECAP_GAP + 0.04
box("TopMetal1", grid_left - 0.04, grid_bottom - 0.04, grid_right + 0.04, lower_top)
box("TopMetal1", grid_left - 0.04, lower_top - 1, upper_right, grid_bottom + decap_pitch + decap_size + 0.04)
box("Metal5", grid_left - 0.6, grid_bottom - 0.6, grid_right + 0.6, grid_bottom + decap_size + 0.6)
box("Metal5", grid_left - 0.6, grid_bottom, grid_left + 2 * decap_pitch - DECAP_GAP + 0.6,
    grid_bottom + decap_pitch + decap_size + 0.6)

# bring VDDL out on a tab of the lower right plate, and VSS down from the sheet
tab_y = analog_height / 2 - 2.5
island_x = grid_right + 3.2
box("TopMetal1", grid_right - 6, tab_y - 0.82, island_x + 0.82, tab_y + 0.82)
landing(island_x, tab_y)
analog.add("VDDL", island_x, tab_y, "Metal4")
sheet_x = grid_right - 1.2
via("Metal4", "Metal5", sheet_x, tab_y - 3.5)
analog.add("VSS", sheet_x, tab_y - 3.5, "Metal4")

print("integrator1: capacitor array")

# place C1 in the middle of the free slot, with C2 and C_AZ alternating around it
roles = {}
c2 = [d for d in units if d["name"].startswith("C2")]
caz = [d for d in units if d["name"].startswith("CAZ")]
c1 = [d for d in units if d["name"] == "C1"]
roles[(2, 2)] = c1[0]
for (i, j), device in zip([(2, 1), (3, 2), (2, 3), (1, 2)], c2):
    roles[(i, j)] = device
for (i, j), device in zip([(1, 1), (3, 1), (3, 3), (1, 3)], caz):
    roles[(i, j)] = device
array_x = grid_left + 2 * decap_pitch + 5.0
array_y = p_bottom + 1.2


def unit_corner(i, j):
    return array_x + i * UNIT_PITCH, array_y + j * UNIT_PITCH


# Lead every pin out under the dummies or along a gap, never under a unit of another net, because
# a Metal4 run under a bottom plate couples to it as much as 0.7 fF per unit.
# The outer columns are ordered by the height of their pins, so that no detour crosses a column.
left_x, _ = unit_corner(0, 0)
right_x, _ = unit_corner(4, 0)
outer = {(2, 3): (left_x + 0.4, left_x + 1.1), (1, 3): (left_x + 2.9, left_x + 3.6),
         (1, 2): (left_x + 5.4, left_x + 6.1), (1, 1): (left_x + 7.9, left_x + 8.6),
         (3, 3): (right_x + 8.6, right_x + 7.9), (3, 2): (right_x + 6.1, right_x + 5.4),
         (3, 1): (right_x + 3.6, right_x + 2.9)}
# start each shield at the height of the lower group beside it, below the detours of the higher one
shields = [(left_x + 2.0, 3), (left_x + 4.5, 2), (left_x + 7.0, 1), (right_x + 7.0, 2), (right_x + 4.5, 1)]
for shield_column, row in shields:
    analog.add("VSS", shield_column, array_y + row * UNIT_PITCH + UNIT / 2, "Metal4")

def plan_detours(i, j, device, top_x):
    x, y = unit_corner(i, j)
    bottom_x = top_x + 0.9
    if (i, j) in outer:
        bottom_column, top_column = outer[(i, j)]
        if (i, j) == (2, 3):
            turn = y + UNIT_PITCH + UNIT / 2
            detours[(snap(bottom_x), snap(y + UNIT / 2))] = [(bottom_x, turn), (bottom_column, turn)]
            detours[(snap(top_x), snap(y + UNIT + 1.2))] = [(top_column, y + UNIT + 1.2)]
        else:
            detours[(snap(bottom_x), snap(y + UNIT / 2))] = [(bottom_column, y + UNIT / 2)]
            detours[(snap(top_x), snap(y - 1.2))] = [(top_column, y - 1.2)]
    elif device in c1:
        # take C1 out along the gaps on either side of the unit below it
        left_gap, right_gap = x - UNIT_GAP / 2, x + UNIT + UNIT_GAP / 2
        detours[(snap(bottom_x), snap(y + UNIT / 2))] = [(right_gap, y + UNIT / 2)]
        detours[(snap(top_x), snap(y - 1.2))] = [(left_gap, y - 1.2)]


for i in range(5):
    for j in range(5):
        x, y = unit_corner(i, j)
        place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
        device = roles.get((i, j))
        if device is None:
            continue
        top_net, bottom_net = device["nets"]
        # keep the pins of the right-hand units near the side they leave by
        lane = 5 if i == 3 else 0
        plan_detours(i, j, device, x + 1.2 + 0.9 * lane)
        top_x = x + 1.2 + 0.9 * lane
        bottom_x = top_x + 0.9
        # drop the bottom plate to Metal4
        via("Metal4", "Metal5", bottom_x, y + UNIT / 2)
        analog.add(bottom_net, bottom_x, y + UNIT / 2, "Metal4")
        # take the top plate out on a tab into the gap below
        island_y = y - 1.2
        if (i, j) == (2, 3):
            # the unit above is a dummy, so this tab can go up instead
            island_y = y + UNIT + 1.2
            box("TopMetal1", top_x - 0.82, y + UNIT - 1.0, top_x + 0.82, island_y + 0.63)
        else:
            box("TopMetal1", top_x - 0.82, island_y - 0.63, top_x + 0.82, y + 1.0)
        landing(top_x, island_y)
        analog.add(top_net, top_x, island_y, "Metal4")

# join both plates of the dummies into one ring on VSS
ring = [(i, j) for i in range(5) for j in range(5) if (i, j) not in roles]
for i, j in ring:
    x, y = array_x + i * UNIT_PITCH, array_y + j * UNIT_PITCH
    if (i + 1, j) in ring and j in (0, 4):
        box("TopMetal1", x + UNIT - 1, y + 0.27, x + UNIT_PITCH + 1, y + UNIT - 0.27)
        box("Metal5", x + UNIT, y - 0.6, x + UNIT_PITCH, y + UNIT + 0.6)
    if (i, j + 1) in ring and i in (0, 4):
        box("TopMetal1", x + 0.27, y + UNIT - 1, x + UNIT - 0.27, y + UNIT_PITCH + 1)
        box("Metal5", x - 0.6, y + UNIT, x + UNIT + 0.6, y + UNIT_PITCH)
# run VSS strips on Metal5 through the inner gaps, between the bottom plates of neighbouring units
for index in (1, 2):
    x = array_x + index * UNIT_PITCH + UNIT + UNIT_GAP / 2
    box("Metal5", x - 0.25, array_y + UNIT / 2, x + 0.25, array_y + 4 * UNIT_PITCH + UNIT / 2)
    y = array_y + index * UNIT_PITCH + UNIT
    box("Metal5", array_x + UNIT / 2, y + 0.95, array_x + 4 * UNIT_PITCH + UNIT / 2, y + 1.35)
box("Metal5", array_x - 3.2, array_y - 0.6, array_x, array_y + UNIT + 0.6)
box("TopMetal1", array_x - 2.9, array_y + 1.0, array_x + 1.0, array_y + 2.64)
square("TopVia1", array_x - 2.0, array_y + 1.82, 0.42)
shield_x = array_x - 2.0
via("Metal4", "Metal5", shield_x, array_y + UNIT / 2 + 1.0)
analog.add("VSS", shield_x, array_y + UNIT / 2 + 1.0, "Metal4")
array_right = array_x + 4 * UNIT_PITCH + UNIT + 0.6

# place the charge-cancelling capacitors beside the array
for index, device in enumerate(small_caps):
    size = device["w"]
    x = array_right + 2.0 + index * 6.0
    y = array_y + 6.0
    place("cmim", x, y, w=f"{size}u", l=f"{size}u")
    top_net, bottom_net = device["nets"]
    centre = x + size / 2
    # part the two plates' columns and run a VSS shield between them down past CB's track
    via("Metal4", "Metal5", centre + 1.0, y + size / 2)
    analog.add(bottom_net, centre + 1.0, y + size / 2, "Metal4")
    analog.add(analog.nets[analog.nets.index("CB") + 1], centre + 0.2, y + size / 2, "Metal4")
    island_y = y - 0.6 - 0.21 - 0.31 - 0.3
    box("TopMetal1", centre - 1.42, island_y - 0.63, centre + 0.82, y + size - 0.075)
    landing(centre - 0.6, island_y)
    analog.add(top_net, centre - 0.6, island_y, "Metal4")
small_right = array_right + 2.0 + len(small_caps) * 6.0


def ntap(x1, y1, x2, y2):
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    contacts(x1, y1, x2, y2)


def ptap(x1, y1, x2, y2):
    ntap(x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def contacts(x1, y1, x2, y2):
    count_x = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.36))
    count_y = max(1, int((y2 - y1 - 0.14 + 0.18) / 0.36))
    start_x = (x1 + x2) / 2 - (count_x - 1) * 0.18
    start_y = (y1 + y2) / 2 - (count_y - 1) * 0.18
    for a in range(count_x):
        for b in range(count_y):
            square("Cont", start_x + 0.36 * a, start_y + 0.36 * b, 0.16)


def far_gate_device(device, x, y, kind):
    """A transistor above the analog channel whose gate reaches it on Metal4."""
    geometry = mos_geometry(device)
    place(kind, x, y, w=f"{device['w']}u", l=f"{device['l']}u", ng=1)
    drain, gate, source, _ = device["nets"]
    for net, offset in ((drain, geometry["left"]), (source, geometry["right"])):
        sd_via(x + offset, y + 0.17)
        analog.add(net, x + offset, y + 0.17, "Metal2")
    centre = gate_pad(x + geometry["gate"], y + device["w"], 1, device["l"])
    via("Metal1", "Metal4", x + geometry["gate"], centre)
    analog.add(gate, x + geometry["gate"], centre, "Metal4")
    return geometry["width"]


# place the inverter with its gate on the far side, each device in its own well or beside its own tie
print("integrator1: inverter, switches and header")
mp_x = small_right + 3.0
width = far_gate_device(inverter["MP"], mp_x, p_bottom, "pmos")
ntap(mp_x + width + 0.6, p_bottom, mp_x + width + 1.0, p_bottom + inverter["MP"]["w"])
box("NWell", mp_x - 0.5, p_bottom - 0.5, mp_x + width + 1.5, p_bottom + inverter["MP"]["w"] + 0.5)
sd_via(mp_x + width + 0.8, p_bottom + 0.17)
analog.add(inverter["MP"]["nets"][2], mp_x + width + 0.8, p_bottom + 0.17, "Metal2")
mn_x = mp_x + width + 4.0
width = far_gate_device(inverter["MN"], mn_x, p_bottom, "nmos")
ptap(mn_x + width + 0.75, p_bottom, mn_x + width + 1.15, p_bottom + 1.2)
sd_via(mn_x + width + 0.95, p_bottom + 0.17)
analog.add("VSS", mn_x + width + 0.95, p_bottom + 0.17, "Metal2")
inverter_right = mn_x + width + 1.5

# place the PMOS row above the analog channel with gates up, and the NMOS row below with gates down
rows_left = inverter_right + 3.0
tap_every = 3


# Columns from the two rows run side by side through the whole channel, so keep the nets that
# must not couple a few microns apart.
HARMFUL = {frozenset(pair) for pair in [("G", "OUT"), ("OUT", "X"), ("CB", "X"), ("X", "Z"), ("G", "Z"), ("CB", "G"),
                                        ("CT", "X"), ("CT", "G"), ("CT", "OUT"), ("G", "VIN"), ("VIN", "X"),
                                        ("OUT", "VIN"), ("CB", "CUTP"), ("CB", "CUTN"), ("CB", "CT")]}
HARMFUL_SPACE = 4.0


def column_space(net, other):
    return HARMFUL_SPACE if frozenset((net, other)) in HARMFUL else ROW_COLUMN_SPACE


def place_item(item, kind, x):
    """Place a transistor, or a well tap for None, at the first x whose columns are free. Returns its right edge."""
    direction = 1 if kind == "pmos" else -1
    if item is None:
        offsets, width = [(0.2, "VDD" if kind == "pmos" else "VSS")], 0.4
    else:
        geometry = mos_geometry(item)
        offsets = [(geometry["left"], item["nets"][0]), (geometry["right"], item["nets"][2])]
        width = geometry["width"]
    while not all(abs(other - (x + o)) >= column_space(net, column_net.get(("Metal2", other)))
                  for o, net in offsets for other, _, _ in columns["Metal2"]):
        x += 0.05
    x = snap(x)
    if item is None:
        height = 1.0
        y1 = p_bottom if kind == "pmos" else n_top - height
        (ntap if kind == "pmos" else ptap)(x, y1, x + width, y1 + height)
        via_y = y1 + 0.2 if kind == "pmos" else y1 + height - 0.2
        sd_via(x + 0.2, via_y)
        analog.add("VDD" if kind == "pmos" else "VSS", x + 0.2, via_y, "Metal2")
        return x + width
    w = item["w"]
    y1 = p_bottom if kind == "pmos" else n_top - w
    place(kind, x, y1, w=f"{w}u", l=f"{item['l']}u", ng=1)
    drain, gate, source, _ = item["nets"]
    via_y = y1 + 0.17 if kind == "pmos" else y1 + w - 0.17
    for net, offset in ((drain, geometry["left"]), (source, geometry["right"])):
        sd_via(x + offset, via_y)
        analog.add(net, x + offset, via_y, "Metal2")
    edge = y1 + w if kind == "pmos" else y1
    centre = gate_pad(x + geometry["gate"], edge, direction, item["l"])
    (above if kind == "pmos" else below).add(gate, x + geometry["gate"], centre, "Metal2")
    return x + width


# place both rows together, so that their columns interleave
queues = {}
for kind, members in (("pmos", rows["p"]), ("nmos", rows["n"])):
    queue = []
    for index, device in enumerate(members):
        queue += [None] * (index % tap_every == 0) + [device]
    queues[kind] = queue + [None]
cursor = {"pmos": rows_left, "nmos": rows_left}
while any(queues.values()):
    kind = min((k for k in queues if queues[k]), key=lambda k: cursor[k])
    cursor[kind] = place_item(queues[kind].pop(0), kind, cursor[kind]) + 0.75
p_right, n_right = cursor["pmos"], cursor["nmos"]
p_height = max(d["w"] for d in rows["p"])
n_height = max(d["w"] for d in rows["n"])
box("NWell", rows_left - 0.6, p_bottom - 0.6, p_right, p_bottom + p_height + 0.4)
above_base = p_bottom + p_height + 1.4
below_base = n_top - n_height - 1.4

# spread the header's fingers over one array under the lower clock channel, in proportion to each device
fingers = []
for device in header:
    fingers += [device] * device["ng"]
slots_per_column = (len(fingers) + 1) // 2
order, placed = [], {d["name"]: 0 for d in header}
for slot in range(len(fingers)):
    choice = max(header, key=lambda d: d["ng"] * (slot + 1) / len(fingers) - placed[d["name"]])
    placed[choice["name"]] += 1
    order.append(choice)
finger_length = header[0]["l"]
finger_span = finger_length + 0.68
tap_width, tap_gap = 0.4, 0.6
header_left = rows_left
column_left = [header_left + tap_width + tap_gap, header_left + 2 * (tap_width + tap_gap) + finger_span + tap_gap]
header_pitch = 1.2
header_top = below_base - TRACK_PITCH * len(below.nets) - 1.5
header_bottom = header_top - slots_per_column * header_pitch
gate_nets = [d["nets"][1] for d in header]

# draw the fingers with a gate contact on each net's own column
for slot, device in enumerate(order):
    side, row_index = divmod(slot, slots_per_column)
    x = column_left[side]
    y = header_top - (row_index + 1) * header_pitch
    place("pmos", x, y, w="0.3u", l=f"{finger_length}u", ng=1)
    pad_x = x + 4.0 + 2.0 * gate_nets.index(device["nets"][1])
    box("GatPoly", pad_x - 0.15, y + 0.37, pad_x + 0.15, y + 0.67)
    square("Cont", pad_x, y + 0.52, 0.16)
    box("Metal1", pad_x - 0.18, y + 0.39, pad_x + 0.18, y + 0.65)
    square("Via1", pad_x, y + 0.52, 0.19)
# bring the gate columns, the source and drain bars and the ties up to the analog channel on Metal4
for side, x in enumerate(column_left):
    for index, net in enumerate(gate_nets):
        pad_x = x + 4.0 + 2.0 * index
        box("Metal2", pad_x - WIRE / 2, header_bottom, pad_x + WIRE / 2, header_top + 0.5)
        via("Metal2", "Metal4", pad_x, header_top + 0.5)
        analog.add(net, pad_x, header_top + 0.5, "Metal4")
    box("pSD", x - 0.18, header_bottom - 0.3, x + finger_span + 0.18, header_top + 0.3)
    ends = (x + 0.15, x + finger_span - 0.15)
    nets = ("VDDL", "VDD") if side == 0 else ("VDD", "VDDL")
    for bar_x, net in zip(ends, nets):
        box("Metal1", bar_x - 0.08, header_bottom, bar_x + 0.08, header_top + 0.4)
        via("Metal1", "Metal4", bar_x, header_top + 0.4)
        analog.add(net, bar_x, header_top + 0.4, "Metal4")
tap_columns = [header_left, column_left[0] + finger_span + tap_gap, column_left[1] + finger_span + tap_gap]
for x in tap_columns:
    ntap(x, header_bottom, x + tap_width, header_top - 0.6)
    via("Metal1", "Metal4", x + tap_width / 2, header_top - 0.8)
    analog.add("VDD", x + tap_width / 2, header_top - 0.8, "Metal4")
header_right = tap_columns[-1] + tap_width
box("NWell", header_left - 0.6, header_bottom - 0.6, header_right + 0.6, header_top + 0.6)

# give each net a track in each channel, and join the channels of a shared net on a Metal4 spine
print("integrator1: tracks")
track_y = {}
for index, net in enumerate(analog.nets):
    track_y[("analog", net)] = analog_height - analog_offsets[index]
for index, net in enumerate(above.nets):
    track_y[("clock_above", net)] = above_base + TRACK_PITCH * index
for index, net in enumerate(below.nets):
    track_y[("clock_below", net)] = below_base - TRACK_PITCH * index
spine_left = max(p_right, n_right) + 1.0
shared = [net for net in analog.nets + above.nets + below.nets
          if sum(net in channel.nets for channel in (analog, above, below)) > 1]
spine = {}
for net in shared:
    if net in spine:
        continue
    ys = [y for (name, other), y in track_y.items() if other == net]
    x = spine_left
    while any(abs(other - x) < COLUMN_SPACE and min(ys) - 0.4 < high and low < max(ys) + 0.4
              for other, low, high in columns["Metal4"]):
        x += 0.05
    spine[net] = snap(x)
    register("Metal4", spine[net], min(ys) - 0.145, max(ys) + 0.145)

# draw the columns and the tracks
extent = {}
for channel in (analog, above, below):
    for net, x, y, layer in channel.pins:
        ty = track_y[(channel.name, net)]
        if layer == "Metal2" and channel is analog:
            # cross the analog channel on Metal1, two layers under the tracks, to weaken the coupling at each crossing
            edge = analog_height + 0.45 if y > ty else -0.45
            box("Metal2", x - WIRE / 2, min(y, edge) - 0.145, x + WIRE / 2, max(y, edge) + 0.145)
            for end in (edge, ty):
                square("Via1", x, end, 0.19)
                box("Metal1", x - 0.14, end - 0.17, x + 0.14, end + 0.17)
            box("Metal1", x - WIRE / 2, min(edge, ty), x + WIRE / 2, max(edge, ty))
            box("Metal2", x - 0.13, ty - 0.28, x + 0.13, ty + 0.28)
            square("Via2", x, ty, 0.19)
        elif layer == "Metal2":
            register("Metal2", x, min(y, ty) - 0.145, max(y, ty) + 0.145)
            box("Metal2", x - WIRE / 2, min(y, ty) - 0.145, x + WIRE / 2, max(y, ty) + 0.145)
            square("Via2", x, ty, 0.19)
        else:
            if channel is not analog:
                register("Metal4", x, min(y, ty) - 0.145, max(y, ty) + 0.145)
            box("Metal4", x - WIRE / 2, min(y, ty) - 0.145, x + WIRE / 2, max(y, ty) + 0.145)
            square("Via3", x, ty, 0.19)
        low, high = extent.get((channel.name, net), (x, x))
        extent[(channel.name, net)] = (min(low, x), max(high, x))
for net, x in spine.items():
    ys = [y for (name, other), y in track_y.items() if other == net]
    box("Metal4", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)
    for (name, other), y in track_y.items():
        if other == net:
            square("Via3", x, y, 0.19)
            low, high = extent.get((name, net), (x, x))
            extent[(name, net)] = (min(low, x), max(high, x))
# run each shield from the VSS column left of the array to the end of its longer neighbour
for index, net in enumerate(analog.nets):
    if net.startswith("shield"):
        neighbours = [extent[("analog", other)] for other in analog.nets[index - 1:index + 2:2]]
        own = extent.get(("analog", net), (shield_x, shield_x))
        extent[("analog", net)] = (shield_x, max([high for _, high in neighbours] + [own[1]]))
        square("Via3", shield_x, track_y[("analog", net)], 0.19)
        box("Metal4", shield_x - 0.15, track_y[("analog", net)] - 0.25, shield_x + 0.15, track_y[("analog", net)] + 0.25)
# carry the VSS column at the left down to the lowest shield
lowest = min(track_y[("analog", net)] for net in analog.nets if net.startswith("shield"))
box("Metal4", shield_x - WIRE / 2, lowest - 0.25, shield_x + WIRE / 2, track_y[("analog", "VSS")])
for (name, net), (low, high) in extent.items():
    y = track_y[(name, net)]
    high = max(high, low + 0.6)
    extent[(name, net)] = (low, high)
    box("Metal3", low - 0.15, y - WIRE / 2, high + 0.15, y + WIRE / 2)

# label the ports on their tracks
for port in ports:
    for name in ("analog", "clock_above", "clock_below"):
        if (name, port) in extent:
            low, _ = extent[(name, port)]
            y = track_y[(name, port)]
            box_layer = layout.layer(30, 2)
            top.shapes(box_layer).insert(pya.DBox(snap(low - 0.1), snap(y - WIRE / 2 + 0.02), snap(low + 0.3), snap(y + WIRE / 2 - 0.02)))
            top.shapes(layout.layer(30, 25)).insert(pya.DText(port, pya.DTrans(snap(low), snap(y))))
            break
    else:
        raise SystemExit(f"integrator1: port {port} has no track")

# flatten, drop the PCells' own texts, and write
top.flatten(-1, True)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) != (30, 25):
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)

# report the size
bbox = top.dbbox()
mim = pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS["MIM"])))
print(f"integrator1: bounding box {bbox.width():.2f} um x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2")
print(f"integrator1: MIM total {mim.area() * layout.dbu ** 2:.0f} um2")
print(f"integrator1: wrote {GDS}")
