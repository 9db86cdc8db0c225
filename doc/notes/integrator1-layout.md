# integrator1 layout

## Design

The first integrator is drawn by `layout/integrator1.py`, a Python script for the klayout module that reads the drawn netlist and writes `build/gds/integrator1.gds`. The devices are the kit's PCells (single-finger `nmos` and `pmos`, `cmim`), and the script draws the gate contacts, well taps and every wire. The drawn netlist is the schematic's netlist without the estimated wire loads (the CW* capacitors), which the layout replaces.

![integrator1](../integrator1.png)

The five decoupling plates (CDEC0 to CDEC4, 73 x 73 um and 8 pF each) fill five slots of a 3 x 2 grid. Their top plates (VDDL) are joined on TopMetal1 and their bottom plates (VSS) share one Metal5 sheet. Nothing is placed under them but Metal3 and Metal4 wiring.

The sixth slot holds the capacitor array of 5 x 5 units of 8.1 x 8.1 um. C1 is in the middle, the four units of C_AZ sit at the corners of the inner 3 x 3 and the four units of C2 at its edges, so each capacitor has its centroid at the centre and C1 touches C_AZ only at its corners. A ring of 16 dummy units surrounds them with both plates on VSS. Because the dummies are shorted, LVS drops them. VSS strips on Metal5 run through the inner gaps between the bottom plates and join the ring. Each top plate leaves its unit on a TopMetal1 tab to a TopVia1 landing in the gap below (above, for the top middle unit), and each bottom plate drops through Via4 under the unit. The two charge-cancelling capacitors (CUP, CUN) sit beside the array.

The inverter sits next to the array. The PMOS (28/0.35 um, one finger) has its own well on VDDL, and the NMOS (2/3 um) is one device. Their gates are contacted on the far side and reach G on Metal4.

The switches, their dummies, the code inverters, the precharge PMOS and the gating logic of P2D and P2N stand in two rows around a horizontal analog channel. The PMOS row is above it with its gates up, and the NMOS row is below with its gates down. Every source and drain drops to the analog channel on Metal2, and every gate goes the other way to a clock channel, so the clock lines stay on the far side of the switches. A net on more than one channel is joined at the right end on Metal4.

The header is one array of 69 fingers of 0.3/36 um in two columns of 35 rows under the NMOS row's clock channel, in one well on VDD with ties on both sides of each column. The always-on device and the six binary-weighted devices are spread over the rows in proportion to their size. Their gates run on Metal2 columns and rise to the analog channel on Metal4.

## Wiring

Each net has one Metal3 track in each channel it uses, and each pin reaches its track on a column of its own. In the analog channel G and X lie at the top, then VIN and the references, the header codes, the supplies and the gated clocks. CUTN, CUTP, CB, OUT, Z and CT are placed at the bottom. A switch from the top group to the bottom group therefore sends one column a short way to its own track while the other column leaves it at once. A VSS shield track separates every pair of neighbouring sensitive tracks, and every shield is tied to the VSS column left of the array.

No pin of the capacitor array runs under a unit of another net, because a Metal4 column under a bottom plate couples to it by up to 0.7 fF per unit. The pins of the left and right units run on Metal4 under their own plate to the dummy column beside them and down under the dummies. The upper pin is placed further out, so that no detour crosses a column, and a VSS column separates the pins of different units. The lower middle unit drops straight under its dummy, and the upper middle unit leaves upwards and joins the left bundle along the dummy row. C1 leaves along the gaps on either side of the unit below it.

The plates of CUP and CUN reach the channel on columns 1.6 um apart with a VSS column between them that runs down to the shield under CB.

In the switch rows, a column is placed at least 4 um from a column of a net that it must not couple to (for example G and OUT, or CB and X), and 1 um from any other column. Along the rows the switches on X, Z and G come first, next to the array, and the gating logic last, so the gated clocks run only over the logic. A well tie stands between every three devices.

Every port has a label and a pin shape on its Metal3 track, with the port names and order of the subcircuit.

## Building and checking

You can draw the cell, check it and renew the picture with:

```
make netlists layout
signoff run signoff/integrator1.toml --only drc,lvs
make snapshot
```

The script prints the bounding box and the MIM total. `signoff extract signoff/integrator1.toml integrator1` writes the extracted netlist to `build/extracted/integrator1.spice`.

## Results

| Item | Value |
|---|---|
| Bounding box | 315.67 x 148.20 um (46,782 um2, which signoff reports as integrator1.area_um2) |
| MIM total | 28,289 um2 (26,645 um2 of decoupling, 1,640 um2 in the array with its dummies) |
| KLayout DRC, main and extra rules | no violation |
| LVS (Magic and netgen) | 78 devices and 26 ports match |
| Extracted wiring capacitance (integrator1.wiring_fF) | 1104 fF |

The extracted block meets gain_first, the inverter's gain in the integrators bench, at every corner. The schematic with its estimated wire loads gave 37.87, 38.55 and 36.55 dB.

| Corner | gain_first (dB, at least 36) |
|---|---|
| tt | 37.81 |
| slow | 38.47 |
| fast | 36.50 |

`signoff run signoff/integrator1.toml` ends in `SIGNOFF PASS` (about 11 minutes on two cores, nearly all of it the three bench runs). The bench includes the netlists of the blocks that this configuration does not list, so you must run `make netlists rtl` first.

In the extracted netlist no clock line couples more than 0.1 fF to X, Z or G. The largest couplings on those nets come from the run of about 90 um between the array and the switches. They are 17 fF between OUT and Z and 16 fF between G and X, which lie across C2 and C_AZ (400 fF each), and 14 fF between X and Z.

## Limits

The modulator's configuration (signoff/lysdelta.toml) still simulates the schematic of integrator1 with its estimated wire loads, and the settling bench has not been run on the extracted block. The extracted wiring includes 1,104 fF in all, most of it on the supplies, and the header gates carry up to 131 fF of poly and wiring to VDD (HB5), which the code inverters drive once at start-up. Antenna rules are not checked.
