# Loop bench

The loop bench estimates the modulator's SQNR at one corner from a short clocked transistor run of both integrators. You run it with:

```
signoff sim signoff/lysdelta.toml loop --corner tt
```

and with `--corner slow` or `--corner fast` for the other corners. The row `loop_sqnr` asks for at least 68 dB at every corner, as the lysdelta architecture (Leak) requires before integrator1 is drawn.

## What the bench does

The command `python3 -m lysdelta.loop` takes the models and options from `$SIGNOFF_HEADER` and the blocks from `$SIGNOFF_NETLIST`, so the corner of signoff applies to every simulation.

1. The header code is found by the calibration's successive approximation, run as six DC operating points of the replica. The replica's VDDL at that code is kept.
2. Both integrators run for 136 cycles at 25 MHz with the real clock generator, driven from CLK behind 100 ohm with 0.2 ns edges, and the real comparator as quantizer (INP = OUT2, INN = G2, CLK = QCLK, LE = P1EB). D and DB feed both stages, so the loop is closed. VIN is a sine of 0.15 V amplitude about 0.6 V with 7 periods in the run, behind 5 kohm and 1 pF. The references are behind 50 ohm. START is high, DONE is held high and CEN low, and the code is held by sources in place of the search logic. The local supplies start by `.ic` at the replica's VDDL, and the Z nodes at REFN.
3. OUT1, OUT2, G2, D and VIN are sampled 0.1 ns before each early phase falls (VIN when P1 falls). The first 8 cycles are dropped.
4. Each stage's update is fitted by least squares.
5. The difference equations run with the fitted coefficients for 2^16 cycles with a 20 kHz tone at -6 dBFS. The bitstream is decimated by sinc^3 by 25 and the SQNR is taken over 0 to 100 kHz with a Blackman-Harris window, with the DC and signal bins excluded.

The states and the update are:

| Stage | State x[n] | Input | Feedback |
|---|---|---|---|
| 1 | OUT1 at the end of P2 minus OUT1 at the end of the P1 before it | u = VIN - 0.6 V | v = +0.3 V or -0.3 V from the D used in that P2 |
| 2 | OUT2 at the end of P1 minus OUT2 at the end of the P2 before it | x1 of the cycle before | the same v |

    x[n] = (1 - p) x[n-1] + a_in u[n] - a_fb v[n] + c

Weights and leaks are per cycle and have no unit. Offsets are printed in mV referred to each stage's input, so offset1_mv is at VIN and offset2_mv at OUT1. A second fit adds a term a_prev v[n-1] for the decision of the cycle before, and its figures end in `_prev`. The row judges `sqnr_db` from the first fit only.

The bench exits non-zero when ngspice fails, when the loop does not track its input, or when a fit lacks rows or excitation.

## Figures

From `signoff sim signoff/lysdelta.toml loop --corner tt` (and slow, fast), schematic netlists of commit 34a1637: stage 2's inverter at 2/6 um and 6/0.6 um, the decision passed on the late P1's fall, and the charge-injection dummies on G and C1's bottom plate in both stages.

| Figure | tt | slow | fast |
|---|---|---|---|
| sqnr_db | 67.3 | 63.3 | 61.4 |
| code, VDDL (V) | 20, 0.903 | 53, 1.018 | 12, 0.757 |
| a_in1, a_fb1 | 0.235, 0.219 | 0.239, 0.220 | 0.231, 0.214 |
| leak1_pct | 6.1 | 6.7 | 7.3 |
| offset1_mv | -3.9 | -4.2 | -7.9 |
| a_in2, b2 | 0.202, 0.0461 | 0.215, 0.0470 | 0.193, 0.0414 |
| leak2_pct | 3.7 | 5.6 | 6.4 |
| offset2_mv | +10.4 | +8.8 | +19.7 |
| fit residual, stage 1 and 2 (mV) | 0.91, 1.70 | 1.38, 1.68 | 0.95, 2.02 |
| sqnr_prev_db | 70.2 | 66.0 | 63.7 |
| leak1_prev_pct, leak2_prev_pct | 5.2, 3.1 | 5.3, 4.2 | 6.2, 5.2 |
| a_prev2 | -0.0058 | -0.0055 | -0.0068 |

Before the dummies, the CI run of commit 491e868 read 71.7, 62.3 and 68.8 dB, and single runs read 69.6, 66.9 and 66.6 dB with the previous decision. A different start of the clock generator moved the estimate by up to 3 dB in earlier runs. Each run takes about 2.5 to 4 CPU minutes of ngspice on one thread. The first runs, with stage 2 on the replica's inverter and the decision passed on P1E's fall, read 60.7, 60.0 and 55.8 dB, and the note on the integrator leak lists every sizing that was tried, the slow corner at half the clock rate, and why stage 2's four-term fit is ill-conditioned at fast. Stage 2's fit improves with a term for the previous decision (its residual falls from 1.7 to 2.0 mV to 0.3 to 0.5 mV). The row judges the four-term fit.

The operating point of the slow deck ran into NaN with the resized stage 2, with or without the phase guesses and the initial conditions. The deck therefore sets `.option noopiter`, which finds it by gmin stepping alone. A start from initial conditions (`uic`) was tried first and gave stage 1 a negative feedback weight at fast, so it was dropped.

## Decision change during the late P1

Stage 1's fit leaves a residual of several mV and a leak well above the 6% that the supply-step check (`python3 benches/checks/supply_step.py`, ideal phases) measures at tt. Its residual falls by more than half when the decision of the cycle before is added, and the leak then returns to 4 to 6%. The previous decision enters stage 1 because D changes about 0.1 ns after P1E falls, while the late P1 is still high for another 0.4 ns. Stage 1's auto-zero switch and VIN switch, and stage 2's DAC plate switch, are on the late P1.

A copy of the tt deck with the comparator's LE on P1B, so that D changes only after the late P1 has fallen, was run once with `ngspice -b` outside signoff (maximum step 1 ns). Stage 1 then fitted a_in1 = 0.236, a_fb1 = 0.218 and a leak of 6.6% with a 0.8 mV residual, the previous decision's weight fell from 0.020 to 0.002, and `sqnr_db` read 63.5 dB. That deck is not part of the project. The quantizer's latch enable is now the inverse of the late P1 in the modulator and in every bench.

## Limits

The fit uses 127 cycles. Runs at tt that differed only in the clock generator's starting guess and the time step gave sqnr_db from 58.1 to 60.7 dB, sqnr_prev_db from 63.0 to 66.6 dB and a second-fit stage 1 leak from 3.6% to 5.3%. Treat a figure as good to about 2 percentage points of leak and 3 dB of SQNR, and a longer run as the way to tighten it. The estimate holds no kT/C noise, no supply step and no quantizer offset.

The clock generator's operating point fails at slow without a guess, so the deck sets `.nodeset` on the phases for CLK low. The maximum step is 0.5 ns, because with 1 ns the run stopped with 'timestep too small' at fast, and with a 0.05 ns print step at slow. The project's options (gear, reltol 1e-3) are not changed.
