# Charge injection on the summing node

## What failed

With plain transmission gates on X, stage 1 had an input offset of +3.8 mV at ff 85 C, +2.5 mV at tt and +1.9 mV at ss 0 C in a development bench outside the project that drove stage 1 with D held and VIN at REFN and fitted the drift of the state.

## Cause

At node A (0.3 V) the PMOS of each gate on X is off, so S5 acts as a bare NMOS. When P1E falls, half of its channel charge lands on X while G is still held by S_AZ, and that charge is integrated every cycle. S4 and S_CP open while X is at the same level, and their charge is reset by S5 in the next P1 or stays constant.

## Fix

A half-size NMOS dummy (W = 0.5 um, L = 0.13 um) with source and drain on X and its gate on P1EB absorbs the charge that S5 releases. In the same development bench the offset became +0.1 mV at ff 85 C, -0.8 mV at tt and -2.0 mV at ss 0 C. Stage 2 has the same dummy on P2EB. The switches on X are:

| Switch | Phase | NMOS W (um) | PMOS W (um) | L (um) |
|---|---|---|---|---|
| S4 (C1 bottom to X) | P2E | 1 | 1 | 0.13 |
| S5 (X to node A) | P1E | 1 | 1 | 0.13 |
| S_CP (Z to X) | CP | 1 | 1 | 0.13 |
| S5 dummy | P1EB | 0.5 | none | 0.13 |

With the leak compensation in place, `python3 benches/checks/supply_step.py` reads the stage 1 input offset as -2.3 mV at tt, -3.6 mV with `--corner slow` and -1.5 mV with `--corner fast`, all under 0.6% of full scale. The model must take these figures.

## How it was shown

`python3 benches/checks/supply_step.py` at each corner, for the design as it stands.
