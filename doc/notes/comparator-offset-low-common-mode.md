# Comparator offset at 0.15 V common mode

## What failed

At tt with the mismatch models (seeds 1 to 12), the input offset at 0.15 V common mode has a sigma of at least 9.3 mV, and half of the samples lie beyond 15 mV. At 0.6 V the sigma is 2.6 mV. The budget is 2 mV.

## Cause

At 0.15 V input the pair's drains may rise only to about the input plus its threshold before the pair leaves saturation, but the latch PMOS needs DP above its own threshold, and OP must then reach the NMOS threshold. At low input common mode the pair goes into triode before the latch regenerates, so the latch decides from its own mismatch with almost no gain ahead of it. Putting 10 mV in series with the gate of MLP moved the input offset by 12.75 to 15.25 mV at 0.15 V and by 1.25 to 2.25 mV at 0.6 V. The same 10 mV on MXP moved it by 5.75 mV at 0.15 V. A current-limited tail (1.5 um / 0.5 um, 75 uA) and larger latch devices (4 um / 0.2 um PMOS, 2 um / 0.2 um NMOS) did not help, because the headroom at the pair's drain stays the same.

## Fix

None yet. The remaining ways are a latch that does not sit in series with the pair (a two-stage dynamic comparator) or latch devices of several square micrometres each, which cost delay at slow.

## Command

```
python3 benches/checks/comparator_delay.py --corners "" --samples 12
```
