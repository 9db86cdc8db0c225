# First inverter unit too slow for stage 1 settling

## What failed

The first inverter unit (NMOS W = 2 um, L = 5 um and PMOS W = 10 um, L = 2 um, both in strong inversion at 5 uA) met the gain and local-supply targets, but its operating point at tt gave a gate capacitance of 225 fF and a total gm of 92 uS (gm/Id of 7 /V and 11 /V). With C_AZ in series and stage 2 as the load, that is a closed-loop time constant near 7.5 ns, where stage 1 needs about 3 ns to settle 0.2 V to 1 mV in 16 ns.

## Cause

Long channels raise the gain but load G with gate capacitance, and a PMOS in strong inversion gives little gm for its current.

## Fix

The PMOS became a short, wide device in weak inversion (W = 28 um, L = 0.35 um, gm/Id 20 to 26 /V) and the NMOS a shorter one (W = 2 um, L = 3 um). Gate capacitance fell to about 80 fF with the gain kept above 36 dB at every corner. The settling row is still unmet at slow (see integrator-settling-slow.md).

## How it was shown

The figures of the first unit came from an ngspice operating point of the tied inverter at 5 uA in a development run, the same analysis that `python3 benches/checks/inverter_sweep.py` performs on the current cells.
