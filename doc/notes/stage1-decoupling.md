# Stage 1 local-supply decoupling

## Design

Stage 1's local supply VDDL is decoupled by 40 pF of cap_cmim, as five devices of 73 x 73 um (8 pF each, under the 5625 um2 MIM.g limit). Stage 2 has one 5 pF device, because its errors are shaped by the loop. A precharge PMOS (W = 1 um, L = 0.5 um) pulls VDDL to VDD while START is low, so the decoupling does not have to charge through the header at start-up.

Each integrate phase moves OUT1 from the trip point to the trip point plus the whole state x1. The charge for that step comes from VDDL, and the trip point follows VDDL at 0.72 V per V (tt). Because C_AZ stored the trip point at the end of P1, a supply step between the end of P1 and the end of P2 reads as an error at the summing node of the same size as the trip-point shift.

## Charge balance of a supply step

C_AZ holds X - G = A - T1 from the end of P1. Over P2 the local supply moves by dL and the trip point by e = s dL, where s is the tied inverter's slope. G ends P2 at T1 + e. Its island holds C_AZ (G - X) + C_G0 G + C_GL (G - L) constant, where C_G0 is G's capacitance to VSS (mostly the NMOS gate) and C_GL to VDDL (the PMOS gate to source and bulk). X therefore ends P2 at A + k e, with

    k = 1 + (C_G0 + C_GL (1 - 1/s)) / C_AZ

Adding both islands removes C_AZ, and the charge that X's rise draws from C1 (100 fF), X's own wiring C_X and G's capacitances lands on C2 (400 fF). The state across C2 gains alpha e per cycle, with

    alpha = k (C1 + C_X) / C2 + k - 1

OUT1 ends P2 at k e above the carried state, and stage 2 reads it against the trip point of the next P1, so the k e part is not carried. At tt (s = 0.724, C_G0 = 44.9 fF, C_GL = 52.5 fF from the operating point, C_X = 20 fF from the wiring budget) this gives alpha = 0.381 and k = 1.062. The first measurement injected -a1 e instead of +alpha e.

## Measurement

You can repeat the check with:

```
make netlists
python3 benches/checks/supply_step.py --corner tt
```

The script runs integrator1 with integrator2 as its load for 120 cycles with ideal phase sources, once for each decoupling value (the netlist's decoupling plates scaled in a scratch copy), and fits the one-pole supply update of the model (recovery, per-phase constant, rise and fall per volt of output move) to VDDL at the end of every phase. The difference equations then run with that supply and the injection above for 51,272 cycles, and the last 51,200 are read with the project's sinc3 SNDR on a 20.0 kHz tone at -6 dBFS (41 periods in 2048 decimated samples).

| Decoupling (tt) | SNDR, supply alone | HD2, supply alone | SNDR with 6.1% leak in both stages |
|---|---|---|---|
| none | 84.9 dB | -109.2 dBc | 64.0 dB |
| 10 pF | 83.3 dB | -96.4 dBc | 62.3 dB |
| 20 pF | 84.7 dB | -97.9 dBc | 62.3 dB |
| 40 pF | 84.5 dB | -93.8 dBc | 62.4 dB |

The table is one run of the script as committed in 6eb5019, on the circuits of commit 3712537. At tt the supply step costs under 0.2 dB at 20 pF against 40 pF, so 20 pF serves. Note that the fitted supply leaves residuals of 256, 420 and 744 uV at 40, 20 and 10 pF, and the recovery per phase (0.09, 0.44, 0.67) grows faster than 1/C, so the fit and not only the circuit shapes the 10 pF figure. The slow and fast corners were not run.

## First attempt

The first version of the script took a Hann-windowed FFT of the raw bitstream, counted bins 1 to 3 (where the dip's DC shift lands) as noise, and injected the trip error as -a1 e plus its first difference. It read 61.6, 67.5 and 73.2 dB at 10, 20 and 40 pF at tt, which set the 40 pF that was drawn.

## Limits of this check

The run uses ideal phase sources with 0.2 ns edges behind 100 ohm, not the clock generator, and the schematic of integrator1. The same script fits the stage 1 state update at the largest decoupling value, which inverter-sizing.md discusses.

## MOS capacitance under the MIM

20 pF of cap_cmim alone takes 13,333 um2, so a column within 15,000 um2 needs MOS capacitance under the plates. Operating-point and AC runs of single devices with the gate on the local supply and source, drain and bulk on VSS (development decks, `ngspice -b` with the kit's models) gave:

| Device | Corner and gate voltage | Gate current | Capacitance |
|---|---|---|---|
| sg13_lv_nmos 10/10 um | ff, 85 C, 1.26 V | 291 nA | 1.31 pF (13 fF/um2) |
| sg13_lv_nmos 10/10 um | ff, 85 C, 0.9 V | 45 nA | 1.27 pF |
| sg13_hv_nmos 10/10 um | ff, 85 C, 0.9 and 1.26 V | none modelled | 0.44 pF |
| sg13_hv_nmos, 10 fingers of 8/5 um | tt, 27 C, 0.7, 0.9 and 1.1 V | none modelled | 1.46, 1.62 and 1.68 pF |

The thin-oxide device would draw several percent of the 5 uA bias for a few pF, so the thick-oxide device (about 4 fF/um2) is the one to place under the MIM. Its model holds no gate-leakage term, so its leakage is not simulated. The split is not drawn yet.
