# Transistor spectrum at fast

The whole circuit (integrator1 extracted, the other blocks on their schematics, the search logic in
d_cosim) was run at fast (ff, 1.26 V, 85 C) with a -6 dBFS tone of exactly 3 periods in 4096
cycles (18.31 kHz), from the supply ramp through calibration, with `make spectrum`'s deck
(`signoff sim benches/checks/spectrum.toml spectrum --corner fast` on the tree of commit e0b1904).
The options were those of signoff/lysdelta.toml (gear, reltol 1e-3, rshunt 1e12, one thread) with
`xtrtol=7` from spice/lysdelta_trim.spice, a 1 ns maximum step, and the run went through without a
timestep failure. It took 175 minutes of wall time and about 157 CPU minutes (read from `ps` near its
end, with up to 18 other processes on the machine).

`benches/checks/spectrum.py` sampled BS once a cycle, took the 4096 cycles from the cycle at which
the modulator bench's window opens (cycle 83 after DONE), and read them with sinc3 decimation by 32
and a rectangular window on the coherent record. The model ran the same tone from its own DONE over
the same cycles, with the parameters of the model bench at fast in the CI run of commit e0b1904
(`--model .../spec/model/fast/model.par`). Its tone starts at zero phase at DONE, while the
transistors' tone starts at zero phase at the start of the run.

| Figure | Transistors | Model |
|---|---|---|
| SNDR, 0 to 100 kHz (dB) | 54.06 | 50.95 |
| Tone (dBFS) | -6.56 | -6.57 |
| HD2 (dBc) | -55.50 | -51.57 |
| HD3 (dBc) | -69.77 | -82.35 |

The transistors confirm the loop deck's 53.6 dB and -56.8 dBc at fast (design review R30) with the
whole circuit and its own calibration, so the loop misses the specification's 62 dB on transistors
by about 8 dB, and the second harmonic limits it.

The model shows the second harmonic but over-reads it by 4 dB, so it reads SNDR 3 dB low. It lacks
the third harmonic, 12.6 dB below the transistors'. Its step table of stage 1 is a smooth surface of
even-order and mixed terms fitted to 151 cycles of a 0.8 full-scale tone, and its odd-order output
term (o1 = -0.067 per V at fast) is small, so the odd-order part of stage 1's error at -6 dBFS is not
carried. Without the step tables the model reads 56.9 dB at fast, so neither form of the model
matches the transistors within 3 dB yet. The plot is doc/spectrum.png.

## On the column layout

The same whole circuit, with integrator1 on its column layout (doc/notes/integrator1-layout.md), was run at fast over a shorter record to fit the time at hand: a -6 dBFS tone of 2 periods in 2048 cycles (24.4 kHz), with `signoff sim benches/checks/spectrum.toml spectrum --corner fast --at record_cycles=2048 --at tone_periods=2` on the tree of commit db08dd3 (the column layout with CUP and CUN still at 3 fF each, the whole-circuit options with the 100 pA current tolerance). It ran through without a timestep failure and took about 90 CPU minutes beside a CI run. The modulator bench's window opened at cycle 20 after DONE, too early for the sinc3 filter's 46 cycles of lead, so the record starts at cycle 50 (`--start 50`, now the Makefile's default). The model ran the same record with the parameters of `signoff sim signoff/lysdelta.toml model --corner fast` on the same tree. The record leaves 8 bins in band, so SNDR is coarse.

| Figure | Transistors, column layout | Model, column layout | Transistors, earlier drawing (4096 cycles) |
|---|---|---|---|
| SNDR, 0 to 100 kHz (dB) | 56.79 | 59.15 | 54.06 |
| Tone (dBFS) | -6.09 | -6.13 | -6.56 |
| HD2 (dBc) | -62.71 | -65.12 | -55.50 |
| HD3 (dBc) | -65.97 | -66.68 | -69.77 |

The column layout lowers HD2 by 7 dB on transistors, as the split of the second-harmonic note expected, but HD2 and HD3 stay above the -72 dBc of the plan's budget and SNDR below the specification's 62 dB. The model now reads the harmonics within 3 dB of the transistors and SNDR 2.4 dB high. This is the first attempt at the harmonics on the column layout; the row stays listed with these figures.
