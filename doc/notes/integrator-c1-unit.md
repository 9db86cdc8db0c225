# C1 under 100 fF

## What failed

Both integrators built C1 as one cap_cmim of 8.1 x 8.1 um. At typical MIM the kit's model gives 1.5 fF/um2 over 65.61 um2 and 40 aF/um over 32.4 um of edge, so C1 was 98.42 + 1.30 = 99.71 fF, under the 100 fF that the specification asks of C1 for kT/C. C_AZ and C2 are four of the same unit, so their ratio to C1 was exact.

## Cause

100 fF at 1.5 fF/um2 needs a side of 8.165 um, and the unit had been rounded down to 8.1 um. The schematics labelled C1 as 100 fF, and no test computed the unit from the kit's model.

## Fix

The unit is 8.14 um in both integrators (`CU` in `xschem/generators/integrators.py`), which gives 99.39 + 1.30 = 100.69 fF at typical MIM. C_AZ and C2 stay four units each. The layout script takes the unit from the netlist, so integrator1's array grows by 0.04 um a unit and the column is 58.25 x 245.16 um (14,281 um2, was 14,227 um2).

`tests/test_capacitors.py` reads every cap_cmim of `build/xschem/integrator1.spice`, `build/xschem/integrator2.spice` and integrator1's extraction (`build/extracted/integrator1.spice`, written by `make extract` with `signoff extract`). It takes the area and edge terms from the kit's `cap_typ` corner and `cmim_core` model, and fails when C1 is under 100 fF or C_AZ or C2 is not 4 C1. On commit ddc98a0, with the 8.1 um unit, it failed on all three netlists with "C1 is 99.71 fF, under 100 fF". On commit bba5ea1 it passes with C1 = 100.69 fF and C_AZ = C2 = 402.77 fF in each netlist.

## Attempts

A unit that worsened a listed miss by more than a tenth of its figure was not kept. The listed misses are stage 1's settling at slow, the model's SNDR and stage 2's gain at fast. The 8.1 um figures are those of the CI run of commit bbfcba4 (tt and fast) and `signoff sim` runs on commit ddc98a0 (slow), whose circuits are the same.

| Unit | C1 (fF) | Settling at slow (mV) | Model SNDR at tt, slow, fast (dB) | Stage 2 gain at fast (dB) | Runs | Outcome |
|---|---|---|---|---|---|---|
| 8.1 um | 99.71 | 5.139 | 58.1, 58.56, 56.3 | 35.93 | as above | under 100 fF |
| 8.13 um | 100.45 | 5.238 | 55.74, 52.49, 56.60 | 35.931 | CI run of commit 767a4d2 | SNDR at slow 6.07 dB (10.4%) lower, and the quarter-scale run at slow stopped at REFP. Not kept |
| 8.16 um | 101.18 | not run | 58.05, no figure, not run | not run | `signoff sim ... model --corner tt` and `--corner slow` on a development copy | the model bench's clocked run at slow stopped at REFP. Not kept |
| 8.14 um | 100.69 | 5.276 | 56.32, 54.64, 55.82 | 35.932 | CI run of commit b723e20 (the same model figures as `signoff sim` runs on a development copy before it) | every figure within a tenth. Kept |

The 8.14 um unit adds 0.137 mV (2.7%) to the settling error at slow and puts the model's SNDR 1.8, 3.9 and 0.5 dB (3.1, 6.7 and 0.9%) below the 8.1 um figures at tt, slow and fast. The model's SNDR moves by several dB between units 0.1 to 0.4% apart, and by 5 to 9 dB on the same 8.1 um circuit between gear and the trapezoidal rule (doc/notes/simulation-time.md), so its differences here are the scatter of an estimate fitted to a short clocked run, not an effect of C1. The rule was applied to the figures as they were run.

The whole-circuit deck stopped with 'Timestep too small' at REFP at slow with both the 8.13 and the 8.14 um unit, and with the trapezoidal rule at tt. The modulator bench now runs a deck that stops that way again with the trapezoidal rule (doc/notes/simulation-time.md).

## Other figures

| Figure | 8.1 um unit | 8.14 um unit | Runs |
|---|---|---|---|
| integrator1 DRC, LVS, C2 top-plate fault | pass | pass | CI runs of commits bbfcba4 and b723e20 |
| gain_first, tt, slow, fast (dB) | 37.90, 38.57, 36.65 | 37.90, 38.57, 36.65 | the same runs |
| stage 2 gain at tt and slow (dB) | 38.09, 38.66 | 38.09, 38.67 | the same runs |

The kT/C1 term of the noise falls by 0.04 dB.
