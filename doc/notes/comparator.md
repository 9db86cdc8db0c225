# Comparator

The comparator cell is a PMOS-input StrongARM followed by an SR latch and an output buffer. It is the quantizer (INP = OUT2, INN = G2, CLK = QCLK, LE = P1EB). OUT is high when INP was above INN at the strobe. The bias calibration has its own NMOS-input cell (see the note on the replica comparator).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| INP, INN | input | 0.15 to 0.6 V common mode |
| CLK | input | high evaluates, low resets |
| LE | input | high passes the decision to OUT, low holds OUT |
| OUT, OUTB | output | decision and its complement, full swing, about 30 fF each |

## Operation

While CLK is low, CLKB turns the tail switch MTAIL off and the four reset NMOS pull DP, DN, OP and ON to VSS. No current flows in this state, so the cell draws leakage only.

When CLK rises, TAIL goes to VDD and the input pair MINP and MINN charges DP and DN. The side with the lower gate voltage charges faster. Once DP and DN pass the latch PMOS threshold, OP and ON rise and the latch NMOS MXP and MXN pull the losing side back to VSS. With INP above INN, ON ends at VDD and OP at VSS. The input pair has short channels (20 um / 0.2 um) to keep enough current at 0.6 V input with 1.14 V supply. Each pair device sits in its own n-well on TAIL, which removes its body effect.

OP and ON drive two identical inverters (OPB, ONB) that keep the load on the latch nodes independent of the stored result. The inverters have a wide NMOS so they switch early on the rising output. The SR latch is the NAND form with LEB ORed into each input (two OAI21 gates), so it can only be set or reset while LE is high. This merges the output latch into the SR latch and saves one gate delay. In the modulator, the decision is made while P1E is high (LE low) and reaches OUT as soon as P1E falls. OUT and OUTB are driven by 4 um / 2 um inverters.

Two PMOS dummies (MKP, MKN) cancel the charge that the input pair draws from the inputs when it turns on. Their source and drain are on CLKB and their n-well is on VDD, so their channel is on during reset and off during evaluation. They have the gate area of the pair at twice the length, which also matches the overlap charge of the one pair drain that swings.

The schematic carries 0.5 to 2 fF of estimated wiring (cap_cpara) on CLKB, TAIL, DP, DN, OP, ON, OPB, ONB, Q and QB. It contains 37 MOSFETs.

## Design checks

The checks run outside CI. You run them from the project root after `make netlists`:

```
python3 benches/checks/comparator_delay.py --corners tt,slow,fast --samples 12 --offset-corners tt,slow,fast
```

The command runs `benches/checks/comparator_delay.sp` at each corner. The inputs are driven through 10 kohm with 0.5 pF on each pin, and each output is loaded with 30 fF. The delay is taken from CLK at mid-supply to the output that rises (OUT for a positive input, OUTB for a negative one), with LE held high. The kick is the charge that flows into an input from its capacitor and source resistor, 1.1 ns after the strobe (the earliest P1E fall) and at the end of evaluation. A last cycle holds LE low through the strobe and raises it 1.5 ns later. With `--samples`, it then runs `benches/checks/comparator_delay.offset.sp` with the kit's mismatch models and `.option seed=N` for seeds 1 to 12 at each corner given. That deck steps the differential input from -15 mV to +15.5 mV in 0.5 mV steps and takes the first step that turns OUT high.

The two common modes are set with `--cm` (default 0.45 and 0.55 V, where the inverter's trip point and the reference NMOS gate sit). Corners are tt (27 C, 1.2 V), slow (ss, 0 C, 1.14 V, cap_wcs) and fast (ff, 85 C, 1.26 V, cap_bcs).

| Figure, 1 mV input | tt | slow | fast | Architecture budget |
|---|---|---|---|---|
| CLK to output, 0.45 V common mode (ps) | 686 | 1074 | 499 | 1000 |
| CLK to output, 0.55 V common mode (ps) | 693 | 1125 | 496 | 1000 |
| LE to OUT, decision made (ps) | 395 | 532 | 312 | |
| OUT before LE rises (V) | 0.0001 | 0.0001 | 0.0001 | 0 |
| Largest kick on one input (fC) | 0.39 | 0.39 | 1.35 | 2 |
| Supply power, output toggling every cycle (uW) | 7.5 | 6.0 | 9.7 | |
| Supply current in reset (nA) | 8 | 6 | 78 | leakage |

Rise and fall delays agree within 4 ps. The final inverter sizing puts the trip point at 0.38 V at fast. There (`--corners fast --cm 0.38,0.47`) the delay is 503 ps at 0.38 V and 498 ps at 0.47 V, and the largest kick is 1.35 fC.

| Offset, 12 seeds | tt | slow | fast | Architecture budget |
|---|---|---|---|---|
| Sigma at 0.45 V common mode (mV) | 4.82 | 3.00 | 7.67 | 2 |
| Sigma at 0.55 V common mode (mV) | 3.28 | 2.01 | 5.77 | 2 |
| Mean at 0.45 V, 0.55 V (mV) | -1.00, -0.63 | -0.46, -0.17 | -1.83, -1.29 | |
| Largest sample at 0.45 V (mV) | -8.25 | -4.75 | -13.75 | |

Every sample tripped within the staircase. The offset was not run at 0.38 V, and it grows as the common mode falls.

### Earlier figures at 0.15 and 0.6 V

These come from the same decks with `--cm 0.15,0.6` and the offset at tt only.

| Figure, 1 mV input | tt | slow | fast |
|---|---|---|---|
| CLK to output, 0.15 V common mode (ps) | 735 | 1184 | 528 |
| CLK to output, 0.6 V common mode (ps) | 711 | 1267 | 498 |
| Largest kick on one input (fC) | 0.33 | 2.09 | 1.32 |

At the fast_low crossing (ff, 85 C, 1.14 V, `--corners fast_low`) the delay was 630 ps at 0.15 V and 612 ps at 0.6 V, the largest kick 1.50 fC and LE to OUT 362 ps. The offset at tt (seeds 1 to 12) had a sigma of 2.6 mV at 0.6 V, and at 0.15 V six samples lay beyond 15 mV.

## Calibration error from the offset

This cell served as the replica comparator at first. Its offset adds to the replica pair's (2.25 mV sigma for two 6 um2 NMOS), and the search error is one code plus three sigma of the sum, converted with the NMOS gm/Id. At fast, where VREF sits at 0.38 V, the 20 mismatch seeds of the calibration bench gave 4.4% + 30% = 34% against the specification's 25%. The calibration now uses the replica comparator cell, whose offset at 0.38 V is 2.8 mV sigma at fast against 7.7 mV for this cell at 0.45 V.

This cell was left unchanged. After the change, `python3 benches/checks/comparator_delay.py --corners slow` gave 1074 ps at 0.45 V and 1125 ps at 0.55 V, LE to OUT 532 ps and a kick of 0.39 fC, as in the table above.

## Unmet figures

- The offset sigma is above the 2 mV of the lysdelta architecture (Other blocks) at every corner and both common modes except slow at 0.55 V (2.01 mV). It is 4.82 mV at tt and 7.67 mV at fast at 0.45 V. Two resizing attempts did not lower it (see the notes on the two-stage dynamic comparator and on larger devices).
- The 1 mV delay at slow is 1.07 ns at 0.45 V and 1.13 ns at 0.55 V, against 1 ns. In the modulator the strobe leads the P1E fall by 1.81 ns at slow and P2 rises at least 1.84 ns after the late P1 falls (see the clock generator note), so D is valid about 1.1 ns after QCLK and well before P2. The 1 ns budget itself is not met.
- The cell draws 7.5 uW at tt in this check, above the 5 uW that the lysdelta architecture (Budgets) gives the comparator. The check toggles the output every cycle, which is the worst case.
