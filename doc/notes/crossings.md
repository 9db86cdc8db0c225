# Block benches at the range crossings

The three sign-off corners pair slow transistors with cold, low supply and worst-case passives, and fast transistors with hot, high supply and best-case passives. The specification's ranges also allow the other pairings. Each block's shortest bench is run once at six of them, outside CI. The limits are not changed for this, and the benches, cells and simulator options are those of `signoff/lysdelta.toml`.

## Crossings

| Name | Transistors | Temperature (C) | Supply (V) | Resistors, MIM, HBT |
|---|---|---|---|---|
| ss_cold_high | ss | 0 | 1.26 | wcs |
| ss_hot_low | ss | 85 | 1.14 | wcs |
| ff_hot_low | ff | 85 | 1.14 | bcs |
| ff_cold_high | ff | 0 | 1.26 | bcs |
| ff_passives_wcs | ff | 85 | 1.26 | wcs |
| ss_passives_bcs | ss | 0 | 1.14 | bcs |

The first four move the supply or the temperature of a sign-off corner to the other end of its range. The last two keep the temperature and supply of the fast and slow corners and swap the passives.

## Running them

You run the whole table from the project root:

```
make crossings
```

This calls `python3 -B benches/checks/crossings.py`, which runs two simulations side by side, one thread each, and prints a line for every case and the table at the end. It exits non-zero when any case misses. `--blocks` and `--crossings` take comma-separated subsets, and `--keep` reuses the runs already finished in `build/crossings/`.

The integrator, settling and calibration benches run through `signoff sim benches/checks/crossings.toml BENCH --corner CROSSING --samples 0`. That file includes `signoff/lysdelta.toml` unchanged and only adds the six corners, so it sits outside `signoff/` where CI does not read it. `--samples 0` leaves out the mismatch samples that the calibration rows ask for at slow and fast. The comparator and clock generator checks are the design checks `benches/checks/comparator_delay.py` (0.45 and 0.55 V common mode) and `benches/checks/clockgen_timing.py`, called with the six crossings added to their corner tables. Their decks take the kit's MIM corner only, because neither cell contains a resistor or an HBT. The logs are kept in `build/crossings/`.

## Results

The integrator, settling and calibration rows below were run with `python3 -B benches/checks/crossings.py --blocks integrators`, `--blocks settling` and `--blocks calibration` after `make all`, on commit 2ce5a4c with the changes of commits 2dc2502 and 34a1637 in the working tree. The integrator and settling rows therefore hold an earlier circuit, integrator1's schematic with its estimated wire loads and 40 pF of stage 1 decoupling, and not the shipped extracted column. The calibration ran before the charge-injection dummies were added, which its bench does not hold, and its circuits have not changed since. These three runs took 1599 s, 1437 s and 693 s of CPU time. The comparator and clock generator rows come from the first run of the table, on commit aafce73 (circuits of commit 50dce3e), because neither cell has changed since. That run took 3711 s of CPU time.

| Block | Figure | Limit | ss_cold_high | ss_hot_low | ff_hot_low | ff_cold_high | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|---|---|---|
| integrators | stage 1 gain (dB) | at least 36 | 38.55 | 37.90 | 36.60 | 37.54 | 36.58 | 38.55 |
| integrators | stage 2 gain (dB) | at least 36 | 38.67 | 37.30 | 36.31 | 37.77 | 37.44 | 38.60 |
| integrators | stage 1 overshoot (%) | at most 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| integrators | stage 2 overshoot (%) | at most 5 | 0 | 0 | 0 | 0 | 0 | 0 |
| settling | stage 1 error at 16 ns, step up (mV) | 1, a row at slow only | 1.05 | 5.35 | 1.34 | 0.32 | 1.52 | 0.70 |
| settling | stage 1 error at 16 ns, step down (mV) | 1, a row at slow only | **4.63** | **15.47** | **3.62** | **1.51** | **5.12** | **2.37** |
| calibration | cycles | at most 64 | 57.5 | 57.5 | 57.5 | 57.5 | 57.5 | 57.5 |
| calibration | current error (%) | at most 25 | 3.54 | 2.27 | 1.93 | 3.79 | 2.99 | 2.99 |
| calibration | final code | | 21 | 44 | 19 | 10 | 12 | 50 |
| comparator | CLK to output, 1 mV, worst (ps) | 1000 (architecture) | 783 | **1014** | 599 | 496 | 502 | **1117** |
| comparator | largest kick (fC) | 2 (architecture) | 0.39 | 0.83 | 1.52 | 0.19 | 1.34 | 0.37 |
| comparator | LE to OUT (ps) | | 429 | 538 | 362 | 303 | 313 | 530 |
| clockgen | P1, P2 width (ns) | at least 17 | 18.76, 18.16 | 18.25, 17.49 | 18.92, 18.29 | 19.23, 18.65 | 18.93, 18.34 | 18.67, 17.91 |
| clockgen | gap P1 to P2, min and max (ns) | 1 to 2.5 | 1.50, 1.98 | 2.07, **2.73** | 1.36, 1.81 | 1.03, 1.38 | 1.33, 1.74 | 1.66, 2.22 |
| clockgen | gap P2 to P1, min and max (ns) | 1 to 2.5 | 1.47, 1.95 | 2.04, **2.69** | 1.33, 1.78 | 1.01, 1.36 | 1.31, 1.72 | 1.62, 2.18 |
| clockgen | early phase lead (ns) | at least 0.3 | 0.42 | 0.58 | 0.40 | 0.31 | 0.37 | 0.49 |
| clockgen | QCLK rise before P1E fall (ns) | 1 to 2 | 1.45 | 2.00 | 1.32 | 1.01 | 1.28 | 1.62 |
| clockgen | slowest edge (ns) | at most 0.3 | 0.19 | 0.24 | 0.18 | 0.14 | 0.15 | 0.22 |

Every CP1, CP2 and CCLK level was correct at every crossing. The integrator rows of the table ran on an earlier circuit, the schematic of integrator1 with 40 pF of stage 1 decoupling, where both integrators met their rows at all six crossings. On the shipped circuit, with integrator1 extracted and 13.9 pF of decoupling, stage 2's gain fails 36 dB at ff_hot_low (ff, 85 C, 1.14 V) as it does at the fast corner (ff, 85 C, 1.26 V). It reads 35.87 dB there, from the fit of G against OUT with the local supply held, in `signoff sim benches/checks/crossings.toml integrators --corner ff_hot_low --samples 0` on commit b723e20, where stage 1's gain reads 36.65 dB. The other crossings were not rerun on the shipped circuit. The calibration meets its rows at all six crossings.

## Misses

Stage 1 settling misses 1 mV at every crossing, as it does at slow (5.73 mV). The settling row is the specification's at slow only, so these are recorded and not rows. The step down is the slow direction, for the reason given in the note Stage 1 settling at slow misses 1 mV: the NMOS is in moderate inversion and sinks the output charge slowly. Two crossings are worse than slow. At ss_hot_low the error is 15.47 mV. Read as one exponential of a 200 mV step (an estimate), it corresponds to a time constant of 6.2 ns against 4.5 ns at slow, a ratio of 1.39. At the 5 uA that the calibration holds, the inverter's gm falls with the thermal voltage, which rises by 1.31 from 0 to 85 C, so most of the loss follows from temperature alone. At ff_passives_wcs the error is 5.12 mV, against 2.37 mV at ss_passives_bcs, so the MIM corner moves the error by more than a factor of 2 at either transistor corner. The worst case of the specification's ranges for settling is therefore slow and hot at low supply, not the slow corner that the row names. This was not mended, because the cause is the inverter unit of both integrators.

The comparator misses its 1 ns budget at ss_hot_low (1014 ps) and ss_passives_bcs (1117 ps). It misses it at slow already (1125 ps), and neither crossing is worse than slow. This is the miss already listed in the Comparator note.

The clock generator's gap reaches 2.73 ns at ss_hot_low against the 2.5 ns of the lysdelta architecture (Other blocks), and the QCLK lead is 2.00 ns there, at its limit. Every delay of the generator spreads by about 2 between ff_cold_high and ss_hot_low, more than the window allows, so no MIM size alone closes it. The cause and four attempts on the gap delay cell are in the note Clock generator gap too long at slow and hot, and the schematic is unchanged.

## Not run

The whole modulator was not run at the crossings, so the quarter-scale and start-up rows have no figure there. The calibration ran on nominal transistors only, and the comparator's offset was not run at the crossings.
