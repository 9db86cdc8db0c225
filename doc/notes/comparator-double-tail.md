# Two-stage dynamic comparator that decided on its latch mismatch

## What failed

A two-stage dynamic comparator was tried in place of the StrongARM to lower the offset at 0.45 to 0.55 V common mode. The first stage was the PMOS pair (24 um / 0.3 um, 4 fingers) with a clocked PMOS tail and drains DP, DN reset to VSS. The second stage was a latch with outputs ONB, OPB reset to VDD by two PMOS gated by DN and DP (3 to 6 um / 0.4 um), cross-coupled NMOS (2 um / 0.3 um) and PMOS (1 um / 0.3 um), and an NMOS tail (1 to 4 um / 0.13 um) clocked by CLK, later by CLK through two inverters. It had no static current.

At fast, the first version decided the same way in every cycle whatever the sign of a 1 mV input. With the latch tail clocked one inverter later it worked at 1 mV (865 ps at 0.45 V, 800 ps at 0.55 V at fast), but at tt with the mismatch models (seeds 1, 3, 5 and 6) three of four samples lay beyond 8 mV and two beyond 15 mV, at both common modes. The offset of the StrongARM for the same seeds is 2.3, -0.8, 4.3 and -6.8 mV at 0.45 V. The cell also drew 13.5 to 18 uW (slow and fast, output toggling every cycle) against 6 to 10 uW for the StrongARM.

## Cause

The latch outputs began to fall as soon as the latch tail opened, while DP and DN were still below 0.1 V and the reset PMOS were fully on. The cross-coupled NMOS with the PMOS in triode as load have a gain above one from the start, so the latch regenerated on its own mismatch before the first stage had built up its output. At seed 1 and 7.5 mV input, OPB had fallen to 0.74 V when DP and DN were only 0.35 and 0.39 V, and it fell on the wrong side. A smaller first-stage tail (1.5 um) made the first stage later still and did not help.

## Fix

Not adopted. The StrongARM is kept as it was. A working two-stage version needs the latch held until the first stage has swung most of the way (a latch tail enabled by the first-stage common mode, or reset PMOS much stronger than the NMOS tail), and it costs a second clock inverter and about twice the dynamic power.

## Command

The variant schematic was run through the project's check at fast and the offset deck at tt:

```
python3 benches/checks/comparator_delay.py --corners fast
python3 benches/checks/comparator_delay.py --corners "" --samples 6
```
