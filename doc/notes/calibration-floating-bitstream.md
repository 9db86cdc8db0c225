# Floating bitstream node in the calibration bench

## What failed

The first calibration deck stopped its operating point with "singular matrix: check node bs". Gmin stepping and source stepping both failed, and ngspice fell back to a transient operating point.

## Cause

The shared bench sources place 20 fF on the bitstream output (node bs). The calibration bench has no quantizer, so nothing else drives that node and it has no DC path.

## Fix

The bench ties bs to ground through 1 Mohm. The node carries no figure of this bench.

## Command

```
signoff sim signoff/lysdelta.toml calibration --corner tt --samples 0
```

Without the tie the log shows the singular-matrix warnings before the transient starts.
