# Real-number model

The real-number model (`rtl/lysdelta_model.sv`) runs the modulator's two stages, their local supplies and the quantizer as difference equations, one clock cycle at a time, behind the project's own search logic (`rtl/lysdelta_cal.sv`, unchanged). Every parameter comes from block runs on the corner's netlists, made by `lysdelta/model.py`. You run the whole estimate at one corner with:

```
signoff sim signoff/lysdelta.toml model --corner tt --out /tmp/model-tt
```

The row `sndr` asks for 62 dB at -6 dBFS and 20 kHz (66 dB stretch) from the model.

## Equations

The model works in volts about the mid-scale of 0.6 V, with h = 0.3 V (half of full scale). Stage 1 integrates in P2 and stage 2 in P1, as in the lysdelta architecture (Loop). In each cycle n after DONE:

    v[n]    = +h if x2[n-1] >= theta, else -h
    x1[n]   = (1 - k1/A1 - p1) x1[n-1] + a_in1 u[n] - a_fb1 v[n] + a_prev1 v[n-1] + c1
              + T1(x1[n-1], x1[n] - x1[n-1]) + k1 s1 (VDDL1 at the end of P2 - VDDL1 at the end of P1)
              + a_in1 (e_C1 + e_C1' + e_X + e_G)
    x2[n]   = the same for stage 2, with x1[n] as its input
    VDDL[k] = VDDL[k-1] - r VDDL[k-1] + c_phase + q_rise max(dOUT, 0) + q_fall min(dOUT, 0)

The state x of a stage is its output at the end of its integrate phase less its output at the end of its auto-zero phase. The term k/A is the leak of the finite gain, with the charge factor k = 1 + a_in (C1 + C2 over C2, the parasitic capacitance on X left out), and p is the rest of the fitted leak. The supply equation runs once a phase, and dOUT is the output's move in that phase: +x[n] in the integrate phase and -x[n] in the auto-zero phase that follows. Because the supply's dip depends on the step that it feeds, the model solves the integrate phase twice. T is the step table, read bilinearly and held at its edges. The e terms are independent Gaussian draws with a fixed seed, one each for C1 in the sampling phase, C1 again in the transfer, X and G.

Before DONE both states are zero. START rises 4 cycles after the model starts, and the replica comparator is strobed on the falling clock edge while the search holds CEN high. It reads VREP - VREF from a table of all 64 codes, so the model's search lands where the transistors' does.

## Parameters

| Parameter | Block run | Measured as |
|---|---|---|
| VREP - VREF per code | replica at 64 DC operating points, one deck | the comparator's answer for each code |
| a_in, a_fb, a_prev, p, c | 160 clocked cycles of both integrators with the clock generator and quantizer (`lysdelta.loop.transient_deck`), a 0.8 full-scale tone with 2 periods | least squares (`lysdelta.loop.fit_stage`) on the states of `lysdelta.loop.cycle_samples`, after the supply's trip error is taken out |
| A | the same run | slope of G's end-of-phase error, less the trip point's supply move, against the state |
| s (trip point against VDDL) | the stage held in its sampling phase at five codes about the search's | slope of OUT against VDDL at the operating points |
| r, c_phase, q_rise, q_fall | the clocked run | least squares on VDDL at the end of every phase |
| theta | the clocked run | the level of stage 2's state with the fewest disagreements with the decision that follows it |
| T | the clocked run | the residual of the linear fit, fitted by a surface in x[n-1]^2, step^2, x[n-1] step and step abs(step), on a 7 by 7 grid |
| e_C1, e_X, e_G | `.noise` of the stage held in its sampling phase, 1 kHz to 100 GHz, default solver | rms voltage across C1, and on X and G, when their switches open |

The grid of T spans 1.05 times the largest x[n-1] and the largest step of the run. A surface is fitted rather than a mean per cell, because 151 cycles leave only a few samples in a cell. A first cut with weighted means per cell, on a run with the loop bench's 1.4 MHz tone, gave cells that scattered by several mV from one to the next. A cell with no sample of the run within one grid pitch takes the value of the nearest cell that has one, so that the surface is not carried into corners that the run never reached. The tone is slow (250 kHz), so that the input moves little within a cycle, as it does at 20 kHz.

The noise of each node is taken with the other switches of the sampling phase closed, and every term enters the state as if at the input (weight a_in). That is exact for C1 and, by the charge balance of the design review (R10), for X. For G the weight is an estimate, because G's island is left floating with X when S_AZ opens. The transfer of C1 in the integrate phase has no operating point of its own (G floats), so its noise is taken equal to that of the sampling phase.

## Figures

From `signoff sim signoff/lysdelta.toml model --corner CORNER` at commit 5ed6f5d, with integrator1 extracted and the other blocks on their schematics. Every figure is from the model, with parameters from the block runs on transistors.

| Figure | tt | slow | fast |
|---|---|---|---|
| sndr_db (model with every term) | 48.6 | 44.3 | 48.8 |
| hd2_dbc, hd3_dbc | -49.3, -72.0 | -44.7, -74.8 | -49.7, -69.8 |
| sndr_linear_db (without the step tables) | 60.5 | 62.2 | 60.2 |
| sndr_noiseless_db | 48.8 | 44.3 | 49.4 |
| code, cycles from START to DONE | 20, 58 | 53, 58 | 12, 58 |
| a_in1, a_fb1, a_prev1 | 0.214, 0.201, 0.0024 | 0.215, 0.203, 0.0032 | 0.203, 0.192, 0.0027 |
| leak1_pct, gain1_db | 8.0, 27.7 | 6.9, 27.6 | 9.1, 25.8 |
| offset1_mv (at VIN) | -9.2 | -8.3 | -13.4 |
| a_in2, b2, a_prev2 | 0.208, 0.0502, -0.0062 | 0.216, 0.0510, -0.0058 | 0.196, 0.0472, -0.0072 |
| leak2_pct, gain2_db | 2.3, 24.6 | 3.0, 25.6 | 2.8, 23.0 |
| offset2_mv (at OUT1) | 9.2 | 7.5 | 11.0 |
| quantizer threshold (mV of x2) | 19.2 | 5.1 | 53.2 |
| trip_supply1, trip_supply2 (V/V) | 0.724, 0.684 | 0.729, 0.681 | 0.722, 0.695 |
| supply recovery per phase, stage 1 and 2 | 0.101, 0.378 | 0.079, 0.265 | 0.064, 0.192 |
| supply draw of stage 1, rising and falling (mV per V of step) | -5.0, -4.5 | -4.5, -4.7 | -5.5, -4.7 |
| supply draw of stage 2, rising and falling (mV per V of step) | -37.7, +4.7 | -18.7, -8.5 | -33.9, -7.9 |
| step table peak, stage 1 and 2 (mV) | 7.7, 0.25 | 6.4, 0.39 | 7.5, 0.28 |
| noise on C1, X, G per sample (uV rms at VIN) | 204, 178, 183 | 203, 170, 175 | 225, 195, 200 |
| noise on C1 (both samplings), X, G in band (uV rms) | 25.9, 16.0, 16.4 | 25.7, 15.2, 15.7 | 28.4, 17.4, 17.9 |
| noise in band, total (uV rms) | 34.5 | 33.7 | 37.8 |
| CPU minutes of the run (ngspice, iverilog and vvp, from the bench's own rusage) | 5.20 | 4.79 | 5.71 |

The model reads 44 to 49 dB, with its second harmonic at -45 to -50 dBc. Without the step tables it reads 60 to 62 dB, with both harmonics below -70 dBc. A 4,096-cycle transistor run of the loop deck with integrator1 extracted and a 30.5 kHz tone at -6 dBFS read 53.4 dB at tt and 53.6 dB at fast, with the second harmonic at -56.6 and -56.8 dBc (design review, R30). So the step table finds the even-order error that limits the transistors, but the model over-reads it by about 7 dB at tt and fast, and the linear fit alone misses it. In a development script outside the project, on the 200-cycle clocked run of commit dd16cb4 at tt (48.3 dB with the step surface), a surface on x[n-1] and x[n] in place of the step, with or without the odd terms, read 47.7 to 48.7 dB, so the form of the surface does not explain the gap. In band the noise is 34 to 38 uV, which alone would allow 69 to 70 dB.

The gain printed here comes from the end of a 20 ns phase and holds the stage's incomplete settling, so it reads below the integrators bench's DC gain (37.9 dB at tt). At slow the clocked run stopped with 'timestep too small' at node REFP after 7.8 us when it was 200 cycles long, so it is 160 cycles. Each corner's run takes about 5 CPU minutes, one thread at a time, so the three corners and the planted fault's three reruns take about 32 CPU minutes of a CI run.

## Planted fault

`tests/faults/cd2_half_size.patch` draws stage 2's C_D2 at 2.04 um square in place of 2.88 um. Applied to a copy at commit 13c524f and run at tt, the model fitted b2 = 0.0247 against 0.0502 and read 47.2 dB against 48.6 dB (60.9 dB without the step tables). The row `sndr` fails at every corner without the fault, so the fault is recorded as catching nothing until that row is met.

## Use from another bench

`block_parameters(workdir)` runs the block runs in the environment that signoff gives a command bench and writes `model.par`. `run_model(parameters, workdir, fraction=..., cycles=..., seed=...)` runs the search from START and then the loop, and returns the decisions after DONE with the code and the cycle count to DONE. `window_density(run, opening, 200)` gives the mean density over 200 cycles that start `opening` cycles after DONE. The whole-circuit bench opens its window at the later of 20 cycles after DONE and the settling of both local supplies, so pass it the cycle at which its own window opened. The model's supplies start at their settled levels, so its own window may open 20 cycles after DONE.

## Limits

The model holds no comparator offset in the search, no metastability and no clock jitter. The clocked run is 160 cycles, so the fitted leak is good to about a percentage point, as the loop bench's note says of its own 136 cycles. The step table is fitted at 0.8 of full scale and read at -6 dBFS.
