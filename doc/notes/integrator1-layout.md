# integrator1 layout

## Design

The first integrator is one column, 58.25 x 245.16 um (14,281 um2), drawn by `layout/integrator1.tcl`, a Magic script that reads the schematic's netlist (`build/xschem/integrator1.spice`), places every transistor and capacitor with the kit's Magic device generators (`magic::gencell sg13g2::...`), draws the wiring, taps and wells, and writes `build/gds/integrator1.gds`. CUP and CUN (1.15 um, 2 fF each) are painted, because the kit's cap_cmim generator draws nothing below 2 um. Every bench of signoff/lysdelta.toml simulates the extracted layout, and LVS compares it with the same netlist.

![integrator1](../integrator1.png)

From the top down the column holds:

| Region | Contents |
|---|---|
| Capacitor array | C_AZ as a 2 x 2 group of 8.14 um units (100.69 fF each at typical MIM) on the left, C1 in the middle with CUP and CUN on an extension of its bottom plate, C2 as a 2 x 2 group on the right. The units of one capacitor share their Metal5 bottom plate and their TopMetal1 top plate. |
| Clock channel of the PMOS row | Metal3 tracks of the PMOS gates and the VDD tie |
| PMOS row | the switch PMOS, the dummies and the logic PMOS in one well on VDD, gates up |
| Analog channel | one Metal3 track per signal net, then the logic nets packed below them |
| MP | one finger of 28/0.35 um on its side, in a well of its own on VDDL, drain toward the channel |
| NMOS row | the switch NMOS, the dummies, MN and the logic NMOS, gates down, with a 3.2 um gap for MP's columns |
| Clock channel of the NMOS row, header channel | the NMOS gates and VSS, then the header's gates and supplies |
| Header | 69 fingers of 0.3/36 um stacked in one well, the binary devices spread over the stack in proportion to their size |
| Decoupling | two cap_cmim plates of 54 x 86 um (13.9 pF), one over the header and one below it |

C1's column lies between C_AZ and C2, so G's top plate is 16 um from Z's and OUT's plates. Every pin of the array leaves along its lower edge and drops straight to its track, so no signal track is longer than the array. Because the array has no dummy ring, the outer units of C2 and C_AZ see a different fringe from C1. That moves the ratios by a fraction of a percent, which the loop does not notice.

MP is drawn as one 28 um finger, as in the schematic. Split into 8 fingers of 3.5 um, 4 of 7 um, 2 of 14 um or 3 separate devices, it drew a different current in the kit's model, so the calibrated VDDL1 at fast fell from 0.758 to 0.660 V and gain_first from 36.64 to 35.45 to 35.51 dB (development copies of the integrators bench at fast on the schematic, `signoff sim signoff/integrator1.toml integrators --corner fast --schematic` with MP's line edited). The first drawing, with 8 fingers, read 35.68 dB at fast.

## Wiring

Each source and drain reaches its net's track on a column of its own: Metal2 down from the PMOS row, Metal4 up from the NMOS row, and Metal4 down from the array, so columns from the two rows never meet. The script chooses each array pin's column so that it misses every NMOS column that rises past its track, and stops on any two columns that would touch. Nets that appear in more than one channel are joined by Metal4 jumpers at the right-hand edge.

The analog channel's order, top down, is G, X, CB, CT, REFN, CUTN, CUTP, REFP, VIN, VSS, Z, OUT and VDDL, with an empty track on each side of CB, and the logic nets packed below VDDL. Three choices keep the sensitive pairs apart:

- SAZ's G terminal is joined on Metal2 to the dummy beside it and has no column of its own. Each switch has its two columns 0.51 um apart, and SAZ's G and OUT columns ran side by side for 6 to 8 um through the channel.
- MP's gate, source and drain columns rise in the gap in that order, so VDDL lies between G and OUT.
- The logic tracks lie below the signal tracks. With them on top, the logic columns of the NMOS row rose beside the CB and CT pins, and P2D coupled 0.72 fF to CB and 1.53 fF to CT.

## Extracted capacitance

The table compares the budgets of the design review (R24) with `signoff extract signoff/integrator1.toml integrator1` on the layout of commit bba5ea1, summed over the Cw elements per net and per net pair. The earlier KLayout drawing is the layout of commit cae6f5e.

| Node | Budget (fF) | This layout, all wiring (fF) | of which across its own capacitor | to VSS | Earlier drawing, all wiring |
|---|---|---|---|---|---|
| X | 3 to 8 | 34.5 | 6.6 (to G) | 6.6 | 81.2 |
| G | 3 to 8 | 21.5 | 6.6 (to X) | 6.1 | 73.3 |
| CB | 3 to 8 | 25.6 | none | 2.7 | 41.8 |
| Z | 3 to 8 | 25.8 | 10.6 (to OUT) | 6.5 | 67.9 |
| OUT | 8 to 12 | 33.9 | 10.6 (to Z) | 7.8 | 87.6 |
| CT | none | 26.4 | none | 2.8 | 51.9 |

| Pair | Budget (fF) | This layout (fF) | Earlier drawing (fF) |
|---|---|---|---|
| G, OUT | under 0.3 | 3.28 | 2.49 |
| G, Z | under 0.3 | 0.14 | 2.72 |
| CB, CUTP and CB, CUTN | under 0.3, equal | 0.75 and 0.62 | 0.37 and 0.61 |
| CB, OUT | under 1 | 0.16 | 0.53 |
| OUT, X | under 0.5 | 0.01 | 0.34 |
| CB, X | under 1 | 8.70 | 1.89 |
| Largest clock line to X, G, CB, Z | under 0.5 | 0.13, 0.22, 0.12, 0.08 | |
| All clock lines to X, G, CB, Z | | 0.37, 0.80, 0.58, 0.39 | |

The misses and their causes:

- **Node totals.** Every NMOS column that rises to a signal track crosses the logic tracks and MP's row, and most cross much of the 26-track channel, up to about 17 um in all, and runs beside its neighbours 0.31 to 0.40 um away. X has five such columns (S5, its dummy, S4 and SCP), so most of its wiring is to CB, REFN and G on neighbouring columns (development script `near2.py`, a KLayout netlist of the GDS that sums facing run lengths, not committed). The wiring to VSS is 2.7 to 7.7 fF, within or near the budget. Shorter columns need a shallower channel, which the logic tracks and MP's row prevent in this floorplan.
- **G to OUT.** Magic's extraction of SAZN, SAZP, MP and MN alone, placed apart in an empty cell, gives 1.7 fF between their gate-side and drain-side terminals, so about half of the 3.28 fF is inside the devices. The rest lies in SAZ's own source and drain strips and in their first micron of column.
- **CB to CUTP and CUTN.** The CUT tracks overlap CB's span by 12 to 16 um three and four tracks away, and the CUT pins drop beside C1's bottom plate. The two differ by 0.14 fF, 7% of CUP's 2 fF, and together they add about 1.4 fF to the leak compensation, which sets CUP and CUN's size (inverter-sizing.md).
- **CB to X.** The columns of S4, S2 and the dummies run side by side over 16 um. The coupling does no harm in operation, because X and CB are both held on REFN in P1 and joined by S4 in P2.

The fitted leak of stage 1, which the budgets were meant to protect, is lower than on the schematic with its estimated wire loads (the whole circuit section below).

## Attempts

1. MP in 8 fingers of 3.5 um in the PMOS row: DRC and LVS clean at 14,282 um2, but gain_first read 35.68 dB at fast against 36, for the reason given under Design. Fix: one 28 um finger on its side.
2. Logic tracks above the signal tracks: G to OUT 4.71 fF, P2D to CB 0.72 fF and to CT 1.53 fF. Fix: logic tracks below.
3. OUT at the top of the channel, G at the bottom, the logic tracks between them and MP's source toward the channel: G to OUT 5.04 fF, G to Z 0.90 fF, CB to CUTP and CUTN 1.44 and 1.97 fF. Not kept.
4. This layout: SAZ's G joined to its dummy, logic tracks below, MP's columns parted by VDDL. G to OUT 3.28 fF.

Each attempt was drawn, checked with `signoff run signoff/integrator1.toml --only drc,lvs` and extracted with `signoff extract`.

## Building and checking

You can draw the cell, check it and renew the picture with:

```
make netlists layout
signoff run signoff/integrator1.toml --only drc,lvs
make snapshot
```

The script prints its channels, the rows' positions and the bounding box. Magic keeps reading its console after an error in a script, so the Makefile removes the GDS first and fails when none is written.

## A fault of the extraction

Magic's extraction, as signoff runs it, gives the one charge-injection dummy on each of X, G and CB (DS5, DAZP and DS2, whose source and drain are the same net) a source area and perimeter equal to all the Metal1 of that net: as = 1.85 pm2 and ps = 17.2 um on X, 2.84 pm2 and 25.4 um on G, 1.34 pm2 and 12.6 um on CB, where the device has 0.17 to 0.34 pm2 (flat.spice of `signoff run signoff/integrator1.toml` on the layout of commit 08de639, whose wiring bbfcba4 keeps). The kit's Magic rules have the diffusion resistance classes commented out, so ext2spice seems to read the Metal1 class for a terminal that shares its node with the other one. On the earlier drawing the areas were 23.2, 15.4 and 12.3 pm2, worth about 24, 12 and 15 fF of junction. On this layout they are about a tenth of those areas, so by the same scaling the junctions add roughly 2 to 3 fF each (not simulated). The project simulates Magic's netlist as it is. signoff/pending lists the fault under extraction-junctions.

## The extracted block in the whole circuit

signoff/lysdelta.toml gives integrator1 its layout, so every bench that holds stage 1 (modulator, integrators, settling, loop, model) simulates the extraction. The column layout's figures come from the CI run of commit bbfcba4, the earlier drawing's from the CI run of commit e0b1904.

| Figure | Earlier drawing | Column layout |
|---|---|---|
| Stage 1 leak (loop fit, tt, slow, fast) | 9.8, 9.2, 11.0% | 5.3, 6.0, 5.7% |
| loop_sqnr (at least 68 dB) | 63.1, 58.4, 58.6 dB | 72.2, 62.6, 63.1 dB |
| settling_first at slow (at most 1 mV) | 21.58 mV | 5.14 mV |
| gain_first (at least 36 dB) | 37.88, 38.55, 36.62 dB | 37.90, 38.57, 36.65 dB |
| quarter_scale (at most 2%) | 0.0, 0.5, 0.5% | 1.5, 1.0, 2.0% |
| power at tt (at most 140 uW) | 56.69 uW | 50.89 uW |
| model sndr (at least 62 dB) | 49.9, 44.2, 50.7 dB | 58.1, 58.6, 56.3 dB |

Stage 1's leak is now below the schematic's 6.1%, and the loop's limit at slow and fast moves to stage 2, whose fitted leak is 7.2 and 6.7% there. The quarter-scale error rose because the input weight rose with the lighter wiring, and CUP and CUN were halved to bring it back within the row (inverter-sizing.md). Power fell by 6 uW with the shorter clock lines.

## Limits

The extraction is capacitance only. Antenna rules are not checked. The header gates carry their poly and wiring to VDD, which the code inverters drive once at start-up.

## Planted fault

`tests/faults/c2_unit_off_top_plate.patch` stops C2's shared TopMetal1 plate short of one unit, so that unit hangs from OUT with its top plate open. Its `[[fault]]` entry in signoff/integrator1.toml asks for an LVS failure, and `signoff run signoff/integrator1.toml` caught it in the CI run of commit bbfcba4 and in a run on commit 27f3fdc (faults: 1 of 1 passed).
