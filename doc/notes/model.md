# Real-number model

The real-number model (`rtl/lysdelta_model.sv`) runs the modulator's two stages, their local supplies and the quantizer as difference equations, one clock cycle at a time, behind the project's own search logic (`rtl/lysdelta_cal.sv`, unchanged). Every parameter comes from block runs on the corner's netlists, made by `lysdelta/model.py`. You run the whole estimate at one corner with:

```
signoff sim signoff/lysdelta.toml model --corner tt --out /tmp/model-tt
```

The row `sndr` asks for 62 dB at -6 dBFS and 20 kHz (66 dB stretch) from the model.

## Equations

The model works in volts about the mid-scale of 0.6 V, with h = 0.3 V (half of full scale). Stage 1 integrates in P2 and stage 2 in P1, as in the lysdelta architecture (Loop). In each cycle n after DONE:

    v[n]    = +h if y2[n-1] >= theta, else -h
    x1[n]   = (1 - k1/A1 - p1) x1[n-1] + a_in1 u[n] - a_fb1 v[n] + a_prev1 v[n-1] + c1
              + T1(x1[n-1], x1[n] - x1[n-1]) + k1 s1 (VDDL1 at the end of P2 - VDDL1 at the end of P1)
              + a_in1 (e_C1 + e_C1' + e_X + e_G)
    y1[n]   = x1[n] + g1 x1[n]^2 + o1 x1[n] abs(x1[n])
    x2[n]   = the same for stage 2, with y1[n] as its input
    VDDL[k] = VDDL[k-1] - r VDDL[k-1] + c_phase + q_rise max(dOUT, 0) + q_fall min(dOUT, 0)

The state x of a stage is the part of its output step that the next cycle carries, and y is its output at the end of its integrate phase less its output at the end of its auto-zero phase, which is what stage 2, the quantizer and the local supply see. The term k/A is the leak of the finite gain, with the charge factor k = 1 + a_in (C1 + C2 over C2, the parasitic capacitance on X left out), and p is the rest of the fitted leak. The supply equation runs once a phase, and dOUT is the output's move in that phase: +y[n] in the integrate phase and -y[n] in the auto-zero phase that follows. Because the supply's dip depends on the step that it feeds, the model solves the integrate phase twice. T is the step table, read bilinearly and held at its edges. The e terms are independent Gaussian draws with a fixed seed, one each for C1 in the sampling phase, C1 again in the transfer, X and G.

Before DONE both states are zero. START rises 4 cycles after the model starts, and the replica comparator is strobed on the falling clock edge while the search holds CEN high. It reads VREP - VREF from a table of all 64 codes, so the model's search lands where the transistors' does.

## Parameters

| Parameter | Block run | Measured as |
|---|---|---|
| VREP - VREF per code | replica at 64 DC operating points, one deck | the comparator's answer for each code |
| a_in, a_fb, a_prev, p, c | 160 clocked cycles of both integrators with the clock generator and quantizer (`lysdelta.loop.transient_deck`), a 0.8 full-scale tone with 2 periods | least squares (`lysdelta.loop.fit_stage`) on the states of `lysdelta.loop.cycle_samples`, after the supply's trip error is taken out |
| g, o (output error that is not carried) | the same run | least squares of g(x[n]) - (1 - p) g(x[n-1]) on what the linear fit leaves, alternated with the linear fit until both hold still |
| A | the same run | slope of G's end-of-phase error, less the trip point's supply move, against the state |
| s (trip point against VDDL) | the stage held in its sampling phase at five codes about the search's | slope of OUT against VDDL at the operating points |
| r, c_phase, q_rise, q_fall | the clocked run | least squares on VDDL at the end of every phase |
| theta | the clocked run | the level of stage 2's state with the fewest disagreements with the decision that follows it |
| T | the clocked run | the residual of the linear fit and g, fitted by a surface in x[n-1]^2, step^2, x[n-1] step and step abs(step), on a 7 by 7 grid |
| e_C1, e_X, e_G | `.noise` of the stage held in its sampling phase, 1 kHz to 100 GHz, default solver | rms voltage across C1, and on X and G, when their switches open |

The grid of T spans 1.05 times the largest x[n-1] and the largest step of the run. A surface is fitted rather than a mean per cell, because 151 cycles leave only a few samples in a cell. A first cut with weighted means per cell, on a run with a 1.4 MHz tone, gave cells that scattered by several mV from one to the next. A cell with no sample of the run within one grid pitch takes the value of the nearest cell that has one, so that the surface is not carried into corners that the run never reached. The tone (312.5 kHz) is slower than the loop bench's (1.29 MHz), closer to the 20 kHz of the row.

The noise of each node is taken with the other switches of the sampling phase closed, and every term enters the state as if at the input (weight a_in). That is exact for C1 and, by the charge balance of the design review (R10), for X. For G the weight is an estimate, because G's island is left floating with X when S_AZ opens. The transfer of C1 in the integrate phase has no operating point of its own (G floats), so its noise is taken equal to that of the sampling phase.

## Figures

From `signoff sim signoff/lysdelta.toml model --corner CORNER` at commit 92dc4ff, with integrator1 extracted and the other blocks on their schematics. Every figure is from the model, with parameters from the block runs on transistors.

| Figure | tt | slow | fast |
|---|---|---|---|
| sndr_db (model with every term) | 49.9 | 44.2 | 50.7 |
| hd2_dbc, hd3_dbc | -50.4, -74.9 | -44.5, -73.7 | -51.5, -72.7 |
| sndr_linear_db (without the step tables) | 60.4 | 60.4 | 56.9 |
| sndr_noiseless_db | 49.8 | 44.0 | 50.8 |
| code, cycles from START to DONE | 20, 58 | 53, 58 | 12, 58 |
| a_in1, a_fb1, a_prev1 | 0.214, 0.202, 0.0027 | 0.220, 0.207, 0.0029 | 0.205, 0.194, 0.0029 |
| leak1_pct, gain1_db | 7.6, 27.7 | 7.3, 27.6 | 8.8, 25.8 |
| offset1_mv (at VIN) | -9.5 | -8.8 | -14.0 |
| output error of stage 1, g1 and o1 (1/V) | 0.320, -0.018 | 0.272, -0.133 | 0.359, -0.067 |
| a_in2, b2, a_prev2 | 0.206, 0.0502, -0.0061 | 0.216, 0.0510, -0.0058 | 0.198, 0.0476, -0.0073 |
| leak2_pct, gain2_db | 2.0, 24.6 | 3.0, 25.6 | 2.8, 23.0 |
| offset2_mv (at OUT1) | 8.9 | 7.4 | 11.0 |
| quantizer threshold (mV of y2) | 19.2 | 5.1 | 53.2 |
| trip_supply1, trip_supply2 (V/V) | 0.724, 0.684 | 0.729, 0.681 | 0.722, 0.695 |
| supply recovery per phase, stage 1 and 2 | 0.101, 0.378 | 0.079, 0.265 | 0.064, 0.192 |
| supply draw of stage 1, rising and falling (mV per V of step) | -5.0, -4.5 | -4.5, -4.7 | -5.5, -4.7 |
| supply draw of stage 2, rising and falling (mV per V of step) | -37.7, +4.7 | -18.7, -8.5 | -33.9, -7.9 |
| fit residual of stage 1 and 2 before the step table (mV) | 0.86, 0.32 | 1.23, 0.31 | 0.82, 0.31 |
| step table peak, stage 1 and 2 (mV) | 2.0, 0.12 | 4.1, 0.35 | 2.4, 0.23 |
| noise on C1, X, G per sample (uV rms at VIN) | 204, 178, 183 | 203, 170, 175 | 225, 195, 200 |
| noise on C1 (both samplings), X, G in band (uV rms) | 25.9, 16.0, 16.4 | 25.7, 15.2, 15.7 | 28.4, 17.4, 17.9 |
| noise in band, total (uV rms) | 34.5 | 33.7 | 37.8 |
| CPU minutes of the run (ngspice, iverilog and vvp, from the bench's own rusage) | 5.42 | 5.41 | 5.84 |

The model reads 44 to 51 dB, limited by a second harmonic at -45 to -52 dBc. Without the step tables it reads 57 to 60 dB, with both harmonics below -65 dBc. A 4,096-cycle transistor run of the loop deck with integrator1 extracted and a 30.5 kHz tone at -6 dBFS read 53.4 dB at tt and 53.6 dB at fast, with the second harmonic at -56.6 and -56.8 dBc (design review, R30). So the step table finds the even-order error that limits the transistors, but the model over-reads it by about 3 dB of SNDR and 6 dB of HD2 at tt and fast, while the linear fit alone misses it. In band the noise is 34 to 38 uV, which alone would allow 69 to 70 dB.

The split of the output error g from the carried table came from the first cut's residual. Fitted on x[n]^2 and x[n-1]^2, stage 1's residual at tt took nearly equal and opposite weights (+0.28 and -0.34 per V) and fell from 1.86 to 0.87 mV rms, which is the mark of an error on the measured output that the next cycle does not carry. With the whole residual in a carried table, as in commit 5ed6f5d, the model read 48.6, 44.3 and 48.8 dB with HD2 at -49.3, -44.7 and -49.7 dBc. Development scripts outside the project put the same residual into carried tables of other forms. A surface on x[n-1] and x[n], in the model on the 200-cycle run of commit dd16cb4 at tt, read 47.7 to 48.7 dB. Terms of the decision times the state or the input, in the difference equations without noise or supply on the 160-cycle run of commit 5ed6f5d at tt, read 38.7 to 42.7 dB. So a carried table of any of these forms over-reads the harmonic.

The gain printed here comes from the end of a 20 ns phase and holds the stage's incomplete settling, so it reads below the integrators bench's DC gain (37.9 dB at tt). At slow the clocked run stopped with 'timestep too small' at node REFP after 7.8 us when it was 200 cycles long, so it is 160 cycles. Each corner's run takes 5.4 to 5.8 CPU minutes on one thread, so the three corners and the planted fault's three reruns take about 34 CPU minutes of a CI run.

## Agreement with the transistors

The modulator bench runs the whole circuit at a quarter, a half and three quarters of full scale and
the model at the same corner from its own block runs, and compares the mean density over the same
200 cycles: the model's window opens as many cycles after its DONE as the transistors' window opened
after theirs. In the CI run of commit e0b1904:

| Input | tt: transistors, model | slow: transistors, model | fast: transistors, model | Agreement (% of full scale) |
|---|---|---|---|---|
| 1/4 | 0.250, 0.250 | 0.245, 0.250 | 0.245, 0.250 | 0, 0.5, 0.5 |
| 1/2 | 0.490, 0.495 | 0.485, 0.495 | 0.480, 0.485 | 0.5, 1.0, 0.5 |
| 3/4 | 0.730, 0.730 | 0.730, 0.740 | 0.715, 0.715 | 0, 1.0, 0 |

Every agreement row holds its 1.5% limit. The transistors' density has a slope of 0.96 at tt and
0.94 at fast against input, with an offset near -1% of full scale. A leaking loop sets its DC
transfer by both stages' weights and leaks (design review R17), and the model, which takes them from
its block runs, shows the same slope. Slow is the closest to the limit, at 1.0% at a half and three
quarters.

## Planted fault

`tests/faults/cd2_half_size.patch` draws stage 2's C_D2 at 2.04 um square in place of 2.88 um. Applied to a copy of commit 92dc4ff and run at tt (6.01 CPU minutes), the model fitted b2 = 0.0248 against 0.0502 and read 47.9 dB against 49.9 dB (59.2 dB against 60.4 dB without the step tables). The row `sndr` fails at every corner without the fault, so the check counts the fault as catching nothing until that row is met.

## Use from another bench

`block_parameters(workdir)` runs the block runs in the environment that signoff gives a command bench and writes `model.par`. `run_model(parameters, workdir, fraction=..., cycles=..., seed=...)` runs the search from START and then the loop, and returns the decisions after DONE with the code and the cycle count to DONE. `window_density(run, opening, 200)` gives the mean density over 200 cycles that start `opening` cycles after DONE. The whole-circuit bench opens its window at the later of 20 cycles after DONE and the settling of both local supplies, so pass it the cycle at which its own window opened. The model's supplies start at their settled levels, so its own window may open 20 cycles after DONE.

## Limits

The model holds no comparator offset in the search, no metastability and no clock jitter. The clocked run is 160 cycles, so the fitted leak is good to about a percentage point, as the loop bench's note says of its own 136 cycles. The step table is fitted at 0.8 of full scale and read at -6 dBFS.

The model carries the trip point's move over a phase into the state with the weight 1 + a_in (charge_factor, about 1.2). A charge balance of both islands (doc/notes/stage1-decoupling.md, Charge balance of a supply step) gives about 0.38 carried at tt, with a further 1.06 seen on OUT1 only and dropped by the next cycle. The model may therefore over-weight the supply dip by about three times. This was found by reading `stage_parameters` in lysdelta/model.py and the integrate task of rtl/lysdelta_model.sv against that balance, not by a run, and it is not mended.
