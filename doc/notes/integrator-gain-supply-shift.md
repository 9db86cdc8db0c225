# Held-phase gain read low through the local supply

## What failed

The first integrators bench took the gain as the step of OUT over the step of G after a reference step in a held integrate phase. At tt it read 31 dB for stage 1, although the inverter's own DC gain at that local supply is 37.9 dB.

## Cause

The charge for the output step is drawn from VDDL, even with slow reference ramps, and the trip point follows VDDL at 0.73 V per V. A 44 mV output step moved VDDL by about 0.9 mV, which shifted G by 0.65 mV against the 0.56 mV that the gain alone accounts for.

## Fix

The bench now reads OUT, G and VDDL at the ends of the flat segments of a slow square wave and fits G against OUT and VDDL. The OUT coefficient gives the inverter gain (37.9 dB for stage 1 at tt, the operating-point figure) and the VDDL coefficient is printed as trip_vddl1 and trip_vddl2. The supply shift itself is the effect that stage1-decoupling.md sizes.

## How it was shown

`signoff sim signoff/lysdelta.toml integrators --corner tt`, which prints trip_vddl1 = 0.736 and gain1_db = 37.9.
