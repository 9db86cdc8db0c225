# Integrator leak from the inverter's gate-drain capacitance

## What failed

Stage 1 loses 6% of its state per cycle at tt, where the lysdelta architecture (Loop) expects about 2.3% from the finite gain alone. Without a correction, the difference equations with that leak in both stages give a density of 0.2655 at a quarter of full scale, which uses 1.55% of the 2% quarter-scale row. A stage 1 and stage 2 pair with an ideal quantizer and ideal phases, run for 200 cycles in a development bench outside the project, gave +1.5% of full scale at tt, +2.5% at ff 85 C and +1.0% at ss 0 C.

## Cause

The output moves by the whole state x1 between P1 and P2, and the inverter's gate-drain capacitance (about 14 fF, nearly all PMOS overlap) carries Cgd x1 into the gate island each cycle. That is a leak of Cgd/C2, about 3.5%. The finite gain, the gate capacitance and the coupling of Cgd through C_AZ to C1 make up the rest.

## Fix

The leak itself stays, because a narrower PMOS with a longer NMOS (16/0.6 um and 1.5/4 um), tried in the same development bench, cut it only to 4.2% and doubled the settling error at slow. Its DC effect is cancelled instead. Two input-only capacitors of 3 fF on stage 1's C1 bottom plate sample VIN in P1 and return to REFP and REFN in P2, so the input weight exceeds the feedback weight by the leak and no offset is added. In the same development bench the density error became 0.0% at tt for a quarter, a half and three quarters of full scale, 0.0% at ss 0 C and +0.5% at ff 85 C. The loop coefficients are no longer equal (input 0.234, feedback 0.220 at tt), which the model must follow.

## How it was shown

`python3 benches/checks/supply_step.py` (add `--corner slow` or `--corner fast` for the other corners). It fits the input and feedback coefficients, the leak and the offset of stage 1, and prints the quarter-scale density of the difference equations with and without the fitted input weight.
