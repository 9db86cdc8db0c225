# Integrator leak from the inverter's gate-drain capacitance

## What failed

Stage 1 loses 6% of its state per cycle at tt, where the lysdelta architecture (Loop) expects about 2.3% from the finite gain alone. Without a correction, the difference equations with that leak in both stages give a density of 0.2655 at a quarter of full scale, which uses 1.55% of the 2% quarter-scale row. A stage 1 and stage 2 pair with an ideal quantizer and ideal phases, run for 200 cycles in a development bench outside the project, gave +1.5% of full scale at tt, +2.5% at ff 85 C and +1.0% at ss 0 C.

## Cause

The output moves by the whole state x1 between P1 and P2, and the inverter's gate-drain capacitance (about 14 fF, nearly all PMOS overlap) carries Cgd x1 into the gate island each cycle. That is a leak of Cgd/C2, about 3.5%. The finite gain, the gate capacitance and the coupling of Cgd through C_AZ to C1 make up the rest.

## Fix

The leak itself stays, because a narrower PMOS with a longer NMOS (16/0.6 um and 1.5/4 um), tried in the same development bench, cut it only to 4.2% and doubled the settling error at slow. Its DC effect is cancelled instead. Two input-only capacitors of 3 fF on stage 1's C1 bottom plate sample VIN in P1 and return to REFP and REFN in P2, so the input weight exceeds the feedback weight by the leak and no offset is added. In the same development bench the density error became 0.0% at tt for a quarter, a half and three quarters of full scale, 0.0% at ss 0 C and +0.5% at ff 85 C. The loop coefficients are no longer equal (input 0.234, feedback 0.220 at tt), which the model must follow.

## How it was shown

`python3 benches/checks/supply_step.py` (add `--corner slow` or `--corner fast` for the other corners). It fits the input and feedback coefficients, the leak and the offset of stage 1, and prints the quarter-scale density of the difference equations with and without the fitted input weight.

## Stage 2's own inverter

The loop bench (`doc/notes/loop-bench.md`) fits both stages in a clocked run with the real clock generator and quantizer, and runs the difference equations with the fitted coefficients. It showed that the leak, not the DC transfer, limits the loop, and that stage 2 leaked as much as stage 1 while it used the same inverter. Stage 2 has no settling row, so it was given an inverter of its own with a narrow PMOS (less gate-drain overlap against C_AZ) and longer channels (more gain). It still shares the header and the code that the replica search sets, so its current differs from the replica's.

| Attempt | Stage 2 inverter (NMOS, PMOS, W/L in um) | loop.sqnr_db tt / slow / fast | Stage 2 leak tt (fitted) | Stage 2 gain at fast (integrators bench) | Outcome |
|---|---|---|---|---|---|
| 0 | 2/3, 28/0.35 (the replica's), decision passed on P1E's fall | 60.7 / 60.0 / 55.8 | 3.1% (fit disturbed, see below) | 36.5 dB | the fit of stage 1 carried the previous decision |
| 0b | 2/3, 28/0.35, decision passed on P1's fall | 65.9 / not run / not run | 5.3% | | the decision fault mended, the leak left |
| 1 | 2/10, 4/1 | 56.5 / not run / not run | 18.5% (fit carries the previous decision) | | too slow: 3.5 uA into 190 fF of gate, it does not settle in its phase |
| 2 | 2/10, 6/1 | 55.8 / not run / not run | 12.7% | | as attempt 1 |
| 3 | 2/6, 6/0.5 | 72.0 / operating point failed / 67.3 | 1.9% | 35.93 dB | misses the gain_second row at fast |
| 4 | 2/8, 6/0.7 | 67.2 / not run / 57.3 | 3.2% | 37.89 dB | slower, stage 2 fits 10.9% at fast |
| 5 | 2/6, 6/0.6 (kept) | 68.5 / 62.3 / 69.3, and 71.7 / 62.3 / 68.8 in the CI run of commit 491e868 | 3.0% (6.9% at slow, 2.8% at fast) | 36.38 dB | kept; slow still misses 68 dB |

Every figure comes from `signoff sim signoff/lysdelta.toml loop --corner CORNER` or `signoff sim signoff/lysdelta.toml integrators --corner fast`, on the schematics, each run in a work tree holding only that sizing. The loop bench reads one start of the clock generator, and another start moved its estimate by up to 3 dB, so two attempts that differ by less than that are not told apart.

The kept sizing draws 4.51, 4.59 and 4.45 uA at tt, slow and fast at the shared code, with its trip point at 0.488, 0.525 and 0.455 V, from a DC operating point of the tied inverter under the header at each corner's search code (a development sweep outside the project). Its gate-drain capacitance is 4.1 to 4.4 fF against 15 fF for the replica's inverter, and its gate capacitance 113 to 118 fF.

The row `loop_sqnr` therefore stays open at slow with 62.3 dB, where stage 2's fitted leak is 6.9%. Stage 1 leaks 6.1 to 6.8% at every corner, and its settling row keeps it from a slower inverter. A leak cancellation in stage 1 (a small positive-feedback capacitor whose charge follows the previous state and not the trip point) was worked through on paper. It needs a node at the trip point during stage 1's integrate phase to keep the trip point out of the offset, which the circuit does not have, so it was not built.

## Stage 2 at slow and fast

Two development runs of the loop bench, in a copy of the project outside it, show what is left.

- At slow, the same circuit clocked at half the rate (80 ns a cycle) fitted stage 1's leak at 4.7% and stage 2's at 4.4% (6.4% and 6.9% at 40 ns), and the estimate rose from 62.3 to 67.9 dB. Both stages therefore still settle incompletely in their 18 ns phases at slow, and that is most of stage 2's leak there.
- At fast, stage 2's state (OUT2 at the end of its integrate phase minus its auto-zero level) sits at a mean of about 53 mV with a spread of about 30 mV, because the quantizer's kick on G2 acts as an offset that the leak holds. The leak and the offset terms of the fit are then nearly collinear, and the four-term fit of stage 2 leaves a residual of 1.7 to 2.0 mV against 0.3 to 0.5 mV once the decision of the cycle before is added. Small changes that cannot move the leak much moved its fitted value from 2 to 9% and the estimate from 59 to 70 dB at fast (the kick-dummy widths tried in the note Quarter-scale error from switch charge on the floating nodes).

After the dummies of that note were added, the loop bench reads 67.3, 63.3 and 61.4 dB at tt, slow and fast (70.2, 66.0 and 63.7 dB with the decision of the cycle before), from `signoff sim signoff/lysdelta.toml loop --corner CORNER`. Before them it read 71.7, 62.3 and 68.8 dB (69.6, 66.9 and 66.6 dB). The dummies add about 5 fF on G and should not move the leak by much. Whether the estimate or the loop moved was decided by a transistor spectrum at fast, run outside the project: the loop bench's deck (both integrators, the clock generator and the quantizer, code 12) run for 4112 cycles with an 18.3 kHz tone at -6 dBFS (3 periods in 4096 cycles), once without and once with the dummies, with `ngspice -b` on one thread (about 105 CPU minutes each). The decisions of the last 4096 cycles, taken from the raw bitstream with a Blackman-Harris window over 0 to 100 kHz, read 58.3 dB without the dummies and 57.9 dB with them. The difference equations of the two fits, through the same estimate, read 68.4 and 63.7 dB. So the dummies did not move the loop, and the loop at fast is about 58 dB on transistors, below both estimates and below the specification's 62 dB SNDR row. The loop bench's fit misses what limits the loop at fast.

The row `loop_sqnr` stays open with these figures.

## Cause of the common +1.5% at a quarter of full scale

The note Quarter-scale error from switch charge on the floating nodes gives the cause and the fix.
