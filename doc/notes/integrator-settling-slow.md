# Stage 1 settling at slow misses 1 mV

## What failed

The settling bench reads 1.53 mV for a 203 mV step up and 5.29 mV for a 200 mV step down, 16 ns after P2 rises, at ss, 0 C and 1.14 V, against the 1 mV limit. An earlier version of the bench moved VIN by 0.22 V and stepped down by only 182 mV, which read 4.54 mV. The bench now moves VIN by 0.246 V, so both steps are the 0.2 V that the row asks for.

## Cause

A step down needs the NMOS to sink the output charge. The trip point must stay above 0.36 V at ff 85 C, which limits the NMOS to W/L of about 0.67 and keeps it in moderate inversion, so its current grows only slowly with the gate kick that starts the step, while the PMOS side of a step up grows exponentially. The fixed capacitors (C1 = 100 fF with C2 = C_AZ = 400 fF in both stages) and the 5 uA bias then leave a closed-loop time constant near 3 ns. A development bench with ideal phases, run on an earlier unit (NMOS 2/3 um, PMOS 24/0.35 um in 4 fingers), showed the size of each lever: its worst error of 2.7 mV fell to 1.0 mV with stage 2's C1 halved and to 1.3 mV with 7 uA of bias. Both break the specification.

## Attempts

| Attempt | Inverter unit | Worst error at slow | Run |
|---|---|---|---|
| 1 | NMOS 2/5 um, PMOS 10/2 um | closed-loop time constant near 7.5 ns at tt, far beyond 1 mV | operating point of the tied inverter (integrator-first-unit-too-slow.md) |
| 2 | NMOS 2/3 um, PMOS 24/0.35 um in 4 fingers | 2.7 mV | development bench with ideal phases; rejected because VDDL falls to 0.65 V at ff 85 C |
| 3 | NMOS 2/3 um, PMOS 28/0.35 um in one finger | 5.29 mV (200 mV step down), 1.53 mV (203 mV step up) | `signoff sim signoff/lysdelta.toml settling --corner slow` |

## Attempts on the drawn layout

These runs were made on the circuits of commit 3712537, with each sizing changed in a development copy of the generator. They simulate the present drawing of integrator1 (the wide-track floorplan) redrawn by `make all` with each sizing, so they compare sizings and do not predict the column floorplan. Every row is at ss, 0 C, 1.14 V with integrator1 extracted.

| Attempt | Stage 1 inverter | Error up / down at slow | Gain1 at fast | Trip point floor (ff 85 C) | Run |
|---|---|---|---|---|---|
| 4 | NMOS 2/3 um, PMOS 28/0.35 um | 9.57 / 21.58 mV (179 / 200 mV steps) | 36.7 dB (operating point) | 0.382 V, VDDL 0.764 V | `signoff sim signoff/lysdelta.toml settling --corner slow` |
| 5 | as 4, the clock generator's phase outputs replaced by ideal trapezoids at the measured crossings and edge times | 9.62 / 22.31 mV | not run | as 4 | development copy of the deck of attempt 4 |
| 6 | NMOS 3/3 um, PMOS 32/0.35 um | 10.07 / 20.30 mV | 36.24 dB | 0.331 V, VDDL 0.733 V (sweep) and 0.702 V (integrators bench) | `signoff sim signoff/lysdelta.toml settling --corner slow` and `integrators --corner fast` |
| 7 | NMOS 2.75/3 um, PMOS 28/0.35 um | 9.96 / 20.40 mV | 36.2 dB (operating point) | 0.341 V, VDDL 0.723 V | `signoff sim signoff/lysdelta.toml settling --corner slow` |

## Attempt on the column layout

| Attempt | Stage 1 inverter | Error at slow | Run |
|---|---|---|---|
| 8 | NMOS 2/3 um, PMOS 28/0.35 um in one finger, on integrator1's column layout (integrator1-layout.md) | 5.28 mV | settling bench in the CI run of commit 08de639 |

The column's short tracks bring the extracted error back from 21.6 mV to the schematic's 5.3 to 5.7 mV, so the wiring no longer adds to it. The row stays unmet, because the NMOS's moderate inversion limits the step down (Cause above).

Attempt 5 shows that the clock generator adds nothing to the error, because ideal phases read the same figure within 0.7 mV. The error belongs to the circuit and its drawn wiring.

Widening the NMOS toward W/L of 1 gains only 6% on the step down. The local supply sets the limit before the trip point does: at ff 85 C a wider NMOS pulls VDDL below 0.72 V (0.712 V with NMOS 3/3 um and PMOS 28/0.35 um), and the wider PMOS of attempt 6 that restores it in the sweep still leaves VDDL at 0.702 V in the integrators bench. Attempt 7 holds VDDL at 0.723 V in the sweep with no margin. Neither attempt was run through the calibration bench, so the committed unit stays NMOS 2/3 um and PMOS 28/0.35 um. The column floorplan was the lever left, because the drawn tracks took the error from 5.7 mV to 21.6 mV (attempt 8).

## Fix

None within the specification's capacitors and bias. The unit was chosen for the best settling that meets the gain, trip-point and local-supply limits at every corner (inverter-sizing.md). The row stays unmet with its figure.

## Charge-injection dummies

The dummies on G and on C1's bottom plate (note Quarter-scale error from switch charge on the floating nodes) add about 5 fF on G. With them the bench reads 5.73 mV for a 204 mV step down and 1.63 mV for a 199 mV step up. They were kept, because they bring the quarter-scale error at fast from 2.5% to 0.5% of full scale.

## How it was shown

`signoff sim signoff/lysdelta.toml settling --corner slow`
