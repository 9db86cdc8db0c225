# Comparator decisions that followed the previous result

## What failed

With the SR latch built from two AOI21 gates driven straight from the StrongARM outputs OP and ON, a 1 mV input at the fast corner gave the wrong result in every cycle. The output toggled from cycle to cycle whatever the sign of the input, so the delay check found no output edge where one was due.

## Cause

The input capacitance of each AOI21 input depends on the state of the transistors in series with it, so OP and ON saw loads that differed with the stored result. During the common-mode rise of OP and ON this acts as an offset of several millivolts whose sign follows the latch state.

## Fix

OP and ON now drive two identical inverters (OPB, ONB) whose load does not depend on the stored result, and the SR latch is the NAND form with LEB ORed into each input (two OAI21 gates). The inverters have a wide NMOS, so they switch early on the rising output.

## Command

```
python3 benches/checks/comparator_delay.py --corners fast
```
