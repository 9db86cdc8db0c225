# lysdelta datasheet

lysdelta is one column of a column-parallel ADC for a CMOS image sensor, on IHP SG13G2. It is a
single-ended, second-order, single-bit switched-capacitor delta-sigma modulator. It samples the
column voltage at 25 MHz and returns a bitstream whose mean is the input's place between REFN and
REFP, aimed at 62 dB SNDR in 100 kHz at an oversampling ratio of 125. Each integrator amplifier is a
single sg13_lv CMOS inverter near 5 uA, auto-zeroed on its own capacitor and supplied through a
6-bit PMOS header. At power-up a successive-approximation search sets the header code so that a
replica inverter draws the 5 uA reference current, then freezes the code and switches the replica
off.

```
 VIN ─┬─[integrator1]─OUT1─[integrator2]─OUT2,G2─[comparator]─┬─ BS
      │   │      ▲              │      ▲           ▲ QCLK      │
 REFP ┴───┤      │CODE    REFP ─┤      │CODE       │           │ D (both DACs)
 REFN ────┘      │        REFN ─┘      │           │           │
 CLK ──[clockgen]── P1 P1E P2 P2E QCLK (and complements) ──────┘
 IREF ─[replica]─VREP,VREF─[refcomparator]─CMP─[calibration logic]─ CODE[5:0], DONE
 START ─────────────────────────────────────────────┘   REN, CCLK ▲
```

The figures below come from ngspice on the transistors unless a row says otherwise. Each figure
names its source: the extracted layout of integrator1 (capacitance only) with the other blocks as
schematics carrying junction areas and estimated wire loads, the schematics alone, or the
real-number model, whose SNDR and noise are estimates.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, 0 to 85 C |
| VIN | input | column voltage, full scale from REFN to REFP |
| REFP, REFN | input | 0.9 V and 0.3 V references. REFN is also the level to which every bottom plate and summing node returns |
| CLK | input | 25 MHz clock |
| IREF | input | 5 uA reference current, sunk to VSS at all times |
| START | input | low resets the search, holds the integrators reset and precharges the local supplies. The rising edge starts calibration |
| BS | output | bitstream, 1 feeds back REFP |
| DONE | output | high once the code is frozen |
| CODE5 to CODE0 | output | header code, a higher code gives more current |

The benches drive the pins as a column would see them: VIN behind 5 kohm with 1 pF of column line,
REFP and REFN behind 50 ohm, CLK with 0.2 ns edges behind 100 ohm, IREF with 10 Mohm in parallel,
START with 1 ns edges and 20 fF on each output.

## Operation

### Power-up

Hold START low while VDD ramps and while CLK starts. With START low the search is reset to code
100000, DONE is low, the integrators are held in reset and both local supplies are precharged, so
the 40 pF of stage 1's decoupling does not have to charge through the header. In the benches the
supply ramps in 1 us, CLK starts at the end of the ramp and START rises 0.5 us later.

### Calibration

The rising edge of START starts the search. After two cycles of the reset synchroniser, each of the
six code bits takes 8 cycles: 7 for the replica to settle at the trial code and 1 to strobe the
replica comparator. A bit stays set when the replica draws less than IREF. An 8-cycle verify step
then holds the final code, and DONE rises on the 58th rising CLK edge after START. From then on the
code is frozen, the replica's header and its comparator's clock are off, the reference NMOS still
sinks IREF, and the search logic's clock is gated. Taking START low and high again restarts the
search.

### Conversion

With DONE high the integrators run. Stage 1 samples VIN and auto-zeroes in P1 and integrates in
P2, and stage 2 works in the opposite phases. The quantizer compares OUT2 with stage 2's own trip
point G2 at the end of P1, and its decision drives BS and both feedback capacitors. Sample BS once a
cycle just before the rising CLK edge (the benches sample it 1 ns before). The mean of BS is
(VIN - REFN) / (REFP - REFN), and BS is 1 for an input near REFP.

The first cycles after DONE carry the local supplies' settling. Every density and power figure is
taken over the 200 cycles that start once both local supplies have settled within 2 mV, and at
least 20 cycles after DONE. Use a sinc³ decimator by 25 and a flat band from 0 to 100 kHz to read
SNDR.

## Figures

The tables between the markers below are written by `make datasheet RUN="..."`
(`python3 -m lysdelta.datasheet`) from `build/signoff/lysdelta/` and `build/signoff/integrator1/`
after a finished `signoff run` of both configurations. Until it has been run on the final CI run,
they hold the figures of the CI run of commit cae6f5e as the README's results and
`signoff/pending` record them. Each corner's cell is
that corner's worst value, and the margin is the distance from the worst value to the limit,
negative where the row is unmet.

<!-- figures: begin -->
Not generated. These tables were typed from the README's results and `signoff/pending`, which
record the CI run of commit cae6f5e: `.ci/run` on a fresh
clone with HOME an empty folder, `SIGNOFF PASS` for signoff/integrator1.toml and `SIGNOFF OPEN`
for signoff/lysdelta.toml, every open item listed in `signoff/pending`.

### signoff/lysdelta.toml

| Row | Limit | Unit | Source | tt | slow | fast | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Quarter-scale density error, typical | at most 2 | % of full scale | extracted integrator1, other blocks schematic | 0.0 | | | 2 | met |
| Quarter-scale density error | at most 2 | % of full scale | extracted integrator1, other blocks schematic | 0.0 | 0.0 | 0.0 | 2 | met |
| Supply power | at most 140 | uW | extracted integrator1, other blocks schematic | 56.97 | | | 83 | met |
| Supply power, stretch | at most 90 (stretch) | uW | extracted integrator1, other blocks schematic | 56.97 | | | 33 | met |
| Start-up to DONE and settled local supplies | at most 20 | us | extracted integrator1, other blocks schematic | 4.40 | 4.36 | 6.20 | 13.8 | met |
| Stage 1 inverter gain | at least 36 | dB | extracted integrator1, schematic integrator2 | 37.88 | 38.55 | 36.62 | 0.62 | met |
| Stage 2 inverter gain | at least 36 | dB | extracted integrator1, schematic integrator2 | 38.23 | 38.32 | 36.43 | 0.43 | met |
| Stage 1 small-step overshoot | at most 5 | % | extracted integrator1, schematic integrator2 | 0 | 0 | 0 | 5 | met |
| Stage 2 small-step overshoot | at most 5 | % | extracted integrator1, schematic integrator2 | 0 | 0 | 0 | 5 | met |
| Stage 1 settling error at 16 ns | at most 1 | mV | extracted integrator1, schematic integrator2 | | 21.66 | | -20.7 | **unmet** |
| Calibration cycles | at most 64 | clock cycles | schematic | 57.5 | 57.5 | 57.5 | 6.5 | met |
| Replica current error, mismatch seeds, worst (20 seeds) | at most 25 | % of 5 uA | schematic | 8.05 | | | 16.9 | met |
| Replica current error, mismatch seeds at slow and fast, worst (20 seeds) | at most 25 | % of 5 uA | schematic | | 6.75 | 7.52 | 17.5 | met |
| Loop SQNR from the fitted difference equations (estimate) | at least 68 | dB | extracted integrator1, other blocks schematic | 63.1 | 58.4 | 58.6 | -9.6 | **unmet** |
| SNDR at -6 dBFS, 20 kHz (estimate) | at least 62 | dB | model | not measured | not measured | not measured | | not measured |
| SNDR at -6 dBFS, 20 kHz, stretch (estimate) | at least 66 (stretch) | dB | model | not measured | not measured | not measured | | not measured |
| Model against transistors at 1/4 of full scale | at most 1.5 | % of full scale | model against extracted integrator1 | not measured | not measured | not measured | | not measured |
| Model against transistors at 1/2 of full scale | at most 1.5 | % of full scale | model against extracted integrator1 | not measured | not measured | not measured | | not measured |
| Model against transistors at 3/4 of full scale | at most 1.5 | % of full scale | model against extracted integrator1 | not measured | not measured | not measured | | not measured |
| Logic bench failures | at most 0 | failed checks | logic and model | not measured | | | | not measured |
| Reset test unknown outputs | at most 0 | outputs | logic and model | not measured | | | | not measured |
| OpenROAD flow violations | at most 0 | violations | logic | not measured | | | | not measured |
| OpenROAD setup slack | at least 0 | ns | logic | not measured | | | | not measured |
| OpenROAD hold slack | at least 0 | ns | logic | not measured | | | | not measured |

The row of the replica current at the nominal corners (`calibration_current`) is not in that
record. Single runs of `signoff sim signoff/lysdelta.toml calibration`
read 2.39, 2.02 and 2.98% of 5 uA at tt, slow and fast (doc/notes/calibration.md). The model, the
agreement runs, the logic bench, the reset test and the flow are not built yet.

### signoff/integrator1.toml

| Row | Limit | Unit | Source | tt | slow | fast | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Stage 1 inverter gain | at least 36 | dB | extracted integrator1 | 37.88 | 38.55 | 36.62 | 0.62 | met |

KLayout DRC found no violation and LVS (Magic and netgen) matched in the same run.

### Area

| Figure | um² | Source |
|---|---|---|
| integrator1.area_um2 | 55,654 | layout, signoff/integrator1.toml |
<!-- figures: end -->

## Margins

The whole circuit meets every row it measures today except two. The met rows with the least room
are both inverter gains at fast, within 0.7 dB of the 36 dB limit, and the calibration, which ends
6.5 cycles inside its 64. Start-up at fast takes a third of its 20 us, power at typical is 41% of
the 140 uW limit and 63% of the 90 uW stretch row, and the worst mismatch seed uses a third of the
25% current budget.

## Unmet rows

| Row | Limit | Best figure | Why it misses |
|---|---|---|---|
| Stage 1 settling error at 16 ns, slow | at most 1 mV | 21.66 mV extracted, 5.73 mV on the schematic with estimated wire loads (CI run of commit 04130c6) | the layout's 110 to 130 um tracks load X, CB, G, Z and OUT with 40 to 90 fF each, and about 4 mV comes from a fault of Magic's extraction on the charge-injection dummies |
| Loop SQNR from the fitted difference equations | at least 68 dB | 63.1 dB at tt extracted (58.4 at slow, 58.6 at fast), 64.4 dB at tt on the schematic (CI run of commit 04130c6) | the leak of both stages (9.2 to 11.0% in stage 1 extracted) moves the noise-transfer zeros away from z = 1 |

Transistor runs of the loop deck with integrator1 extracted (4,096 cycles, a 30.5 kHz tone at
-6 dBFS, outside CI, from the deck of the CI run of commit 9f74545) read 53.4 dB SNDR at tt and
53.6 dB at fast, with HD2 at -56.6 and -56.8 dBc and HD3 at -62.0 and -62.9 dBc. The second
harmonic, not the leak, limits the loop today, and its source is not found yet. `make spectrum`
measures SNDR, HD2 and HD3 of the whole modulator at fast over 4096 cycles with integrator1
extracted.

## Area and power

| Part | Area (um²) | Source |
|---|---|---|
| integrator1 (switches, capacitors, header, inverter, decoupling) | 55,654 (375.53 x 148.20 um) | layout, `make layout` |
| of which MIM decoupling (five 8 pF plates) | 26,645 | layout |
| of which the capacitor array with its dummies | 1,640 | layout |
| integrator2, comparators, replica, clock generator, search logic | not drawn | |

The decoupling sets the area. The kit's layout rules recommend at most 174,800 um² of MIM on a
chip, which today's 28,289 um² of MIM a column allows for six columns.

| Part | Power at tt (uW) | Source |
|---|---|---|
| Whole circuit after calibration | 56.97 | extracted integrator1, CI run of commit cae6f5e |
| Both inverters | about 11 | stage 1 at about 4.9 uA (the replica's current) and stage 2 at 4.45 to 4.59 uA, at 1.2 V |
| Clock generator with its loads, alone | 45.8 | schematic, clock generator check (doc/notes/clockgen.md) |
| Quantizer with its output toggling every cycle, alone | 7.5 | schematic, comparator check (doc/notes/comparator.md) |
| integrator1's clock wiring | about 16 | 450 fF of extracted clock lines charged at 1.2 V and 25 MHz |

The block figures come from checks with their own loads, so they do not add up to the whole
circuit's. The whole-circuit bench measures the current of VDD alone, so no split of the 56.97 uW
was measured.

## Plots

The layout of integrator1, drawn by `layout/integrator1.py` (`make snapshot`):

![integrator1](integrator1.png)

`make plots RUN="..."` draws three more plots into `doc/` from the same runs as the tables: the
transistors' in-band spectrum beside the model's (`spectrum.png`, from the CSV files of
`make spectrum` and of the model), the mean density against input level with the ideal line
(`density.png`), and the final header code at each corner with the mismatch seeds
(`calibration_code.png`). None of them is drawn yet, because the model's spectrum, the half and
three-quarter runs and a whole run of the present circuit are not available.
