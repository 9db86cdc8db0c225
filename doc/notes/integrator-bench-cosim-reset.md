# Second transient after reset ran without the search logic

## What failed

An integrators bench that ran the held phase of stage 1, then changed a parameter with alterparam, called reset and ran the transient again for stage 2, got no DONE in the second run.

## Cause

The search logic runs in Icarus through d_cosim, and ngspice cannot restart that co-simulation after reset. The log shows "This VVP simulation has already run and can not be reused" and the logic's inputs and outputs drop to zero.

## Fix

The integrators and settling benches do all their measurements in one transient. They hold the clock, release it and hold it again with one behavioural gate on the bench clock, so that no run is repeated.

## How it was shown

The first version of `signoff sim signoff/lysdelta.toml integrators --corner tt`, whose run.log carries the message above after the reset.
