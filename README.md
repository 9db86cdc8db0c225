# lysdelta

lysdelta is one column of a column-parallel ADC for a CMOS image sensor, built on IHP SG13G2.
It is a single-ended, second-order switched-capacitor delta-sigma modulator whose two integrator
amplifiers are single sg13_lv CMOS inverters near 5 uA (stage 2's with longer channels and a narrow PMOS for less leak), each auto-zeroed on its own capacitor and
supplied through a 6-bit PMOS header. It samples the column voltage at 25 MHz and returns a
bitstream whose mean is the input's place between REFN (0.3 V) and REFP (0.9 V), aimed at 62 dB
SNDR in 100 kHz at an oversampling ratio of 125. At power-up a successive-approximation search sets
the header code so that a replica inverter draws the 5 uA reference current, then freezes the code
and switches the replica off.

```
 VIN ─┬─[integrator1]─OUT1─[integrator2]─OUT2,G2─[comparator]─┬─ BS
      │   │      ▲              │      ▲           ▲ QCLK      │
 REFP ┴───┤      │CODE    REFP ─┤      │CODE       │           │ D (both DACs)
 REFN ────┘      │        REFN ─┘      │           │           │
 CLK ──[clockgen]── P1 P1E P2 P2E QCLK (and complements) ──────┘
 IREF ─[replica]─VREP,VREF─[refcomparator]─CMP─[calibration logic]─ CODE[5:0], DONE
 START ─────────────────────────────────────────────┘   REN, CCLK ▲
```

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit b723e20 with HOME an
empty folder, on 8 cores. It ended `SIGNOFF OPEN` for signoff/lysdelta.toml, with every miss listed
in `signoff/pending`, and `SIGNOFF PASS` for signoff/integrator1.toml. The transistor rows simulate
integrator1's extracted column layout (capacitance only, see Layout below) and the other blocks'
schematics with junction areas and estimated wire loads. The calibration bench holds no integrator.
At slow the quarter-scale and three-quarter whole-circuit runs stopped on a too-small timestep with
gear and were run again with the trapezoidal rule (doc/notes/simulation-time.md). The SNDR rows come
from the real-number model, whose parameters come from block runs on the same netlists at each
corner, and are estimates. `doc/datasheet.md` holds the same run's figures with their margins, and
after a run the values of each corner and seed are in `build/signoff/lysdelta/spec/values.csv`.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Quarter-scale density error (% of full scale) | at most 2 | 1.5 | 1.5 | 2.0 | met, none to spare at fast |
| Supply power (uW) | at most 140 (stretch 90) | 50.91 | | | met, stretch met |
| Start-up to DONE and settled local supplies (us) | at most 20 | 3.00 | 2.80 | 3.48 | met |
| Stage 1 inverter gain (dB) | at least 36 | 37.90 | 38.57 | 36.65 | met |
| Stage 2 inverter gain (dB) | at least 36 | 38.09 | 38.67 | 35.93 | **unmet at fast** |
| Stage 1 and stage 2 small-step overshoot (%) | at most 5 | 0, 0 | 0, 0 | 0, 0 | met |
| Stage 1 settling error at 16 ns (mV) | at most 1 | | 5.28 | | **unmet** |
| Calibration cycles | at most 64 | 57.5 | 57.5 | 57.5 | met |
| Replica current error, nominal (%) | at most 25 | 2.39 | 2.02 | 2.98 | met |
| SNDR at -6 dBFS, 20 kHz (dB, model) | at least 62 (stretch 66) | 56.3 | 54.6 | 55.8 | **unmet** |
| Model against transistors at 1/4, 1/2, 3/4 (% of full scale) | at most 1.5 | 0, 0, 0.5 | 0, 0.5, 1.0 | 0, 0.5, 0.5 | met |
| Search logic: bench failures, unknown outputs after reset | none | 0, 0 | | | met |
| OpenROAD flow: violations, setup and hold slack at slow and fast with 5% derate (ns) | none, at least 0 | 0, 6.54, 0.25 | | | met |
| Loop SQNR from the fitted difference equations (dB, estimate, project row) | at least 68 | 72.1 | 61.8 | 62.0 | **unmet** |

On the column layout stage 1 leaks 5.3 to 6.0% a cycle, below the schematic's 6.1%, and the model's
second harmonic reads -55 to -58 dBc, against about -50 dBc on the earlier drawing. The whole
circuit at fast over 2048 cycles read 56.8 dB SNDR with HD2 at -62.7 dBc and HD3 at -66.0 dBc on
transistors, where the model read 59.2 dB (tree of commit db08dd3, doc/notes/transistor-spectrum.md),
so the loop still misses the 62 dB row, limited by the harmonics and by stage 2's leak of 7.0% at
slow and fast. The block benches at the crossings of the specification's ranges run with `make
crossings` (doc/notes/crossings.md). The integrator and settling crossings there ran on an earlier
circuit, and on the shipped one stage 2's gain also fails at ff, 85 C, 1.14 V. `signoff/pending` lists every open
item with its reason, and `doc/notes/` holds the design notes behind each figure.

## Layout

integrator1 (the first integrator with its switches, capacitors, header and 13.9 pF of decoupling)
is one column drawn in Magic by `layout/integrator1.tcl` with the kit's device generators, and is
checked by its own configuration, `signoff/integrator1.toml`: the kit's KLayout DRC, LVS with Magic
and netgen, capacitance-only extraction and the gain row on the extracted block
(doc/notes/integrator1-layout.md). Every bench of `signoff/lysdelta.toml` that holds stage 1
simulates the same extraction.

![integrator1](doc/integrator1.png)

| Figure | Value |
|---|---|
| integrator1 area | 14,281 um2 (58.25 x 245.16 um), within the 15,000 um2 target of the lysdelta architecture (Budgets: Area), against 1,890 um2 for the inverter delta-sigma reference's whole column |
| MIM in integrator1 | 9,288 um2 of decoupling in two plates of 54 x 86 um, and 9 units of 8.14 x 8.14 um (C1 = 100.69 fF and C_AZ = C2 = 4 C1 at typical MIM, from the kit's model in `tests/test_capacitors.py`) with CUP and CUN in the array |
| Stage 1 gain on the extraction (dB) | 37.90 at tt, 38.57 at slow, 36.65 at fast (at least 36), from the CI run of commit b723e20 |

The area is printed by `make layout` and reported by `signoff run signoff/integrator1.toml` as
integrator1.area_um2. The decoupling takes two thirds of it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, 0 to 85 C |
| VIN | input | column voltage, full scale REFN to REFP |
| REFP, REFN | input | 0.9 V and 0.3 V references; REFN is also the level every bottom plate and summing node returns to |
| CLK | input | 25 MHz clock |
| IREF | input | 5 uA reference current, sunk to VSS at all times |
| START | input | low resets the search, holds the integrators reset and precharges the local supplies; the rising edge starts calibration |
| BS | output | bitstream, 1 feeds back REFP |
| DONE | output | high once the code is frozen |
| CODE5 to CODE0 | output | header code, a higher code gives more current |

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE
code models, xschem, Icarus Verilog and Python 3 with pip. The project also needs `signoff`, the
sign-off command of this design flow, on the path. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

To run the whole modulator at the typical corner at a quarter, a half and three quarters of full
scale, with the real-number model beside it, and print its figures (about 17 minutes on three
threads):

```
make modulator
```

To run every test, as CI does (Python tests, then `signoff run` over every corner, then the list of
open items; about an hour on 8 cores):

```
make check
```

Both commands install the Python packages of `requirements.txt`, netlist the schematics into
`build/xschem/` and compile the search logic and the model into `build/rtl/`. `make check` also draws integrator1 and
extracts it into `build/extracted/` with `signoff extract`, whose capacitors the Python tests check
against the kit's MIM model.

Three longer targets run outside CI. `make spectrum` runs the whole modulator at fast for 4096
cycles with a -6 dBFS tone and prints its in-band spectrum, SNDR, HD2 and HD3 beside the model's
(about 3 hours on one thread). `make datasheet RUN="CI run of commit ..."` writes the datasheet's
figure tables from the reports of a finished `make check`, and `make plots RUN="..."` draws its
plots into `doc/`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with their symbols |
| `xschem/generators/` | the Python scripts that write the leaf schematics, so a schematic is changed in its script and rewritten with `make schematics` |
| `spice/` | the hand-written levels above the leaves: `lysdelta` (top) and `lysdelta_trim` (replica, its comparator and the search logic in d_cosim) |
| `rtl/` | the calibration search and the real-number model of the modulator in SystemVerilog |
| `benches/` | ngspice testbenches, the shared bench sources, the search logic's testbenches (`benches/logic/`) and design checks run outside CI (`benches/checks/`) |
| `flow/` | the settings of the kit's stock OpenROAD flow for the search logic |
| `lysdelta/` | measurement code that turns bench waveforms into figures, the command benches, and the datasheet's and plots' generators |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the datasheet, the review of the plan and the design notes |
