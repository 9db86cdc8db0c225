# Comparator kickback of 30 to 46 fC

## What failed

The first PMOS-input StrongARM (input pair 20 um / 0.2 um, no compensation) pushed 32 fC (slow, 0.15 V common mode) to 46 fC (fast, 0.15 V) into each input during evaluation, against a budget of 2 fC. The kick is almost pure common mode, but on the quantizer it lands on G2, an isolated node, so it is stored on C2b every cycle while stage 2 integrates.

## Cause

When the tail switch closes, the input pair goes from off to a fully formed channel with VDD minus the input on its gate. Its channel charge (about Cox W L (VDD - Vin - Vt)) is drawn from the inputs. Limiting the tail current does not help, because TAIL and both drains end at the rails once the latch has decided.

## Fix

Each input also drives a PMOS dummy whose source and drain are tied to CLKB and whose n-well is on VDD. The dummy channel is on during reset and off during evaluation, so it returns the charge the pair takes. The dummy has the pair's gate area at twice the length (11.5 um / 0.4 um against 20 um / 0.2 um), which gives it half the overlap per side and matches the one drain overlap of the pair that swings. A first dummy with its well on CLKB over-compensated to -12 fC at 0.6 V, because its gate went into accumulation during evaluation.

With the fix, the kick stays within about 1.3 fC, except for 2.1 fC on INN at slow, 0.6 V, in the middle of the decision.

## Command

```
python3 benches/checks/comparator_delay.py --corners slow,fast
```
