# Stage 1 local-supply decoupling

## Design

Stage 1's local supply VDDL is decoupled by 13.9 pF of cap_cmim, as two devices of 54 x 86 um (6.97 pF each at 1.5 fF/um2, under the 5625 um2 MIM.g limit) that lie over the header and below it in integrator1's column. The measurement below sized it, and it replaces the earlier 40 pF (five plates of 73 x 73 um). Stage 2 has one 5 pF device, because its errors are shaped by the loop. A precharge PMOS (W = 1 um, L = 0.5 um) pulls VDDL to VDD while START is low, so the decoupling does not have to charge through the header at start-up.

Each integrate phase moves OUT1 from the trip point to the trip point plus the whole state x1. The charge for that step comes from VDDL, and the trip point follows VDDL at 0.72 V per V (tt). Because C_AZ stored the trip point at the end of P1, a supply step between the end of P1 and the end of P2 reads as an error at the summing node of the same size as the trip-point shift.

## Charge balance of a supply step

C_AZ holds X - G = A - T1 from the end of P1. Over P2 the local supply moves by dL and the trip point by e = s dL, where s is the tied inverter's slope. G ends P2 at T1 + e. Its island holds C_AZ (G - X) + C_G0 G + C_GL (G - L) constant, where C_G0 is G's capacitance to VSS (mostly the NMOS gate) and C_GL to VDDL (the PMOS gate to source and bulk). X therefore ends P2 at A + k e, with

    k = 1 + (C_G0 + C_GL (1 - 1/s)) / C_AZ

Adding both islands removes C_AZ, and the charge that X's rise draws from C1 (100 fF), X's own wiring C_X and G's capacitances lands on C2 (400 fF). The state across C2 gains alpha e per cycle, with

    alpha = k (C1 + C_X) / C2 + k - 1

OUT1 ends P2 at k e above the carried state, and stage 2 reads it against the trip point of the next P1, so the k e part is not carried. The check reads s, C_G0 (mostly the NMOS gate) and C_GL (the PMOS gate to source and bulk) at each corner from an operating point of the tied inverter under the header at that corner's search code, and takes C_X = 20 fF from the wiring budget at every corner. The weights hardly move between corners:

| Corner | Header code | VDDL | s | C_G0 | C_GL | alpha | k |
|---|---|---|---|---|---|---|---|
| tt (27 C, 1.20 V) | 20 | 0.903 V | 0.724 | 44.9 fF | 52.5 fF | 0.381 | 1.062 |
| slow (ss, 0 C, 1.14 V, wcs) | 53 | 1.018 V | 0.730 | 43.9 fF | 52.6 fF | 0.379 | 1.061 |
| fast (ff, 85 C, 1.26 V, bcs) | 12 | 0.757 V | 0.722 | 46.0 fF | 51.6 fF | 0.385 | 1.065 |

The first measurement injected -a1 e instead of +alpha e.

## Measurement

You can repeat the check at each corner with:

```
make netlists
python3 benches/checks/supply_step.py --corner tt
python3 benches/checks/supply_step.py --corner slow
python3 benches/checks/supply_step.py --corner fast
```

The script runs integrator1 with integrator2 as its load for 120 cycles with ideal phase sources, once for each decoupling value (10, 14, 20 and 40 pF, the netlist's decoupling plates scaled in a scratch copy), and fits the one-pole supply update of the model (recovery, per-phase constant, rise and fall per volt of output move) to VDDL at the end of every phase. The difference equations then run with that supply and the injection above for 51,272 cycles, and the last 51,200 are read with the project's sinc3 SNDR on a 20.0 kHz tone at -6 dBFS (41 periods in 2048 decimated samples). The leak in the last columns is stage 1's own, fitted at that corner on the 40 pF run. `--decaps` runs a chosen set of values instead, and the largest of them then sets the leak. Each transient takes 0.7 to 0.9 CPU minutes, so a corner takes about 3 CPU minutes.

The decoupling values name the plate area at 1.5 fF/um2. The kit's capacitor corners make the MIM 10% smaller at fast (bcs) and 10% larger at slow (wcs), so 14 pF is 12.6 pF at fast.

| Decoupling | tt, supply alone | tt, 6.1% leak | slow, supply alone | slow, 6.1% leak | fast, supply alone | fast, 7.0% leak |
|---|---|---|---|---|---|---|
| none | 84.9 dB | 64.0 dB | 84.9 dB | 62.9 dB | 84.9 dB | 61.4 dB |
| 10 pF | 83.3 dB | 62.3 dB | 82.9 dB | 63.3 dB | 80.7 dB | 59.3 dB |
| 14 pF | 84.6 dB | 62.7 dB | 83.4 dB | 62.9 dB | 79.9 dB | 59.6 dB |
| 20 pF | 84.7 dB | 62.3 dB | 83.5 dB | 61.3 dB | 79.2 dB | 60.3 dB |
| 40 pF | 84.5 dB | 62.4 dB | 80.4 dB | 62.6 dB | 80.6 dB | 58.1 dB |

Every figure is one run of the script as committed in 23af28d, with `--corner tt`, `--corner slow` or `--corner fast`, on the schematics of commit 3712537 (unchanged since). The tt run reproduces the 10, 20 and 40 pF figures of the script at 6eb5019 exactly. The fitted leaks are 6.13%, 6.06% and 7.03% at tt, slow and fast.

| Corner | Decoupling | Recovery per phase | Recovery x decoupling | Rise (mV/V) | Fall (mV/V) | Residual | HD2, supply alone |
|---|---|---|---|---|---|---|---|
| tt | 10 pF | 0.670 | 6.70 pF | +12.02 | -28.30 | 744 uV | -96.4 dBc |
| tt | 14 pF | 0.670 | 9.37 pF | +10.16 | -21.93 | 528 uV | -96.8 dBc |
| tt | 20 pF | 0.441 | 8.81 pF | +4.24 | -15.23 | 420 uV | -97.9 dBc |
| tt | 40 pF | 0.092 | 3.66 pF | -0.87 | -6.86 | 256 uV | -93.8 dBc |
| slow | 10 pF | 0.260 | 2.60 pF | -1.20 | -21.61 | 816 uV | -93.2 dBc |
| slow | 14 pF | 0.151 | 2.11 pF | -2.47 | -16.13 | 643 uV | -90.7 dBc |
| slow | 20 pF | 0.091 | 1.83 pF | -2.36 | -11.77 | 483 uV | -89.9 dBc |
| slow | 40 pF | 0.041 | 1.63 pF | -1.40 | -6.23 | 262 uV | -88.1 dBc |
| fast | 10 pF | 0.087 | 0.87 pF | -6.98 | -22.60 | 1010 uV | -85.1 dBc |
| fast | 14 pF | 0.059 | 0.83 pF | -5.25 | -16.78 | 744 uV | -84.2 dBc |
| fast | 20 pF | 0.039 | 0.78 pF | -3.77 | -12.13 | 533 uV | -82.7 dBc |
| fast | 40 pF | 0.019 | 0.78 pF | -1.92 | -6.28 | 274 uV | -83.5 dBc |

Without a supply the HD2 is -109.2 dBc at every corner. The same runs give the mean supply step over P2 against the output step, which needs no fit. For x1 of -250 to -150 mV the step times the decoupling (the charge drawn from VDDL) stays within 24 to 26 fC at tt, 22 to 24 fC at slow and 28 to 30 fC at fast over the four values. It moves more in the bins of smaller output steps, where the mean supply step is a fraction of a millivolt.

## Reading the figures

The fit behaves at fast. Its recovery scales with 1/C (recovery x decoupling 0.87 to 0.78 pF), and so do the rise and fall. At slow the recovery grows somewhat faster than 1/C below 20 pF. At tt it does not follow 1/C at all. The recovery is 0.670 at both 10 and 14 pF, so the supply nearly settles within each phase, and the rise term turns positive, which has no physical cause. The tt figures at 10 and 14 pF therefore rest on a fit that does not describe the circuit, and the residuals at 10 pF (0.74 to 1.0 mV) are of the size of the mean steps themselves.

Within each corner the SNDR does not order with the decoupling. At slow 20 pF reads 1.3 dB below 40 pF while 10 and 14 pF read above it, and at fast 40 pF reads lowest. A development run outside the project took the supplies that the script at 23af28d fits at each corner through the difference equations on eight starting phases of the tone. One decoupling value spread over 0.5 to 2.7 dB between phases (slow at 20 pF from 61.1 to 63.8 dB with the leak), so a single reading cannot resolve the 0.5 dB that the sizing asks for.

The supply reaches the loop in two ways. The trip point's move over P2 scales with 1/C and enters stage 1's state as alpha e. The slow wander of VDDL, which follows the signal's mean draw through the header, moves the trip point that stage 2 reads against OUT1. Where the steps and the recovery both scale with 1/C, as at fast, the wander does not depend on the decoupling. The same development run therefore also ran the loop with the wander withheld from stage 2, which leaves the part that the decoupling sets. The means over the eight phases, with each corner's leak, were:

| Decoupling | tt, whole supply | tt, step alone | slow, whole supply | slow, step alone | fast, whole supply | fast, step alone |
|---|---|---|---|---|---|---|
| none | 63.5 dB | 63.5 dB | 63.8 dB | 63.8 dB | 61.7 dB | 61.7 dB |
| 10 pF | 62.7 dB | 62.7 dB | 62.8 dB | 62.6 dB | 59.9 dB | 59.6 dB |
| 14 pF | 62.5 dB | 63.2 dB | 62.8 dB | 63.2 dB | 59.4 dB | 61.0 dB |
| 20 pF | 62.9 dB | 63.4 dB | 62.0 dB | 63.6 dB | 60.1 dB | 60.5 dB |
| 40 pF | 62.8 dB | 63.6 dB | 62.8 dB | 63.2 dB | 58.5 dB | 61.2 dB |

The wander alone (the step withheld instead) reads 59.1 to 59.5 dB at fast at every value, 2.2 to 2.6 dB below no supply. Without the leak it accounts for most of the 4 to 5 dB that the supply costs at fast (82.5 to 83.8 dB with the step alone, against 79.5 to 80.8 dB with the whole supply). More decoupling cannot recover that part. At fast the step alone orders with the decoupling apart from 14 and 20 pF, and 10 pF is the only value that falls clearly below the others (1.6 dB below 40 pF).

## Sizing

Against the drawn 40 pF, 14 pF costs at most 0.4 dB with the leak at any corner in every reading: the script's runs (0.3, 0.3 and 1.5 dB above 40 pF at tt, slow and fast), the eight-phase means of the whole supply (0.3 dB below at tt, equal at slow, 0.9 dB above at fast) and those of the step alone (0.4 dB below at tt, equal at slow, 0.2 dB below at fast). 10 pF costs at most 0.1 dB with the whole supply, but with the step alone it reads 0.9, 0.6 and 1.6 dB below 40 pF at tt, slow and fast. 20 pF reads 1.3 dB below 40 pF at slow in the script and 0.7 dB below it at fast with the step alone, where 14 pF reads only 0.2 dB below, so both are read as scatter.

| Corner | Within 0.5 dB of 40 pF with the leak | Outside it |
|---|---|---|
| tt | 14 and 20 pF | 10 pF, 0.9 dB below with the step alone |
| slow | 14 pF, and 20 pF as scatter | 10 pF, 0.6 dB below with the step alone |
| fast | 14 pF, and 20 pF as scatter | 10 pF, 1.6 dB below with the step alone |

The tt rows at 10 and 14 pF rest on the fit that does not follow 1/C. The sizing is set at fast, where the fit behaves and the step costs most.

Stage 1 should be decoupled by 14 pF. It is the smallest value that stays within the check's resolution of 40 pF at every corner, and MIM alone can give it within the column, so no MOS capacitance is needed under the plates. The column draws 13.9 pF, two plates of 54 x 86 um as wide as the column. Against no supply at all, no value, 40 pF included, stays within 0.5 dB at fast, because the part of the supply's cost that remains there is the header's slow wander and not the per-cycle step.

## First attempt

The first version of the script took a Hann-windowed FFT of the raw bitstream, counted bins 1 to 3 (where the dip's DC shift lands) as noise, and injected the trip error as -a1 e plus its first difference. It read 61.6, 67.5 and 73.2 dB at 10, 20 and 40 pF at tt, which set the 40 pF that was drawn.

## Limits of this check

The run uses ideal phase sources with 0.2 ns edges behind 100 ohm, not the clock generator, and the schematic of integrator1. It holds 120 cycles of a fast sine, so the supply fit sees a short record, and the loop's figure comes from the difference equations on one tone and one starting phase. The same script fits the stage 1 state update at the largest decoupling value, which inverter-sizing.md discusses. A run with a smaller largest value fits a different state update (4.66% leak and -11.3 mV offset at tt with 14 pF alone), so compare leak columns only between runs that include 40 pF.

## MOS capacitance under the MIM

20 pF of cap_cmim alone takes 13,333 um2, so a column within 15,000 um2 needs MOS capacitance under the plates. Operating-point and AC runs of single devices with the gate on the local supply and source, drain and bulk on VSS (development decks, `ngspice -b` with the kit's models) gave:

| Device | Corner and gate voltage | Gate current | Capacitance |
|---|---|---|---|
| sg13_lv_nmos 10/10 um | ff, 85 C, 1.26 V | 291 nA | 1.31 pF (13 fF/um2) |
| sg13_lv_nmos 10/10 um | ff, 85 C, 0.9 V | 45 nA | 1.27 pF |
| sg13_hv_nmos 10/10 um | ff, 85 C, 0.9 and 1.26 V | none modelled | 0.44 pF |
| sg13_hv_nmos, 10 fingers of 8/5 um | tt, 27 C, 0.7, 0.9 and 1.1 V | none modelled | 1.46, 1.62 and 1.68 pF |

The thin-oxide device would draw several percent of the 5 uA bias for a few pF, so the thick-oxide device (about 4 fF/um2) would be the one to place under the MIM. Its model holds no gate-leakage term, so its leakage is not simulated. Because 14 pF of MIM fits in the column, no MOS capacitance is drawn.
