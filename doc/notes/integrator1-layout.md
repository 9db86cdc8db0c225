# integrator1 layout

## Design

The first integrator is drawn by `layout/integrator1.py`, a Python script for the klayout module that reads the schematic's netlist (`build/xschem/integrator1.spice`) and writes `build/gds/integrator1.gds`. The devices are the kit's PCells (single-finger `nmos` and `pmos`, `cmim`), and the script draws the gate contacts, well taps and every wire. Now that the block is drawn its schematic carries no estimated wire loads, so LVS compares the layout with the same netlist, and every bench of signoff/lysdelta.toml simulates the extracted layout.

![integrator1](../integrator1.png)

The five decoupling plates (CDEC0 to CDEC4, 73 x 73 um and 8 pF each) fill five slots of a 3 x 2 grid. Their top plates (VDDL) are joined on TopMetal1 and their bottom plates (VSS) share one Metal5 sheet. Nothing is placed under them but Metal3 and Metal4 wiring.

The sixth slot holds the capacitor array of 5 x 5 units of 8.1 x 8.1 um. C1 is in the middle, the four units of C_AZ sit at the corners of the inner 3 x 3 and the four units of C2 at its edges, so each capacitor has its centroid at the centre and C1 touches C_AZ only at its corners. A ring of 16 dummy units surrounds them with both plates on VSS. Because the dummies are shorted, LVS drops them. VSS strips on Metal5 run through the inner gaps between the bottom plates and join the ring. Each top plate leaves its unit on a TopMetal1 tab to a TopVia1 landing in the gap below (above, for the top middle unit), and each bottom plate drops through Via4 under the unit. The two charge-cancelling capacitors (CUP, CUN) sit beside the array.

The inverter sits next to the array. The PMOS (28/0.35 um, one finger) has its own well on VDDL, and the NMOS (2/3 um) is one device. Their gates are contacted on the far side and reach G on Metal4.

The switches, their dummies, the code inverters, the precharge PMOS and the gating logic of P2D and P2N stand in two rows around a horizontal analog channel. The PMOS row is above it with its gates up, and the NMOS row is below with its gates down. Every source and drain drops to the analog channel on Metal2, and every gate goes the other way to a clock channel, so the clock lines stay on the far side of the switches. A net on more than one channel is joined at the right end on Metal4.

The header is one array of 69 fingers of 0.3/36 um in two columns of 35 rows under the NMOS row's clock channel, in one well on VDD with ties on both sides of each column. The always-on device and the six binary-weighted devices are spread over the rows in proportion to their size. Their gates run on Metal2 columns and rise to the analog channel on Metal4.

## Wiring

Each net has one Metal3 track in each channel it uses, and each pin reaches its track on a column of its own. From the top of the analog channel down lie G, X, REFN, CT, VIN and REFP, then the header codes, the gated clocks and the supplies, and at the bottom CUTN, CUTP, CB, OUT and Z. A switch between the two groups (for example SAZ between G and OUT, or S4 between CB and X) therefore has one column that ends on its track at once, so its two columns never run side by side through the channel. The row columns cross the channel on Metal1, two layers under the tracks, and rise to Metal3 at their own track.

Only two neighbours need a shield. CB beside CUTP would add to CUP alone and unbalance the charge cancellation, and CB beside OUT would hold charge that each auto-zero phase dumps, a leak of about 0.3% of a state for each fF. A VSS track lies between each of these pairs and is tied to the VSS column left of the array. The other neighbours are harmless: G and X lie across C_AZ and OUT and Z across C2, so their coupling only adds to those capacitors, and the rest are driven from low impedance in both phases (REFN, VIN, REFP, CUTN, the supplies) or at least not beside a summing node. Each track beside X, CB or OUT keeps 0.78 um from it instead of 0.26 um, because any neighbour of a summing node or of OUT loads it: by the kit's Magic extraction rules the sidewall capacitance between Metal3 tracks is about 0.175 fF/um at 0.26 um and 0.051 fF/um at 0.78 um, and these tracks are 110 to 130 um long.

No pin of the capacitor array runs under a unit of another net, because a Metal4 column under a bottom plate couples to that plate by up to 0.7 fF per unit. The pins of the left and right units run on Metal4 under their own plate to the dummy column beside them, and then down under the dummies. A higher pin takes a column further out, so no detour crosses a column, and a VSS column is placed between the pins of different units. The lower middle unit drops straight under its dummy, and the upper middle unit leaves upwards and joins the left bundle along the dummy row. C1 leaves along the gaps on either side of the unit below it.

The two plates of CUP and of CUN reach the channel on columns 1.6 um apart, with a VSS column between them that runs down to the shield under CB (the one between CB and OUT).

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
| Coupling capacitors in the extracted netlist, summed | 1,438 fF |

The sum is taken over the Cw elements of `build/extracted/integrator1.spice` (from `signoff extract signoff/integrator1.toml integrator1` on the layout of commit cae6f5e). Most of it lies on the supplies and on VSS, which also stands for the substrate in Magic's extraction.

The following couplings between sensitive nets come from the same extracted netlist, summed per net pair. The targets are estimates, about 0.3% of leak for each fF that acts like gate-drain capacitance, of what keeps stage 1's fitted leak and input weight near the schematic's. Couplings across a capacitor between the same nets (OUT and Z across C2, G and X across C_AZ) do no harm and are left out.

| Pair | fF | Target (fF) |
|---|---|---|
| CB, CUTP | 0.37 | under 0.3, equal to CB, CUTN |
| CB, CUTN | 0.61 | under 0.3, equal to CB, CUTP |
| G, OUT | 2.49 | under 1 |
| CB, OUT | 0.53 | under 1 |
| OUT, X | 0.34 | under 0.5 |
| CT, OUT | 0.45 | under 0.3 |
| CT, G | 0.08 | under 0.3 |
| CT, X | 2.52 | under 3 (acts as part of C1) |
| G, VIN | 0.05 | under 0.3 |
| CB, CT | 0.93 | under 2 |
| CB, G | 0.21 | under 1 |
| CB, X | 1.89 | under 1 |
| G, Z | 2.72 | under 1 |
| X, Z | 2.04 | under 3 |

The load on each node of the signal path, from the same netlist, against the estimate that the schematic carried before the block was drawn:

| Net | To VSS (fF) | All wiring (fF) | Shielded wiring of commit 8d2c52a (fF, all) | Schematic estimate (fF) |
|---|---|---|---|---|
| X | 35.3 | 81.2 (33.5 of it to G) | 96.9 | 10 |
| G | 29.8 | 73.3 (33.5 of it to X) | 75.9 | 5 |
| CB | 33.8 | 41.8 | 74.0 | 5 |
| Z | 33.4 | 67.9 (26.9 of it to OUT) | 82.2 | 10 |
| OUT | 52.8 | 87.6 (26.9 of it to Z) | 120.1 | 20 |
| CT | 9.6 | 51.9 | 80.6 | 10 |

What is left to VSS comes from the length of the tracks. The array's pins reach the channel between 20 and 75 um left of the rows, so X, G, Z, OUT and CB run 110 to 130 um, at about 0.065 fF/um to the substrate on Metal3, and part of that under the Metal5 sheet of the decoupling. Their Metal1 crossings add about 0.09 fF/um: X has 87 um of them, G 54, OUT 50 and CB 44 (printed by a development copy of the script). Bringing every array pin out on the side next to the rows would halve the tracks; that is not drawn.

### A fault of the extraction

Magic's extraction, as signoff runs it, gives the one charge-injection dummy on each of X, G and CB (DS5, DAZP and DS2, whose source and drain are the same net) a source area and perimeter equal to all the Metal1 of that net: as = 23.2 pm2 and ps = 203 um on X, 15.4 pm2 and 138 um on G, 12.3 pm2 and 109 um on CB, where the device has 0.17 to 0.34 pm2. These values equal the net's Metal1 area and perimeter in Magic's flat.ext exactly, and the kit's Magic rules have the diffusion resistance classes commented out, so ext2spice seems to read the Metal1 class for a terminal that shares its node with the other one. The simulated junction then adds about 24 fF to X at 0.6 V (an ngspice AC run of one sg13_lv_nmos at tt with as = 24.06 pm2 and ps = 210 um against the drawn 0.17 pm2 and 1.68 um: 24.9 fF against 0.92 fF), and about 12 to 15 fF each to G and CB. The other devices carry their own areas.

As a stand-in, the tt run folder of `signoff sim signoff/lysdelta.toml settling --corner tt` was copied, the three lines of the extracted integrator1 were given their drawn as and ps, and the deck and its post-processing were run again outside signoff (ngspice -b run.sp, then python3 -m lysdelta.settling with SIGNOFF_DIR set to the copy). The settling error fell from 18.05 to 14.23 mV (step up 181.6 mV instead of 177.9 mV). So the artefact accounts for about a quarter (3.8 of 14.3 mV) of what the extraction adds to the settling error at tt, and the wiring for the rest. The project simulates Magic's netlist as it is; signoff/pending lists the fault under extraction-junctions.

## The extracted block in the whole circuit

signoff/lysdelta.toml gives integrator1 its layout, so every bench that holds stage 1 (modulator, integrators, settling, loop) simulates the extraction; the calibration bench holds no integrator. The figures below come from `signoff sim signoff/lysdelta.toml BENCH --corner tt`, one run each, against the same runs on the schematic with its estimated wire loads (before the block was drawn into the whole circuit).

| Figure (tt) | Schematic with estimated loads | First wiring | Shields between all sensitive tracks | This layout |
|---|---|---|---|---|
| quarter_error_pct (at most 2) | 0.0 | 3.5 | 1.0 | 0.0 |
| power_uw (at most 140, stretch 90) | 40.7 | | 57.12 | 56.97 |
| ready_us (at most 20) | 4.36 | | 4.44 | 4.40 |
| gain1_db (at least 36) | 37.87 | | 37.92 | 37.885 |
| gain2_db (at least 36) | 38.21 | | 38.23 | 38.228 |
| overshoot1_pct, overshoot2_pct (at most 5) | 0, 0 | | 0, 0 | 0, 0 |
| settling error_mv (at most 1, a slow-corner row) | 3.71 | | 31.61 | 18.05 |
| loop sqnr_db (at least 68) | 67.3 | | 62.2 | 63.1 |
| leak1_pct | 6.1 | 16.4 | 9.77 | 9.82 |
| a_in1 | 0.235 | 0.282 | 0.188 | 0.218 |

The schematic's quarter-scale, power, ready-time, gain and overshoot figures are those of the CI run of commit 04130c6, its loop figures single runs of the loop bench (signoff/pending, loop_sqnr), and its settling figure a single run of the settling bench at tt on commit 8d2c52a. The column of attempt 2 holds single runs of commit 8d2c52a with integrator1's layout key added to signoff/lysdelta.toml, and the column of this layout single runs on the circuits and layout of commit cae6f5e. The first wiring's figures come from the runs described under Coupling in the first wiring; its other rows were not recorded.

Power rose by 16 uW because the layout's clock lines carry about 450 fF of wiring in all (P1 72 fF, P1B 66 fF, P2 58 fF, P1EB 45 fF and the gated clocks 25 to 41 fF each, a coupling between two clock lines counted on both), which the schematic left out; 450 fF at 1.2 V and 25 MHz is 16 uW. The settling error and the loop estimate moved because the wiring loads the summing nodes and OUT (table above): stage 1's input weight fell and its charge transfer is slower. The three wirings are the attempts of this note:

1. First wiring: tracks 0.26 um apart and columns side by side. The coupling of CUTP to CB unbalanced the charge cancellation (quarter-scale error 3.5%) and G to OUT raised the leak. Fix: the channel order, detours, Metal1 crossings and a shield between every two sensitive tracks.
2. A VSS shield between every two sensitive tracks, 0.26 um from them: the couplings fell below 3 fF, but the shields loaded X with 74 fF and CB with 66 fF, and the settling error at tt read 31.6 mV. Fix: shields only where a coupling does harm, and 0.78 um gaps beside X, CB and OUT.
3. This layout: two shields and wide gaps. The quarter-scale error is back to 0.0% and the settling error falls to 18.05 mV, still far from the schematic's 3.71 mV, because the tracks are long. In the CI run of commit cae6f5e the quarter-scale error read 0.0% at all three corners, power 56.97, 50.61 and 66.08 uW, the settling error 21.66 mV at slow (5.73 mV on the schematic) and the loop estimate 63.1, 58.4 and 58.6 dB at tt, slow and fast. The next step, not drawn, is to bring every pin of the array out on the side next to the switch rows, which would halve the tracks of X, G, Z, OUT and CB.

## The extracted gain row

The gain_first figures below come from signoff/integrator1.toml in the CI run of commit cae6f5e, on this layout; signoff/lysdelta.toml's integrators bench gave the same three figures in that run. Earlier wirings gave 37.92, 38.56 and 36.58 dB (attempt 2, `signoff sim signoff/integrator1.toml integrators --corner CORNER` on commit 1d71f3f) and 37.81, 38.47 and 36.50 dB (the first wiring), and the schematic with its estimated wire loads 37.87, 38.55 and 36.55 dB.

| Corner | gain_first (dB, at least 36) |
|---|---|
| tt | 37.88 |
| slow | 38.55 |
| fast | 36.62 |

`signoff run signoff/integrator1.toml` runs the three bench runs in about 11 minutes on two cores (19 minutes in CI, side by side with the whole circuit's runs). The bench includes the netlists of the blocks that this configuration does not list, so you must run `make all` first.

## Coupling in the first wiring

With the first wiring in the whole loop, the fitted leak of stage 1 rose from 6.1% to 16.4% and its input weight from 0.235 to 0.282. The tracks of the analog channel lay 0.26 um apart over runs of up to 90 um, so CUTP coupled 10.2 fF to CB beside the 3 fF of CUP. The Metal4 columns of the upper units ran under the bottom plates of the units below and beside each other, which gave 9.1 fF between G and OUT and 14.6 fF between X and Z. The columns of the two switch rows ran side by side through the whole channel.

The shields (then between every two neighbouring sensitive tracks) and the channel order, the detours around the array, the Metal5 strips, the spacing in the rows and the Metal1 crossings described above removed most of this coupling. What is left comes mainly from three sources. Each crossing of a sensitive track by a column of another net adds roughly 0.1 fF, and G, X, CB and OUT each have pins in both rows. The top plates of C_AZ and C2 are neighbours on TopMetal1, which gives G and Z 2.6 fF, and a TopMetal1 shield does not fit in the 3.3 um gap. CUP and CUN each keep about 0.3 fF of fringe between their plates, and the unit nearer the inverter has about 0.25 fF more.

## Limits

The extraction is capacitance only. The settling and loop rows, already unmet on the schematic, moved further with the extraction (signoff/pending). The header gates carry up to 139 fF of poly and wiring to VDD (HB5), which the code inverters drive once at start-up. Antenna rules are not checked.

## Planted fault

`tests/faults/c2_unit_without_via.patch` leaves the via off the bottom plate of one C2 unit. In a copy of the project with the patch applied, `signoff run signoff/integrator1.toml --only drc,lvs` passed DRC and failed LVS (7 MIM devices in the layout against 6 in the schematic, and Z unmatched). Its `[[fault]]` entry in signoff/integrator1.toml asks for that LVS failure.
