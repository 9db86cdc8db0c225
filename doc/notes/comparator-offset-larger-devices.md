# Comparator offset unchanged with a larger pair and latch

## What failed

To bring the offset at 0.45 V common mode under 2 mV, the StrongARM was resized: input pair 30 um / 0.3 um (6 fingers, 9 um2 against 4 um2), latch PMOS 4 um / 0.25 um (2 fingers), latch NMOS 2 um / 0.25 um, and kick dummies 17 um / 0.6 um. At tt with the mismatch models the offsets for seeds 1, 3, 5, 6, 2 and 8 were +4.75, +5.75, +0.25, -4.25, -5.25 and +8.75 mV at 0.45 V, against +2.25, -0.75, +4.25, -6.75, -3.75 and +7.25 mV for the cell as it stands. A second step (pair at L = 0.6 um, latch at L = 0.5 um) left the output at one level for every step of the offset staircase in all four samples tried, and was not analysed further.

## Cause

The spread did not fall with area, so the input pair's threshold mismatch is not what sets the offset. With the threshold and mobility mismatch of every device set to zero, and only the kit's width and length mismatch left (an absolute 4 nm and 2 nm per device, not scaled with area), seeds 2, 6, 8 and 10 gave -0.75, +0.75, +0.25 and -3.25 mV at 0.45 V, so the length mismatch of the short devices explains part of the offset. The rest is most likely the latch, which regenerates while the pair is close to the edge of saturation at this common mode (see the note on offset at 0.15 V common mode). Four samples per case do not separate the two terms well.

## Fix

None yet. The cell is unchanged. The remaining options are longer channels on the latch with a stronger reset, or a two-stage comparator whose latch waits for its first stage (see the note on the two-stage dynamic comparator).

## Command

```
python3 benches/checks/comparator_delay.py --corners "" --samples 12
```

The run without threshold and mobility mismatch adds `.param sg13g2_lv_pmos_delvto_mm=0 sg13g2_lv_nmos_delvto_mm=0 sg13g2_lv_pmos_factuo_mm=0 sg13g2_lv_nmos_factuo_mm=0` to the corner header after the model library.
