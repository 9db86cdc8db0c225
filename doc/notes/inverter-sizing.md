# Inverter and header sizing

## Inverter unit

Each integrator amplifier, and the replica, uses the same inverter:

| Device | Model | W | L | Fingers | Role |
|---|---|---|---|---|---|
| MN | sg13_lv_nmos | 2 um | 3 um | 1 | sets the trip point and most of the output conductance |
| MP | sg13_lv_pmos | 28 um | 0.35 um | 1 | weak inversion, gives about 70% of the transconductance |

Calibration pins the current at 5 uA, so the local supply VDDL settles at Vgs_n + Vsg_p whatever VDD is. You can reproduce the table below with `python3 benches/checks/inverter_sweep.py` after `make netlists`. It ties the inverter input to its output, feeds VDDL with an ideal 5 uA and reads the operating point. The gain is (gm_n + gm_p)/(gds_n + gds_p) at the trip point.

| Corner | VDDL (V) | Trip point (V) | Gain (dB) | gm/Id NMOS (1/V) | gm/Id PMOS (1/V) |
|---|---|---|---|---|---|
| tt 27 C | 0.907 | 0.428 | 37.9 | 8.8 | 23.7 |
| ss 0 C | 1.019 | 0.472 | 38.5 | 9.4 | 26.0 |
| ff 85 C | 0.764 | 0.382 | 36.7 | 7.5 | 20.1 |
| sf 0 C | 0.922 | 0.451 | 38.0 | 9.5 | 25.6 |
| sf 85 C | 0.852 | 0.444 | 37.3 | 7.3 | 20.2 |
| fs 0 C | 0.932 | 0.410 | 38.0 | 9.7 | 25.8 |
| fs 85 C | 0.862 | 0.403 | 37.4 | 7.4 | 20.4 |

The local supply stays within 0.72 to 1.08 V and the trip point above 0.36 V at every corner. The gain margin over 36 dB is 0.7 dB at ff 85 C. The integrators bench reads the same gain in the circuit (37.9 dB for stage 1 at tt), so the operating-point figure can be trusted.

### Why these sizes

The trip point at ff 85 C limits the NMOS to W/L of about 0.67 at L = 3 um, which keeps it in moderate inversion with gm/Id near 8 /V. Its output conductance is the larger of the two, so its length sets the gain. A longer NMOS adds gain but also gate capacitance on G, and 3 um was the longest that kept the settling near its best. The NMOS area of 6 um2 also lets the replica use the same device as its matched pair.

The PMOS carries the transconductance. A short, wide device in weak inversion reaches gm/Id of 20 to 26 /V with little gate area. Its gate-drain overlap (about 0.5 fF per um of width) couples the output step into the auto-zeroed gate, which costs about 3.5% of integrator leak (see below), so the width is no larger than the gain at ff 85 C needs.

Note that the PMOS is drawn as a single 28 um finger. In the kit's PSP model, narrower fingers have a lower Vsg at 5 uA. The 24 um device tried first put VDDL at 0.735 V at ff 85 C as one finger and at 0.65 V as 2 or 4 fingers, below the 0.72 V floor. Keep the single finger, or repeat the sweep before you fold it in layout.

The first sizing (NMOS 2/5 um, PMOS 10/2 um) had 225 fF of gate capacitance and an estimated closed-loop time constant near 7.5 ns at tt, far too slow for the 16 ns settling row. The note integrator-first-unit-too-slow.md has the details.

## Header

The header sits between VDD and VDDL. It contains an always-on PMOS and six binary-weighted PMOS, all built from one unit (W = 0.3 um, L = 36 um, one finger per unit):

| Device | Units | Gate |
|---|---|---|
| MH0 | 6 | VSS in the integrators, the inverse of REN in the replica |
| MH1 to MH6 | 1, 2, 4, 8, 16, 32 (bits 0 to 5) | local inverter from VDD, input CODEk (a NAND with REN in the replica) |

The long unit keeps one code small at the fast corner, where the header limits the current. At the slow corner the header has under 0.15 V across it and the current moves less than 1% per code. The table below comes from the same command. It sweeps the replica cell over all 64 codes with IREF = 5 uA, and the search code is the highest code at which V(VREP) < V(VREF), where the search stops.

| Corner | Supply (V) | Search code | Current at code (uA) | Step at code (%) | I(0) (uA) | I(32) (uA) | I(63) (uA) | Spare codes below / above |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.20 | 20 | 4.88 | 2.7 | 1.49 | 6.35 | 9.08 | 20 / 43 |
| ss 0 C | 1.14 | 53 | 4.99 | 0.8 | 1.05 | 3.94 | 5.37 | 53 / 10 |
| ff 85 C | 1.26 | 12 | 4.85 | 4.6 | 1.84 | 8.60 | 12.73 | 12 / 51 |
| sf 0 C | 1.14 | 26 | 4.94 | 2.0 | 1.37 | 5.51 | 7.73 | 26 / 37 |
| sf 85 C | 1.26 | 16 | 4.99 | 3.5 | 1.67 | 7.39 | 10.69 | 16 / 47 |
| fs 0 C | 1.14 | 30 | 5.00 | 1.8 | 1.25 | 5.17 | 7.32 | 30 / 33 |
| fs 85 C | 1.26 | 18 | 4.97 | 3.2 | 1.52 | 6.95 | 10.14 | 18 / 45 |
| sf 0 C | 1.26 | 14 | 4.95 | 3.8 | 1.84 | 7.83 | 11.26 | 14 / 49 |
| sf 85 C | 1.14 | 26 | 4.94 | 2.1 | 1.30 | 5.53 | 7.87 | 26 / 37 |
| fs 0 C | 1.26 | 15 | 4.87 | 3.6 | 1.71 | 7.47 | 10.81 | 15 / 48 |
| fs 85 C | 1.14 | 30 | 4.95 | 1.9 | 1.17 | 5.14 | 7.38 | 30 / 33 |

The code range covers every corner with at least 10 codes spare at each end. One code moves the current by 2.7% at the typical code and by at most 4.6% at the ends (ff 85 C).

### Current error budget

The search leaves the replica up to one code below 5 uA. The replica compares the Vgs of two NMOS of 6 um2 each. With the kit's 3.9 mV um for the threshold, the pair has a sigma of 2.25 mV, and with 2 mV for the comparator the total is 3.0 mV, so 3 sigma is 9 mV. At the NMOS gm/Id of 7.5 to 9.5 /V that is 7% to 8.5% of current, and with one code the worst case is 4.6% + 7% = 12% at ff 85 C, against the 25% limit.

## Replica

The replica contains the inverter with its input tied to its output (VREP), a copy of the header, a diode-connected reference NMOS of the same unit fed by IREF (VREF), and 0.5 pF cap_cmim on each of VREP and VREF. REN low drives every header gate high, the always-on device too, so the replica draws no current after calibration. The reference NMOS sinks IREF at all times. A 25 ohm rsil strap joins the IREF pin to VREF so that the two ports stay separate nets. An off copy of the integrators' precharge PMOS sits on the replica's VDDL so that both see the same leakage.

At tt with IREF = 5 uA, V(VREP) - V(VREF) moves by about 3 mV per code near the search code, from -2.8 mV at code 20 (4.88 uA) to +0.1 mV at code 21 (5.02 uA). With REN low the replica draws 0.14 nA from VDD.

## Integrator leak

The whole state appears at the output every integrate phase, so the gate-drain capacitance of the inverter (about 14 fF) carries a charge Cgd x1 into the auto-zeroed gate island each cycle. This acts as a leak of Cgd/C2 per cycle, on top of the finite-gain term. `python3 benches/checks/supply_step.py` fits the state update of stage 1 driven with the decisions of an ideal loop:

| Figure (tt) | Value |
|---|---|
| Input coefficient | 0.234 |
| Feedback coefficient | 0.220 (ideal 0.25) |
| Leak per cycle | 6.0% |
| Input offset | -2.3 mV |
| DC transfer, input over feedback over (1 + leak) | 1.004 |

A leak p in stage 1 alone would scale the DC transfer by 1/(1 + p), which reads as +1.5% of full scale at a quarter of full scale. Stage 1 therefore carried two input-only capacitors of 3 fF (6% of C1) whose tops sample VIN in P1 and return to REFP and REFN in P2. They raise the input weight over the feedback weight by the leak, and because the mean of REFP and REFN is mid-scale they add no offset. The difference equations with 6% leak in both stages give only 63.6 to 64.6 dB SQNR at -6 dBFS (the 65 dB once written here came from a script that divided by 1 + p), so the leak itself must come down and the model must carry both coefficients and the leak. integrator-leak.md has the history.

On integrator1's column layout the capacitors carry less wiring, and in the CI run of commit 08de639 the loop bench fitted input and feedback weights of 0.2347 and 0.2174 with 5.1% leak at tt (0.2372, 0.2191 and 5.9% at slow, 0.2283, 0.2128 and 5.7% at fast), a DC transfer of 1.027, 1.022 and 1.014, and the quarter-scale row read 2.0, 1.5 and 2.5% against 2%. The drawn column also adds about 0.6 fF from CB's wiring to each of CUP and CUN. CUP and CUN are therefore 2 fF each (1.15 um, the kit's smallest MIM side), which lowers the input weight by about 1.9%. The model with stage 1's input weight scaled by 0.98 read the quarter-scale error as 1.5% at every corner (development run of lysdelta.model on that run's parameter files).
