# Clock generator gap too long at slow and hot

## What failed

At ss, 85 C and 1.14 V with worst-case MIM (the ss_hot_low crossing), the non-overlap gap measured from the first fall of one phase family to the last rise of the other is 2.73 ns (P1 to P2) and 2.69 ns (P2 to P1), against the 1 to 2.5 ns of the lysdelta architecture (Other blocks). The QCLK lead is 2.00 ns there, exactly at its limit. Both phases stay wider than 17 ns (P2 is 17.49 ns), and every other figure of the check is met. The three sign-off corners and the two earlier crossings (ff 85 C 1.14 V and ff 0 C 1.26 V) meet the window.

## Cause

Every delay in the generator grows by about the same factor from ff, 0 C, 1.26 V to ss, 85 C, 1.14 V. The minimum gap grows by 2.01 (1.03 to 2.07 ns) and the early-phase lead by 1.89 (0.31 to 0.58 ns). The maximum gap is the minimum gap plus the early lead plus about 0.08 ns of driver skew. With the minimum gap held at 1 ns and the early lead at 0.3 ns at ff_cold_high, the maximum gap at ss_hot_low is therefore at least 2.01 + 1.89 x 0.3 + 0.08 = 2.66 ns. No resizing of the MIM capacitors alone can close it, because the corner spread of the window (1.69 ns) is larger than the window (1.5 ns).

## Attempts

Each attempt changed only the gap delay cell (DLF1, DLF2) and was run at the two ends with `python3 -B benches/checks/crossings.py --one clockgen ff_cold_high` and `... ss_hot_low`.

| Gap delay cell (PMOS W, NMOS W, L, MIM side, um) | Minimum gap, ff_cold_high (ns) | Minimum gap, ss_hot_low (ns) | Ratio | Early lead, ff_cold_high and ss_hot_low (ns) |
|---|---|---|---|---|
| 0.9, 0.3, 1, 4.45 (as drawn) | 1.03 | 2.07 | 2.01 | 0.31, 0.58 |
| 0.9, 0.3, 0.5, 6.2 | 0.90 | 1.89 | 2.10 | 0.28, 0.53 |
| 0.9, 0.3, 2, 3.0 | 1.41 | 2.63 | 1.86 | 0.34, 0.65 |
| 0.45, 0.15, 3, 1.5 | 1.90 | 3.41 | 1.79 | 0.32, 0.60 |
| 0.9, 0.3, 4, 1.5 | 2.11 | 3.60 | 1.71 | 0.39, 0.73 |

A longer channel in the delay inverter lowers the spread, but its larger gate also loads the early delay cell (DLE) and lengthens the early lead at slow and hot. With the minimum gap and the early lead at their limits at ff_cold_high, the window closes only if the whole chain spreads by no more than about 1.8. The logic and drivers alone spread by about 1.77 (the slowest edge goes from 0.14 to 0.24 ns), so lengthening the channels of both delay cells could at best meet the window with almost no margin. That was not tried.

## Fix

None yet, and the schematic is unchanged. A fix needs a gap delay whose spread over process, supply and temperature is well below that of the logic, for example a delay current taken from the calibrated header or from IREF, which the calibration holds at 5 uA at every corner. The QCLK strobe delay (DLS) has the same spread and sits at both ends of its 1 to 2 ns window (1.01 ns at ff_cold_high and 2.00 ns at ss_hot_low), so it should be changed with the gap delay.

## Command

```
python3 -B benches/checks/crossings.py --blocks clockgen
```
