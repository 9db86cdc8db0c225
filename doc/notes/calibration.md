# Bias calibration

The bias calibration sets the 6-bit header code that every inverter header shares. A replica of the integrator inverter, with its input tied to its output, is compared with a diode-connected reference NMOS fed by IREF. A successive-approximation search over the code then finds the largest code at which the replica draws no more than the reference current. The search runs once after START rises, freezes the code, raises DONE and powers the replica down.

The search is the SystemVerilog module `lysdelta_cal` in `rtl/lysdelta_cal.sv`. In ngspice it runs inside the subcircuit `lysdelta_trim` (`spice/lysdelta_trim.spice`) through the XSPICE `d_cosim` model on Icarus Verilog, next to the replica and the replica comparator on transistors.

## Search logic

| Port | Direction | Function |
|---|---|---|
| clk | input | the CLK pin, 25 MHz |
| start | input | the START pin, low resets the logic asynchronously |
| cmp | input | replica comparator output, 1 when the replica draws more than IREF |
| code[5:0] | output | header code, more code means more current |
| done | output | high once the code is frozen |
| ren | output | replica header enable, low after DONE |
| cen | output | strobe enable for the replica comparator (CCLK = QCLK and CEN in clockgen) |

START low clears a two-flop reset synchroniser, which resets the search to code 100000 with DONE low and REN high. After START rises, the synchroniser releases the reset on the second rising CLK edge. Each bit then takes 8 cycles. The code is held for 7 cycles while the replica settles, CEN is high for the 8th cycle so that the comparator is strobed once, and the result is sampled on the next rising edge. The comparator shows its decision only after P1E has fallen, in the second half of the strobe cycle, so it is stable at that edge. A bit stays set when the replica draws less than the reference (cmp low) and is cleared otherwise, and the next lower bit is set to be tried. An 8-cycle verify step holds the final code with the replica on, and DONE rises on the 58th rising edge after START.

| Rising CLK edges after START | Step |
|---|---|
| 1 to 2 | reset synchroniser |
| 3 to 10 | bit 5 (strobe in the cycle after edge 9, decision on edge 10) |
| 11 to 50 | bits 4 to 0, 8 edges each |
| 51 to 58 | verify, DONE rises on edge 58 |

With DONE high, REN and CEN are low, the code is frozen and the search clock is stopped by a latch-based clock gate (the enable is latched while CLK is low). Taking START low and high again restarts the search from the reset state.

You can check the sequence in Icarus alone with

```
python3 -m pytest -s tests/test_rtl_search.py
```

It runs the search against a replica model at codes 0, 63, 28, 37, 21 and 44, checks the reset state, the final code, DONE on edge 58, six one-cycle strobes, the frozen code and the stopped clock after DONE, and a restart in the middle of a search.

## Co-simulation harness

`lysdelta_trim` contains the replica, the replica comparator (the `refcomparator` cell, strobed by CCLK, its output latch transparent while REN is high) and the search logic between XSPICE bridges. Its pins are VDD, VSS, CLK, START, IREF, CCLK, CEN, DONE and CODE5 to CODE0.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge on CLK, START, CMP | threshold 0.6 V, 10 ps delay | half of the typical supply, 53% of the lowest (1.14 V) |
| d_cosim | `simulation="ivlng"`, 0.2 ns output delay | about the clock-to-output time of a standard-cell flop |
| dac_bridge on CODE5 to CODE0, DONE, REN, CEN | 0 V to `{vdd}`, 0.1 ns edges | drives the header gate inverters and clockgen directly |

The Icarus image is `build/rtl/lysdelta_cal.vvp`, built by `make rtl`. The model card names it as `$ROOT/build/rtl/lysdelta_cal.vvp`, and signoff replaces `$ROOT` with the project's root in every deck and included file, so the path holds in each run folder. A deck run outside signoff needs `$ROOT` replaced by hand.

`d_cosim` with `ivlng` maps the module's inputs in declaration order onto the input vector and its outputs onto the output vector. The 6-bit `code` takes six entries with code[5] first, so the output vector reads CODE5 to CODE0, then DONE, REN and CEN. This order was checked by a run in which the reset code 100000 appeared on CODE5 alone.

Note that Icarus sees no event on START while it stays low from time zero, so the logic's outputs are 0 (REN low, code 000000) until the first rising CLK edge applies the reset. In the shared bench sources the clock starts at the end of the supply ramp, 0.5 us before START rises, so the replica is enabled with code 100000 for 12 cycles before the search starts.

## Testbench

`benches/calibration.sp` instantiates `lysdelta_trim` and clockgen with the shared bench sources, 60 fF on each phase output in place of the integrators and the quantizer, and a 1 Mohm tie on the unused bitstream node. The search is powered from its own supply source (`vtrim`), with the same ramp and level as `vsupply`, so that its current can be read. The run ends 69 cycles after START rises, which is 11.5 cycles after DONE and 1.5 cycles after the last window that the bench reads.

| Figure | Meaning |
|---|---|
| cycles | CLK periods from START rising to DONE rising, both at half of VDD |
| current_error_pct | absolute difference between the replica current and IREF, in % of IREF |
| iref_pin_v | highest IREF pin voltage from 2 cycles after DONE to the end of the run |
| replica_current_ua | replica current with the final code |
| trim_idle_ua | mean current of the search supply over 8 cycles after DONE |
| trim_leak_ua | current of the search supply between clock edges 6 cycles after DONE |
| trim_code | final code, read from CODE5 to CODE0 |

The replica current is read from the search supply in four windows, from 0.6 to 0.9 of a cycle after each of the last four rising edges of the verify step, when the code has been held for at least 4 cycles. The windows lie in P2, away from the clock edges, where the comparator's output latch drew about 16 fC from this supply while it was still clocked by P1EB. The leakage of the comparator and of the header's gate inverters (`trim_leak_ua`) is read in the same kind of window 6 cycles after DONE, with the header off, and is subtracted. It is about 0.03 uA at fast, which is 0.5% of the target. The header's own off-state leakage is in that reading too, so the replica current errs low by that amount at most. START rises halfway through a clock period, so cycles reads 57.5 for DONE on edge 58.

Run the bench with

```
signoff sim signoff/lysdelta.toml calibration --corner tt
```

which also runs the 20 fixed-seed mismatch samples of the `calibration_current_mismatch` row. Use `--samples 0` for the nominal run alone, and `--corner slow` or `--corner fast` to run the same rows at the other corners.

## Results

Every figure here is on transistors: the schematics of replica, replica comparator and clockgen, with junction areas and estimated wire loads, and the search logic in Icarus. The specification allows 64 cycles and 25% of 5 uA.

### Nominal

| Corner | cycles | trim_code | replica_current_ua | current_error_pct | iref_pin_v | trim_idle_ua | trim_leak_ua |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 57.50 | 20 | 4.881 | 2.39 | 0.427 | 0.010 | 0.007 |
| slow (ss, 1.14 V, 0 C) | 57.50 | 51 | 4.899 | 2.02 | 0.471 | 0.013 | 0.007 |
| fast (ff, 1.26 V, 85 C) | 57.50 | 12 | 4.851 | 2.98 | 0.381 | 0.030 | 0.026 |

These are the nominal runs of the mismatch commands below.

### Mismatch

Each run draws the kit's mismatch models with seeds 1 to 20. Every seed passes at every corner.

| Corner | trim_code | Replica current (uA) | Sigma (% of 5 uA) | Worst current_error_pct |
|---|---|---|---|---|
| tt | 18 to 22 | 4.60 to 5.14 | 2.59 | 8.05 (seed 4) |
| slow | 46 to 60 | 4.66 to 5.24 | 2.70 | 6.75 (seed 15) |
| fast | 11 to 13 | 4.62 to 5.07 | 2.19 | 7.52 (seed 11) |

The command is `signoff sim signoff/lysdelta.toml calibration --corner CORNER`, with tt, slow or fast for CORNER, which runs the nominal case and the 20 seeds of the `calibration_current_mismatch` rows. The IREF pin stayed between 0.425 and 0.431 V at tt, 0.469 and 0.475 V at slow and 0.379 and 0.386 V at fast in every seed, and `trim_idle_ua` stayed below 0.011 uA at tt, 0.014 uA at slow and 0.034 uA at fast.

### Error budget

The search leaves the replica up to one code low, and the offsets of the replica pair and the comparator add to that. Near the final code, one code moves the current by about 2.7% (codes 18 to 22 read 4.60, 4.74, 4.88, 5.03, 5.14 uA on average in the seeds) at tt, about 1% at slow (codes 46 to 53 read 4.66 to 5.00 uA in the seeds) and about 4.5% at fast (codes 11, 12 and 13 read 4.63, 4.85 and 5.07 uA).

| Corner | One code | Three sigma of the seeds | Sum | Limit |
|---|---|---|---|---|
| tt | 2.7% | 7.8% | 10.5% | 25% |
| slow | 1% | 8.1% | 9.1% | 25% |
| fast | 4.5% | 6.6% | 11.1% | 25% |

At fast the seeds fall on only three codes, so their sigma also reflects the step. The offsets alone give a similar figure there: 2.77 mV for the replica comparator at 0.38 V (see the note on the replica comparator) and 2.25 mV for the replica pair add to 3.6 mV, which is 2.7% of current at 7.5 /V, so one code plus three sigma is 4.5% + 8.0% = 12.5%.

Without mismatch the search can end below the highest code at which V(VREP) < V(VREF) in the DC sweep of the replica (Inverter and header sizing, Header), which is code 20 at tt, 53 at slow and 12 at fast. With the replica comparator cell it ends at exactly those codes at tt and fast, and two codes low at slow (51), which costs about 2% of current. A likely cause of the shortfall at slow is that a trial code which follows a cleared bit is lower than the one before, so the replica settles from above and is still slightly high when it is strobed after 7 cycles. This was not checked further.

### Attempts at the budget at fast

| Replica comparator | Offset sigma, fast | 20 seeds at fast: codes, sigma, worst | One code plus three sigma |
|---|---|---|---|
| quantizer comparator cell (PMOS-input StrongARM) | 7.67 mV at 0.45 V | 8 to 17, 10.0%, 22.1% (seed 3) | 4.4% + 30% = 34% |
| `refcomparator` (NMOS-input StrongARM, long channels) | 2.77 mV at 0.38 V | 11 to 13, 2.19%, 7.52% (seed 11) | 4.5% + 6.6% = 11.1% |

The first row used the earlier bench (72 cycles, 0.5 ns maximum step), whose figures at fast agree with the present one to four digits in the nominal run. Two resizings of the PMOS-input cell had not lowered its offset (see the notes on comparator offset with a larger pair and latch, and on the two-stage dynamic comparator).

## Unmet and not run

- The replica comparator's offset at tt and slow, and its delay at tt, were not run in the comparator check. The calibration seeds above contain it at every corner.
- The replica comparator's output latch first followed P1EB and drew 0.4 to 0.5 uA after DONE (`trim_idle_ua`). It now follows REN, and with the replica comparator cell `trim_idle_ua` reads 0.010 uA at tt, which is leakage.
