# Stage 1 local-supply decoupling

## Design

Stage 1's local supply VDDL is decoupled by 40 pF of cap_cmim, as five devices of 73 x 73 um (8 pF each, under the 5625 um2 MIM.g limit). Stage 2 has one 5 pF device, because its errors are shaped by the loop. A precharge PMOS (W = 1 um, L = 0.5 um) pulls VDDL to VDD while START is low, so the decoupling does not have to charge through the header at start-up.

Each integrate phase moves OUT1 from the trip point to the trip point plus the whole state x1. The charge for that step comes from VDDL, and the trip point follows VDDL at 0.72 V per V (tt). Because C_AZ stored the trip point at the end of P1, a supply step between the end of P1 and the end of P2 reads as an error at the summing node of the same size as the trip-point shift.

## Measurement

You can repeat the check with:

```
make netlists
python3 benches/checks/supply_step.py
```

The script finds the search code at tt (code 20, VDDL 0.903 V), then runs integrator1 with integrator2 as its load for 120 cycles at 25 MHz. The input is a fast sine at half of full scale, and D follows the decisions of an ideal loop for that input, so x1 covers both signs. It reads VDDL at the end of each P1 and P2, fits the supply step of each P2 against x1, and runs the difference equations with the resulting trip-point error for 10, 20 and 40 pF. The error enters as -a1 e plus its first difference, and the model has no leak, noise or other error, so the SQNR shows this effect alone.

| Output step x1 (mV) | P2 phases | Mean supply step at 40 pF (mV) |
|---|---|---|
| -150 to -75 | 25 | +0.568 |
| -75 to -25 | 36 | +0.079 |
| -25 to +25 | 32 | -0.090 |
| +25 to +75 | 20 | -0.439 |
| +75 to +150 | 5 | -1.059 |

The fit gives -11.1 mV per V of x1 on rising steps and -8.8 mV per V on falling steps, with a further 7.0 mV per V from the state of the cycle before. The dip is larger on rising steps, as expected, but it is not one-sided, because falling steps also shift the supply through the change of inverter current.

| Decoupling (pF) | SQNR at -6 dBFS with the supply step alone (dB) |
|---|---|
| none | 85.4 |
| 10 | 61.6 |
| 20 | 67.5 |
| 40 | 73.2 |

The estimate of the lysdelta architecture (Integrator) for a fully one-sided dip was 51, 57 and 63 dB. The measured dependence is about 10 dB kinder, and 40 pF leaves 73 dB from this source, so 40 pF is kept. A smaller value would save MIM area at the cost of margin against the 62 dB row once noise and leak are added.

## Limits of this check

The run is at tt only and uses ideal phase sources with 0.2 ns edges behind 100 ohm, not the clock generator. The supply-step fit has a residual of 45 uV, small against the steps. The same script fits the stage 1 state update (input coefficient 0.234, feedback coefficient 0.220, leak 6.0% per cycle, input offset -2.3 mV at tt), which inverter-sizing.md discusses. Run it with `--corner slow` or `--corner fast` for the other corners.
