# Replica current read high through the comparator's latch charge

## What failed

The first calibration bench took the replica current as the mean of the search supply (the lysdelta_trim VDD pin) over the last four whole verify cycles. At tt it read 5.28 uA while the supply current between clock edges was 4.89 uA, so the current error came out 5.6% instead of 2.1%. That run used the real replica and comparator with a behavioural phase generator in the run folder, before clockgen was on transistors.

## Cause

The replica comparator's output latch is clocked by P1EB in every cycle, also while CEN is low and the StrongARM is not strobed. Each P1EB edge draws a spike of 40 to 80 uA for about 0.2 ns from the comparator's supply, about 16 fC per cycle in all, which averages to 0.39 uA at 25 MHz. The same charge is drawn after DONE, when the replica header is off.

## Fix

The bench now averages the search supply only from 0.6 to 0.9 of a cycle after each rising clock edge, inside P2 and away from every P1EB edge, in each of the last four verify cycles. The latch charge is still printed as `trim_idle_ua`, the whole-cycle mean after DONE. Later the latch was given REN as its enable in place of P1EB, so it no longer switches at all while the search runs or after DONE, and the quiet windows are kept only as a guard.

## Command

```
signoff sim signoff/lysdelta.toml calibration --corner tt --samples 0
```

It prints `replica_current_ua` from the quiet windows and `trim_idle_ua`, which read 0.42 uA at tt with the latch on P1EB and 0.031 uA with the latch on REN.
