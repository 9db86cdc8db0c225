# Clock generator phases of unequal width

## What failed

In the first cut, P2 was 17.3 ns wide against 19.6 ns for P1 at tt, and the QCLK lead was 1.9 ns, close to its 2 ns limit.

## Cause

The delay cells used a long-channel inverter with equal 0.3 um PMOS and NMOS widths. Its PMOS is about three times weaker, so the strobe delay (DLS) was much longer for a rising CK than for a falling one, which moved the CLK rising edge against the falling one.

## Fix

The long-channel PMOS of every delay cell is 0.9 um, three times the NMOS width. P1 and P2 then differ by about 0.7 ns at tt.

## Command

```
python3 benches/checks/clockgen_timing.py --corners tt
```
