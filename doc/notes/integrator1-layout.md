# integrator1 layout

## Design

The first integrator is drawn by `layout/integrator1.py`, a Python script for the klayout module that reads the drawn netlist and writes `build/gds/integrator1.gds`. The devices are the kit's PCells (single-finger `nmos` and `pmos`, `cmim`), and the script draws the gate contacts, well taps and every wire. The drawn netlist (`build/xschem/integrator1_drawn.spice`) is the schematic's netlist without the estimated wire loads (the CW* capacitors), which the layout replaces. LVS compares the layout with it.

![integrator1](../integrator1.png)

The five decoupling plates (CDEC0 to CDEC4, 73 x 73 um and 8 pF each) fill five slots of a 3 x 2 grid. Their top plates (VDDL) are joined on TopMetal1 and their bottom plates (VSS) share one Metal5 sheet. Nothing is placed under them but Metal3 and Metal4 wiring.

The sixth slot holds the capacitor array of 5 x 5 units of 8.1 x 8.1 um. C1 is in the middle, the four units of C_AZ sit at the corners of the inner 3 x 3 and the four units of C2 at its edges, so each capacitor has its centroid at the centre and C1 touches C_AZ only at its corners. A ring of 16 dummy units surrounds them with both plates on VSS. Because the dummies are shorted, LVS drops them. VSS strips on Metal5 run through the inner gaps between the bottom plates and join the ring. Each top plate leaves its unit on a TopMetal1 tab to a TopVia1 landing in the gap below (above, for the top middle unit), and each bottom plate drops through Via4 under the unit. The two charge-cancelling capacitors (CUP, CUN) sit beside the array.

The inverter sits next to the array. The PMOS (28/0.35 um, one finger) has its own well on VDDL, and the NMOS (2/3 um) is one device. Their gates are contacted on the far side and reach G on Metal4.

The switches, their dummies, the code inverters, the precharge PMOS and the gating logic of P2D and P2N stand in two rows around a horizontal analog channel. The PMOS row is above it with its gates up, and the NMOS row is below with its gates down. Every source and drain drops to the analog channel on Metal2, and every gate goes the other way to a clock channel, so the clock lines stay on the far side of the switches. A net on more than one channel is joined at the right end on Metal4.

The header is one array of 69 fingers of 0.3/36 um in two columns of 35 rows under the NMOS row's clock channel, in one well on VDD with ties on both sides of each column. The always-on device and the six binary-weighted devices are spread over the rows in proportion to their size. Their gates run on Metal2 columns and rise to the analog channel on Metal4.

## Wiring

Each net has one Metal3 track in each channel it uses, and each pin reaches its track on a column of its own. In the analog channel G and X lie at the top, followed by VIN and the references, the header codes, the supplies and the gated clocks. CUTN, CUTP, CB, OUT, Z and CT lie at the bottom. A switch between the two groups (for example SAZ between G and OUT, or S4 between CB and X) therefore has one column that ends on its track at once, so its two columns never run side by side through the channel. A VSS shield track is placed between every two neighbouring tracks of the sensitive nets, and each shield is tied to the VSS column left of the array. The row columns cross the channel on Metal1, two layers under the tracks, and rise to Metal3 at their own track.

No pin of the capacitor array runs under a unit of another net, because a Metal4 column under a bottom plate couples to that plate by up to 0.7 fF per unit. The pins of the left and right units run on Metal4 under their own plate to the dummy column beside them, and then down under the dummies. A higher pin takes a column further out, so no detour crosses a column, and a VSS column is placed between the pins of different units. The lower middle unit drops straight under its dummy, and the upper middle unit leaves upwards and joins the left bundle along the dummy row. C1 leaves along the gaps on either side of the unit below it.

The two plates of CUP and of CUN reach the channel on columns 1.6 um apart, with a VSS column between them that runs down to the shield under CB.

In the switch rows a column is placed at least 4 um from any column of a net that it must not couple to (for example G and OUT, or CB and X), and 1 um from other columns. Along the rows the switches on X, Z and G come first, next to the array, and the gating logic last, so the gated clocks run only over the logic. A well tie is placed after every three devices.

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
| Bounding box | 375.53 x 148.20 um (55,654 um2, which signoff reports as integrator1.area_um2) |
| MIM total | 28,289 um2 (26,645 um2 of decoupling, 1,640 um2 in the array with its dummies) |
| KLayout DRC, main and extra rules | no violation |
| LVS (Magic and netgen) | the circuits match uniquely |
| Coupling capacitors in the extracted netlist, summed | 1,663 fF |

The sum is taken over the Cw elements of `build/extracted/integrator1.spice`. Most of it lies on the supplies and on the shields, which load G, X, Z, CT and CB by 52 to 74 fF each and OUT by 91 fF.

The following couplings between sensitive nets come from the same extracted netlist, summed per net pair. The targets are estimates, about 0.3% of leak for each fF that acts like gate-drain capacitance, of what keeps stage 1's fitted leak and input weight near the schematic's. Couplings across a capacitor between the same nets (OUT and Z across C2, G and X across C_AZ) do no harm and are left out.

| Pair | fF | Target (fF) |
|---|---|---|
| CB, CUTP | 0.36 | under 0.3, equal to CB, CUTN |
| CB, CUTN | 0.62 | under 0.3, equal to CB, CUTP |
| G, OUT | 2.47 | under 1 |
| OUT, X | 0.29 | under 0.5 |
| CT, OUT | 0.41 | under 0.3 |
| CT, G | 0.07 | under 0.3 |
| CT, X | 0.23 | under 0.3 |
| G, VIN | 0.04 | under 0.3 |
| CB, CT | 0.88 | under 2 |
| CB, G | 0.20 | under 1 |
| CB, X | 1.80 | under 1 |
| G, Z | 2.72 | under 1 |
| X, Z | 2.12 | under 3 |

With this block in the loop, `signoff sim signoff/lysdelta.toml loop --corner tt` fits stage 1 as follows. The same run gives sqnr_db = 62.2, so the loop still misses loop_sqnr (at least 68 dB).

| Figure | Schematic with estimated loads | First layout | This layout |
|---|---|---|---|
| leak1_pct | 6.1 | 16.4 | 9.77 |
| a_in1 | 0.235 | 0.282 | 0.188 |

The input weight now lies below the schematic's value. The shields load the summing nodes more than the estimated wire loads did (X by 74 fF instead of 10 fF), which slows the charge transfer. In a run made before the Metal1 crossings were added, placing the shields 0.76 um from their neighbours instead of 0.26 um cut these loads by about a third and raised the input weight from 0.199 to 0.216, at slightly more coupling.

The gain_first figures below come from `signoff sim signoff/integrator1.toml integrators --corner CORNER` on commit 1d71f3f, with the shielded wiring. The first wiring gave 37.81, 38.47 and 36.50 dB, and the schematic with its estimated wire loads 37.87, 38.55 and 36.55 dB.

| Corner | gain_first (dB, at least 36) |
|---|---|
| tt | 37.92 |
| slow | 38.56 |
| fast | 36.58 |

`signoff run signoff/integrator1.toml` runs the three bench runs in about 11 minutes on two cores. The bench includes the netlists of the blocks that this configuration does not list, so you must run `make all` first.

## Coupling in the first wiring

With the first wiring in the whole loop, the fitted leak of stage 1 rose from 6.1% to 16.4% and its input weight from 0.235 to 0.282. The tracks of the analog channel lay 0.26 um apart over runs of up to 90 um, so CUTP coupled 10.2 fF to CB beside the 3 fF of CUP. The Metal4 columns of the upper units ran under the bottom plates of the units below and beside each other, which gave 9.1 fF between G and OUT and 14.6 fF between X and Z. The columns of the two switch rows ran side by side through the whole channel.

The shields and the channel order, the detours around the array, the Metal5 strips, the spacing in the rows and the Metal1 crossings described above removed most of this coupling. What is left comes mainly from three sources. Each crossing of a sensitive track by a column of another net adds roughly 0.1 fF, and G, X, CB and OUT each have pins in both rows. The top plates of C_AZ and C2 are neighbours on TopMetal1, which gives G and Z 2.6 fF, and a TopMetal1 shield does not fit in the 3.3 um gap. CUP and CUN each keep about 0.3 fF of fringe between their plates, and the unit nearer the inverter has about 0.25 fF more.

## Limits

The modulator's configuration (signoff/lysdelta.toml) still simulates integrator1's schematic with its estimated wire loads, because with either wiring in the whole circuit the quarter-scale, settling and loop rows moved far (see signoff/pending). The header gates carry up to 139 fF of poly and wiring to VDD (HB5), which the code inverters drive once at start-up. Antenna rules are not checked.

## Planted fault

`tests/faults/c2_unit_without_via.patch` leaves the via off the bottom plate of one C2 unit. In a copy of the project with the patch applied, `signoff run signoff/integrator1.toml --only drc,lvs` passed DRC and failed LVS (7 MIM devices in the layout against 6 in the schematic, and Z unmatched). Its `[[fault]]` entry in signoff/integrator1.toml asks for that LVS failure.
