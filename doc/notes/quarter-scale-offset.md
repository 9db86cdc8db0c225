# Quarter-scale error from switch charge on the floating nodes

## What failed

The whole modulator read 1.5%, 1.0% and 2.5% of full scale at a quarter of full scale at tt, slow and fast in the CI run of commit 491e868, against the 2% row. The loop bench's fits of that circuit, run through the difference equations at a constant quarter-scale input, predict +1.5% at tt, +0.8% at slow and +2.0% at fast. The rest of the distance comes from the 200-cycle window, in which one bit is 0.5%.

## Cause

Two switches leave charge on a node that holds stage 1's state, and the quantizer's kick does the same in stage 2.

- S_AZ opens on the late P1, after S5 has already let X float. The charge that its NMOS leaves on G stays on the island of G, C_AZ and X, and is integrated every cycle.
- S2 opens on P1E, while S1 still holds C1's top plate on VIN, so the charge that it leaves on C1's bottom plate is sampled with VIN.
- The quantizer decides about 1.4 ns before P1E falls, while stage 2 still integrates, and its input kick on G2 is stored in stage 2. That offset reaches the input through stage 1's leak. Keeping the kick away from G2 and OUT2 also raised stage 1's fitted offset (from +3.1 to +6.9 mV at tt and from +3.5 to +9.1 mV at fast), so the kick moves stage 1 the other way, and its two parts nearly cancel at the input. The path into stage 1 was not traced.

Each part was isolated in the loop bench at fast with a development copy of the netlists outside the project, by replacing one switch of stage 1 with an ideal switch. To keep the kick out of stage 1, the quantizer there saw OUT2 and G2 through ideal buffers.

| Stage 1 switch made ideal | Stage 1 offset at VIN (mV) |
|---|---|
| none | +9.1 |
| S_AZ | -0.4 |
| S2 | +2.7 |
| S5 and its dummy | +10.3 |
| S_CP | +11.3 |

With the buffers at tt, stage 2's offset fell from 22.1 to 4.7 mV (referred to OUT1) and its input weight rose from 0.203 to 0.227, because the quantizer also loads G2.

## Fix

Each stage got three dummies, as S5 already had one on X.

| Dummy | Node | Gate | W/L (um) |
|---|---|---|---|
| DAZN | G | complement of S_AZ's phase | 1/0.13, half of S_AZ's NMOS |
| DAZP | G | S_AZ's phase | 1/0.13, half of S_AZ's PMOS |
| DS2 | C1's bottom plate | complement of S2's phase | 0.5/0.13, as the dummy of S5 |

The quantizer's own kick dummy on INN was left at its size. Narrower dummies of 8.5 and 7 um (against 11.5 um) nulled stage 2's fitted offset at fast, but removed the part of the kick that offsets stage 1, and the predicted error went to -2.5% and -2.1%. Wider ones (15, 18.4 and 23 um) raised stage 2's offset to 44, 73 and 107 mV.

## Results

The loop bench's fits, run through the difference equations at a constant input of a quarter, a half and three quarters of full scale (20,000 cycles), predict:

| Circuit | tt | slow | fast |
|---|---|---|---|
| before the dummies | +1.4, +1.5, +1.6 | +0.8, +1.1, +1.3 | +2.0, +1.9, +1.8 |
| stage 1's dummies only | | | +0.3, 0.0, 0.0 |
| both stages' dummies (kept) | -0.3, -0.2, 0.0 | -0.6, -0.3, 0.0 | -0.2, -0.3, -0.3 |

Every figure is in % of full scale. The fits are those that `signoff sim signoff/lysdelta.toml loop --corner CORNER` prints on the schematics, and the constant-input runs of the difference equations were made with a development script outside the project, which calls `run_loop` of `lysdelta/loop.py`.

The whole modulator with the dummies reads 0.0%, 0.0% and 0.5% of full scale at tt, slow and fast (densities 0.250, 0.250 and 0.245 over 200 cycles), from `signoff sim signoff/lysdelta.toml modulator --corner CORNER` on the schematics, against 1.5%, 1.0% and 2.5% before. Power is 40.7, 35.7 and 48.7 uW and the window opens at 4.36, 4.40 and 6.12 us.

The dummies add about 5 fF on G. Stage 1's settling error at slow rose from 5.29 to 5.73 mV for the 200 mV step down (`signoff sim signoff/lysdelta.toml settling --corner slow`), and the integrators' gains at fast are 36.59 and 36.39 dB.

## How it was shown

`signoff sim signoff/lysdelta.toml modulator --corner CORNER` and the loop bench at each corner. The ideal-switch and buffer cases were edits of the netlists in a development copy and are not kept in the project.
