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

`lysdelta_trim` contains the replica, the replica comparator (strobed by CCLK, output latch on P1EB) and the search logic between XSPICE bridges. Its pins are VDD, VSS, CLK, START, IREF, CCLK, P1EB, CEN, DONE and CODE5 to CODE0.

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

The replica current is read from the search supply in four windows, from 0.6 to 0.9 of a cycle after each of the last four rising edges of the verify step, when the code has been held for at least 4 cycles. The windows lie in P2, away from the P1EB edges, because the comparator's output latch draws about 16 fC from this supply on those edges even when it is not strobed. The leakage of the comparator and of the header's gate inverters (`trim_leak_ua`) is read in the same kind of window 6 cycles after DONE, with the header off, and is subtracted. It is about 0.1 uA at fast, which is 2% of the target. The header's own off-state leakage is in that reading too, so the replica current errs low by that amount at most. START rises halfway through a clock period, so cycles reads 57.5 for DONE on edge 58.

Run the bench with

```
signoff sim signoff/lysdelta.toml calibration --corner tt
```

which also runs the 20 fixed-seed mismatch samples of the `calibration_current_mismatch` row. Use `--samples 0` for the nominal run alone, and `--corner slow` or `--corner fast` to run the same rows at the other corners.

## Results

RESULTS_PLACEHOLDER
