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

`lysdelta_trim` contains the replica, the replica comparator (strobed by CCLK, its output latch transparent while REN is high) and the search logic between XSPICE bridges. Its pins are VDD, VSS, CLK, START, IREF, CCLK, CEN, DONE and CODE5 to CODE0.

| Element | Setting | Reason |
|---|---|---|
| adc_bridge on CLK, START, CMP | threshold 0.6 V, 10 ps delay | half of the typical supply, 53% of the lowest (1.14 V) |
| d_cosim | `simulation="ivlng"`, 0.2 ns output delay | about the clock-to-output time of a standard-cell flop |
| dac_bridge on CODE5 to CODE0, DONE, REN, CEN | 0 V to `{vdd}`, 0.1 ns edges | drives the header gate inverters and clockgen directly |

The Icarus image is `build/rtl/lysdelta_cal.vvp`, built by `make rtl`. The model card names it as `$ROOT/build/rtl/lysdelta_cal.vvp`, and signoff replaces `$ROOT` with the project's root in every deck and included file, so the path holds in each run folder. A deck run outside signoff needs `$ROOT` replaced by hand.

`d_cosim` with `ivlng` maps the module's inputs in declaration order onto the input vector and its outputs onto the output vector. The 6-bit `code` takes six entries with code[5] first, so the output vector reads CODE5 to CODE0, then DONE, REN and CEN. This order was checked by a run in which the reset code 100000 appeared on CODE5 alone.

Note that Icarus sees no event on START while it stays low from time zero, so the logic's outputs are 0 (REN low, code 000000) until the first rising CLK edge applies the reset. In the shared bench sources the clock starts at the end of the supply ramp, 0.5 us before START rises, so the replica is enabled with code 100000 for 12 cycles before the search starts.

## Testbench

`benches/calibration.sp` instantiates `lysdelta_trim` and clockgen with the shared bench sources, 60 fF on each phase output in place of the integrators and the quantizer, and a 1 Mohm tie on the unused bitstream node. The search is powered from its own supply source (`vtrim`), with the same ramp and level as `vsupply`, so that its current can be read.

| Figure | Meaning |
|---|---|
| cycles | CLK periods from START rising to DONE rising, both at half of VDD |
| current_error_pct | absolute difference between the replica current and IREF, in % of IREF |
| iref_pin_v | highest IREF pin voltage from 2 cycles after DONE to the end of the run |
| replica_current_ua | replica current with the final code |
| trim_idle_ua | mean current of the search supply over 8 cycles after DONE |
| trim_leak_ua | current of the search supply between clock edges 6 cycles after DONE |
| trim_code | final code, read from CODE5 to CODE0 |

The replica current is read from the search supply in four windows, from 0.6 to 0.9 of a cycle after each of the last four rising edges of the verify step, when the code has been held for at least 4 cycles. The windows lie in P2, away from the clock edges, where the comparator's output latch drew about 16 fC from this supply while it was still clocked by P1EB. The leakage of the comparator and of the header's gate inverters (`trim_leak_ua`) is read in the same kind of window 6 cycles after DONE, with the header off, and is subtracted. It is about 0.1 uA at fast, which is 2% of the target. The header's own off-state leakage is in that reading too, so the replica current errs low by that amount at most. START rises halfway through a clock period, so cycles reads 57.5 for DONE on edge 58.

Run the bench with

```
signoff sim signoff/lysdelta.toml calibration --corner tt
```

which also runs the 20 fixed-seed mismatch samples of the `calibration_current_mismatch` row. Use `--samples 0` for the nominal run alone, and `--corner slow` or `--corner fast` to run the same rows at the other corners.

## Results

Every figure here is on transistors: the schematics of replica, comparator and clockgen, with junction areas and estimated wire loads, and the search logic in Icarus. The specification allows 64 cycles and 25% of 5 uA.

### Nominal

| Corner | cycles | trim_code | replica_current_ua | current_error_pct | iref_pin_v | trim_idle_ua | trim_leak_ua |
|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 57.50 | 19 | 4.732 | 5.36 | 0.427 | 0.416 | 0.019 |
| slow (ss, 1.14 V, 0 C) | 57.50 | 50 | 4.838 | 3.24 | 0.471 | 0.387 | 0.019 |
| fast (ff, 1.26 V, 85 C) | 57.50 | 12 | 4.821 | 3.57 | 0.381 | 0.541 | 0.105 |

The command is `signoff sim signoff/lysdelta.toml calibration --corner CORNER --samples 0`, with tt, slow or fast for CORNER.

### Mismatch

Each run draws the kit's mismatch models with seeds 1 to 20.

| Corner | Seeds | trim_code | Replica current (uA) | Sigma (% of 5 uA) | Worst current_error_pct |
|---|---|---|---|---|---|
| tt | 1 to 20 | 16 to 25 | 4.32 to 5.58 | 6.0 | 13.5 (seed 3) |
| fast | 1 to 20 | 8 to 17 | 3.90 to 5.86 | 10.0 | 22.1 (seed 3) |
| slow | not run | | | | |

The command is `signoff sim signoff/lysdelta.toml calibration --corner tt` (or `--corner fast`), which runs the nominal case and the 20 seeds. The tt seeds were run before the leakage was subtracted, and with an earlier clockgen netlist. At tt the leakage is 0.019 uA (0.4% of 5 uA), and the nominal run gave the same code with both netlists, so the tt currents read about 0.02 uA high and the worst seed is about 13.9% with the present bench. Seed 3 is the worst at both corners. The IREF pin stayed between 0.425 and 0.431 V at tt and between 0.379 and 0.386 V at fast in every seed.

### Error budget

The search leaves the replica up to one code low, and the offsets of the replica pair and the comparator add to that. Near the final code, one code moves the current by about 2.8% at tt (codes 18 to 21 read 4.62, 4.75, 4.88 and 5.02 uA in the seeds) and by about 4.4% at fast (codes 11 to 14 read 4.61, 4.82, 5.04 and 5.26 uA). One code plus three sigma of the seeds is then 2.8% + 18% = 21% at tt, which closes against 25%. At fast it is 4.4% + 30% = 34%, which does not close. The 20 seeds at fast all pass, with 22.1% at worst, but a larger sample is expected to exceed 25%. The larger sigma at fast goes with the comparator offset at the low common mode there (VREF is at 0.38 V).

Without mismatch the search also ends below the highest code at which V(VREP) < V(VREF) in the DC sweep of the replica (Inverter and header sizing, Header), which is code 20 at tt, 53 at slow and 12 at fast. It ends at code 19 at tt and 50 at slow, which costs 2.8% and about 2.4% of current. A likely cause is that a trial code which follows a cleared bit is lower than the one before, so the replica settles from above and is still slightly high when it is strobed after 7 cycles. This was not checked further.

## Unmet and not run

- The error budget of one code plus three sigma does not close at fast (34% against 25%). The 20 seeds pass.
- The mismatch run at slow (the `calibration_current_mismatch_corners` row) was not run. The tt seeds predate the leakage subtraction and must be rerun with the present bench.
- The replica comparator's output latch first followed P1EB and drew 0.4 to 0.5 uA after DONE (`trim_idle_ua`). It now follows REN, and `trim_idle_ua` reads 0.031 uA at tt (`signoff sim signoff/lysdelta.toml calibration --corner tt --samples 0`), which is leakage.
