# C1 under 100 fF

## What failed

Both integrators built C1 as one cap_cmim of 8.1 x 8.1 um. At typical MIM the kit's model gives 1.5 fF/um2 over 65.61 um2 and 40 aF/um over 32.4 um of edge, so C1 was 98.42 + 1.30 = 99.71 fF, under the 100 fF that the specification asks of C1 for kT/C. C_AZ and C2 are four of the same unit, so their ratio to C1 was exact.

## Cause

100 fF at 1.5 fF/um2 needs a side of 8.165 um, and the unit had been rounded down to 8.1 um. The schematics labelled C1 as 100 fF, and no test computed the unit from the kit's model.

## Fix

The unit is 8.13 um in both integrators (`CU` in `xschem/generators/integrators.py`), which gives 99.15 + 1.30 = 100.45 fF at typical MIM. C_AZ and C2 stay four units each. The layout script takes the unit from the netlist, so integrator1's array grows by 0.03 um a unit and the column is 58.20 x 245.14 um (14,267 um2, was 14,227 um2).

`tests/test_capacitors.py` reads every cap_cmim of `build/xschem/integrator1.spice`, `build/xschem/integrator2.spice` and integrator1's extraction (`build/extracted/integrator1.spice`, written by `make extract` with `signoff extract`). It takes the area and edge terms from the kit's `cap_typ` corner and `cmim_core` model, and fails when C1 is under 100 fF or C_AZ or C2 is not 4 C1. On commit ddc98a0, with the 8.1 um unit, it failed on all three netlists with "C1 is 99.71 fF, under 100 fF". On commit 9606c8a it passes with C1 = 100.45 fF and C_AZ = C2 = 401.78 fF in each.

## What moved

The kT/C1 term of the noise falls by 0.03 dB. The heavier C2 and C_AZ load stage 1 by 0.7% more, which the settling error shows.

| Figure | 8.1 um unit | 8.13 um unit | Runs |
|---|---|---|---|
| integrator1 DRC, LVS, fault | pass | pass | `signoff run signoff/integrator1.toml` on commit 9606c8a |
| gain_first, tt, slow, fast (dB) | 37.90, 38.57, 36.65 | 37.90, 38.57, 36.65 | CI run of commit bbfcba4, and the run above |
| settling_first at slow (mV) | 5.139 | 5.238 | `signoff sim signoff/lysdelta.toml settling --corner slow` on commits ddc98a0 and 9606c8a |
| gain_second at fast (dB) | 35.93 | 35.931 | CI run of commit bbfcba4, and `signoff sim signoff/lysdelta.toml integrators --corner fast` on commit 9606c8a |
| quarter_scale at fast (% of full scale) | 2.0 | 2.0 | CI run of commit bbfcba4, and `signoff sim signoff/lysdelta.toml modulator --corner fast` on commit 9606c8a |

The settling error at slow rose by 0.10 mV (1.9%), within a tenth of its figure, and stage 2's gain at fast did not move. The resize is kept. It is one attempt, and no other size was tried.
