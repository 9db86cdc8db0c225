# Simulation time of the whole modulator

The whole-circuit transient (`benches/modulator.sp`: supply ramp, calibration, then 220 cycles
after DONE, 13.5 us in all) holds 302 MOSFETs, 47 MIM capacitors and the search logic in d_cosim.
The lysdelta architecture (Budgets) allows about 1.5 s a clock cycle on one thread. The first cut needs 2 to 4 times that.

## Runs

Each run is the deck that `signoff sim signoff/lysdelta.toml modulator --corner tt` wrote, rerun
with `ngspice -b` on one thread in a scratch folder, on the cells as netlisted at the first full
run. Only the options line was changed.

| Options | Simulated | CPU time | Timepoints accepted | Figures |
|---|---|---|---|---|
| gear, reltol 1e-4 (XSPICE trtol 1) | 13.5 us | over 30 min (stopped by the 30-minute time-out of `signoff sim`) | | none |
| gear, reltol 1e-4 (XSPICE trtol 1) | 2.2 us | 239 s | 26,709 | |
| gear, reltol 1e-3 (XSPICE trtol 1) | 2.2 us | 112 s | 12,450 | |
| gear, reltol 1e-4, xtrtol 7 | 2.2 us | 124 s | 14,153 | |
| gear, reltol 1e-3, xtrtol 7 | 2.2 us | 58 s | 6,128 | |
| gear, reltol 1e-4, xtrtol 7 | 13.5 us | 21.8 min | | density 0.27, 40.8 uW, ready 4.88 us |
| gear, reltol 1e-3, xtrtol 7 | 13.5 us | 10.6 min | | density 0.27, 41.0 uW, ready 5.04 us |

The first 1 us is the supply ramp and costs little, so a clock cycle takes about 2 s at reltol
1e-3 with xtrtol 7, and about 8 s with the settings the tool notes suggest.

## Cause

ngspice cuts the truncation-error tolerance trtol from 7 to 1 as soon as a deck holds an XSPICE
device, here the bridges and the d_cosim instance of the search logic. That alone doubled the
number of timepoints of every analog device. `.option xtrtol=7` keeps the usual trtol. Device
evaluation (PSP) is over 90% of the run, so the time follows the number of timepoints.

## What was kept

`.option xtrtol=7` was tried first and then given up (see the next section). The project's
simulations run with `method=gear reltol=1e-3 rshunt=1e12`. The two 13.5 us runs above
gave the same mean density (54 ones in 200 cycles) and power within 0.6%. The individual bits
differ after a few cycles, as expected of a loop that is sensitive to its initial state. The
whole-circuit run still exceeds that 1.5 s a cycle, and the modulator bench is given 45
minutes in `signoff/lysdelta.toml`, then 60 once xtrtol was given up.

## Timestep failures at slow and fast

With `reltol=1e-3 xtrtol=7`, the modulator bench stopped with 'Timestep too small' on node refp
during the calibration, at 2.78 us at slow and 1.94 us at fast. The same slow deck, cut at 3.3 us,
ran through with `reltol=1e-4 xtrtol=7`, with `reltol=1e-3` and the default trtol, and with
`reltol=1e-3 xtrtol=7 gmin=1e-12 rshunt=1e12`. With `rshunt=1e12` added, the full runs still
stopped, at 10.9 us at slow and 11.5 us at fast, and 1 pF on each reference pin moved the stop
earlier rather than removing it. ngspice lowers trtol for XSPICE devices on purpose, so the
project gave up xtrtol and keeps the default, at twice the CPU time. `rshunt=1e12` stays: it is a
1 Tohm path from every node to ground, which leaks 1 pA at 1 V and moves a floating 400 fF plate
by 50 nV in a 20 ns phase, far below any figure here.

## Whole CI run

The latest whole run, of commit c29d913 on a fresh clone with an empty HOME, took 50.0 minutes of wall time and 319 CPU minutes on 8 cores (from `/usr/bin/time` around `.ci/run`), with one development ngspice run on the machine beside it for its first 40 minutes. No circuit changed since the run of commit e0b1904.

One run of `.ci/run` on a fresh clone (build, Python tests, then `signoff run` with every bench at
every corner and 60 mismatch samples) took 36 minutes of wall time on 8 cores and 273 minutes of
CPU time. signoff runs the decks side by side, one thread each.

| Run | Wall time with 8 runs side by side |
|---|---|
| modulator, tt | 22.0 min |
| modulator, slow | 22.8 min |
| modulator, fast | 21.4 min |
| integrators, tt | 5.7 min |
| settling, slow | 6.3 min |
| calibration, tt (one seed) | 3.1 to 3.4 min |

The whole-circuit run exceeds the 15 minutes on one thread that the lysdelta architecture (Budgets)
allows. The run was not shortened for that, and the 60-minute limit in `signoff/lysdelta.toml`
keeps a margin for a slower machine.

## Calibration bench

The calibration bench (`benches/calibration.sp`) holds the replica, the replica comparator, clockgen and the search logic in d_cosim, about 170 MOSFETs. In CI it runs once at each corner and once for each of the 20 mismatch seeds at tt, slow and fast, 63 runs in all, so every second saved per run saves about a minute of CPU time.

| Deck | Simulated | CPU time, nominal fast run alone | Figures at fast |
|---|---|---|---|
| 72 cycles after START, maximum step 0.5 ns, quantizer comparator as replica comparator | 4.38 us | 115 s | code 12, 4.832 uA, trim_idle_ua 0.104 |
| as above, replica comparator cell | 4.38 us | 115 s | code 12, 4.851 uA, trim_idle_ua 0.0298 |
| 69 cycles after START, maximum step 2 ns, replica comparator cell | 4.26 us | 104 s | code 12, 4.851 uA, trim_idle_ua 0.0298 |

Each row is `/usr/bin/time signoff sim signoff/lysdelta.toml calibration --corner fast --samples 0 -j 1`, with the user time reported. With the last deck, the 21 runs of `signoff sim signoff/lysdelta.toml calibration --corner fast -j 2` took 2224 s of CPU time (106 s a run) and those at slow 2363 s (113 s a run), two at a time. The CI run of the first deck took 3.1 to 3.4 min a run with eight runs side by side. The machine ran other simulations at the same time, so the times vary by a few percent. The figures of the last two rows agree to four digits (current_error_pct 2.9809 against 2.9804), so the coarser step does not move them.

The run now ends 11.5 cycles after DONE, 1.5 cycles after the last window that the bench reads (the mean idle current from 2 to 10 cycles after DONE). The maximum step saves little, because the XSPICE devices hold trtol at 1 and the clock edges set the step, not the limit. The phase loads are plain capacitors and cost nothing to evaluate, so lighter loads would not help.

Two larger savings were not tried, because each lies outside this bench or changes the accuracy of every run:

- The shared bench sources start the clock at the end of the 1 us supply ramp, 0.5 us (12.5 cycles) before START rises. A START 2 cycles after the clock starts would save about 10 of the 81.5 clocked cycles (12%), and a 0.5 us ramp would save the quiet part of the ramp too. The start-up bench uses the same sources, so this belongs to them.
- `.option xtrtol=7` in this deck alone would about halve the timepoints, as it did in the whole modulator. It was given up there after 'Timestep too small' failures at slow and fast, so it would have to pass every corner and seed here before it is kept.

## Whole CI run with the loop bench

One run of `.ci/run` on a fresh clone of commit 491e868, with HOME an empty folder, took 31 minutes
of wall time on 8 cores, of which 26 minutes were the spec group of `signoff run` (1561 s) and 3
minutes the planted fault (172 s). The modulator now runs 380 cycles. The CPU minutes of each bench
were not read from that run.

## Whole CI run with the drawn first integrator

One run of `.ci/run` on a fresh clone of commit 04130c6, with HOME an empty folder, took 44 minutes
of wall time and 294 minutes of CPU time on 8 cores (`time .ci/run`). signoff/integrator1.toml took
about 6 minutes of it (DRC, LVS, extraction, three integrator runs and the layout fault), and the
rest was signoff/lysdelta.toml with its two planted faults.

signoff prints no CPU time per run, so the table gives each run's wall time, from the time its
command file was written to the last file of its folder. Every run is one ngspice thread and signoff
runs at most 8 side by side on 8 cores, so these times are close to CPU time, but they are not
measured CPU time.

| Bench (signoff/lysdelta.toml) | Runs | Minutes, summed |
|---|---|---|
| calibration (3 nominal, 60 mismatch seeds) | 63 | 155.9 |
| modulator | 3 | 72.5 |
| integrators | 3 | 16.8 |
| loop | 3 | 9.9 |
| settling | 1 | 5.5 |

The planted faults of signoff/lysdelta.toml took 211 s of wall time. The calibration still costs over
half of the total, at about 2.5 minutes a run.

## Whole CI run with the extracted first integrator

One run of `.ci/run` on a fresh clone of commit cae6f5e, with HOME an empty folder, took 44.5
minutes of wall time and 320 minutes of CPU time on 8 cores (`time .ci/run`: user 319.5 min). Every
bench that holds stage 1 now simulates its extraction, and `make check` runs the two configurations
side by side, so signoff/integrator1.toml (19 minutes, its three integrator runs and the layout
fault) no longer comes before the whole circuit. The spec group of signoff/lysdelta.toml took
2422 s and its planted faults 234 s.

The table gives each run's wall time as before (from the time its command file was written to the
last file of its folder). With the two configurations side by side more than 8 runs could share the
8 cores at times, so these sums (359 minutes in all) overstate the CPU time (320 minutes) by about
12%; they are not measured CPU time.

| Bench | Runs | Minutes, summed | Before (commit 04130c6, schematic) |
|---|---|---|---|
| calibration (3 nominal, 60 mismatch seeds) | 63 | 151.3 | 155.9 |
| modulator (extracted integrator1) | 3 | 100.3 | 72.5 |
| integrators (extracted integrator1) | 3 | 30.5 | 16.8 |
| loop (extracted integrator1) | 3 | 11.8 | 9.9 |
| settling (extracted integrator1) | 1 | 10.7 | 5.5 |
| faults: stage2_wide_inverter (loop) | 4 | 15.3 | |
| faults: refcomparator_drains_exchanged (calibration) | 4 | 8.2 | |
| signoff/integrator1.toml: integrators | 3 | 31.3 | |

A single tt run of the modulator bench on the circuits of commit cae6f5e (`signoff sim
signoff/lysdelta.toml modulator --corner tt`, while other simulations ran) took 30.5 minutes with the
extraction, against 22.0 minutes at tt on the schematic in the CI run of commit 04130c6, so the extraction adds about 35% to the runs that hold stage 1. The longest run is
the modulator at fast (34.8 minutes), within the 60 minutes that signoff/lysdelta.toml gives it.


## The usual truncation-error tolerance in the whole-circuit decks

The 'Timestep too small' failures that made the project give up `.option xtrtol=7` were met on the
first-cut circuits. With the circuits of commit 9f74545 (integrator1 extracted), the modulator deck
that `signoff sim signoff/lysdelta.toml modulator --corner CORNER` wrote was rerun with `ngspice -b`
on one thread, with `xtrtol=7` added to its options line and nothing else changed. All three corners
ran to the end, at half the CPU time, and the figures stayed within the run-to-run spread of the
loop (one decision in 200 at a quarter of full scale).

| Corner | Options | CPU time | Quarter-scale error (%) | Power (uW) | Ready (us) | D margin (ns) |
|---|---|---|---|---|---|---|
| tt | default trtol, CI run of commit cae6f5e | 30.5 min (wall time of a single run) | 0.0 | 56.97 | 4.40 | 0.91 |
| tt | xtrtol 7 | 14.96 min | 0.0 | 56.69 | 4.40 | 0.91 |
| slow | default trtol, CI run of commit cae6f5e | about 33 min (wall time in CI) | 0.0 | 50.61 | 4.36 | 1.17 |
| slow | xtrtol 7 | 14.69 min | 0.5 | 50.08 | 4.44 | 1.16 |
| fast | default trtol, CI run of commit cae6f5e | 34.8 min (wall time in CI) | 0.0 | 66.08 | 6.20 | 0.80 |
| fast | xtrtol 7 | 14.55 min | 0.5 | 66.48 | 6.16 | 0.79 |

The CPU times of the xtrtol rows are user plus system time from `/usr/bin/time`, with four other
simulations on the machine.

The calibration bench was run the same way at slow and fast, each with its 20 mismatch seeds
(`signoff sim` on a copy of signoff/lysdelta.toml whose options line had `xtrtol=7` added, two runs
side by side). All 42 runs ended normally and every figure matched the CI run of commit cae6f5e: the
worst current error of the 20 seeds read 6.75% at slow and 7.52% at fast in both. There the saving
is smaller, 92 s against 113 s a run at slow and 82 s against 106 s at fast, because the clock edges
and not the tolerance set most of its timepoints.

spice/lysdelta_trim.spice, which holds the search logic and its bridges, therefore sets
`.option xtrtol=7`, so that every deck with an XSPICE device keeps the usual tolerance.

## Whole CI run with the model and the agreement

One run of `.ci/run` on a fresh clone of commit e0b1904, with HOME an empty folder, took 48.1
minutes of wall time and 305 minutes of CPU time on 8 cores (`/usr/bin/time`: user 303.3 min,
system 1.8 min). The transistor spectrum (`make spectrum`, one ngspice thread) ran on the same
machine throughout, so the wall time is a little longer than a run alone would take. The spec
group of signoff/lysdelta.toml took 2333 s and its four planted faults 524 s.

The modulator bench now runs the whole circuit three times side by side (a quarter, a half and
three quarters of full scale) and the model's block runs beside them, so it holds four processes
while signoff counts it as one run. The modulator, model and loop benches print the CPU time of
their own simulations (`resource.getrusage` of their child processes), so their rows give measured
CPU time. The other rows give each run's wall time from its command file to the last file of its
folder, summed; with more runs than cores at times, these overstate the CPU time.

| Bench | Runs | Minutes | Kind | Before (commit cae6f5e, wall) |
|---|---|---|---|---|
| modulator (three whole-circuit runs and the model's block runs a corner) | 3 | 145.2 | CPU, measured | 100.3 (one whole-circuit run a corner) |
| calibration (3 nominal, 60 mismatch seeds) | 63 | 121.9 | wall, summed | 151.3 |
| integrators | 3 | 30.4 | wall, summed | 30.5 |
| signoff/integrator1.toml: integrators | 3 | 30.5 | wall, summed | 31.3 |
| model | 3 | 14.6 | CPU, measured | |
| loop | 3 | 10.6 | CPU, measured | 11.8 |
| settling | 1 | 10.2 | wall | 10.7 |
| flow | 1 | 2.6 | wall | |
| logic | 1 | 0.1 | wall | |
| faults: cd2_half_size (model, three corners side by side) | 3 | 8.7 | wall of the fault | |
| faults: stage2_wide_inverter (loop) | 3 | 7.1 | wall of the fault | 15.3 |
| faults: refcomparator_drains_exchanged (calibration) | 3 | 2.3 | wall of the fault | 8.2 |
| faults: search_cleared_on_wrong_sense (logic) | 1 | 0.1 | wall of the fault | |

Each whole-circuit run took 48.4 CPU minutes for its three inputs and the model's block runs,
about 14.5 minutes a whole-circuit run with `xtrtol=7`, against 30 to 35 minutes before, so the
six added runs cost about the CPU time that the three runs took before. The model's block runs
take 4.8 to 5.0 CPU minutes a corner.

The run is over the 250 CPU minutes aimed at by 55 minutes. The calibration's 60 mismatch seeds
(about 1.5 minutes each) and the nine whole-circuit runs are four fifths of it. On a machine with 2
cores the run would take about 155 minutes, over CI's 120, so a smaller machine needs the
whole-circuit runs shortened further. Two ways that were not tried: end each whole-circuit run when
its 200-cycle window closes (it runs 35 to 80 cycles past it), and raise START sooner after the
clock starts (12.5 idle cycles a run).

## Whole CI run with the column layout

One run of `.ci/run` on a fresh clone of commit bbfcba4, with HOME an empty folder, took 61.9
minutes of wall time and 391 minutes of CPU time on 8 cores (`/usr/bin/time`: user 388.6 min,
system 2.3 min). A transistor spectrum run and a `signoff run signoff/integrator1.toml` ran beside
it for most of that time, so both figures are high and the CPU minutes per bench were not read from
this run. The spec group of signoff/lysdelta.toml took 3024 s and its planted faults 666 s, and
signoff/integrator1.toml's spec group 810 s. The run exceeded the 60 minutes aimed at, and it is
not repeated on a quiet machine here.

## Gear stopped at REFP with the 8.13 um capacitor unit

With the capacitor unit at 8.13 um (commit 767a4d2, CI run of that commit) the quarter-scale deck of
the modulator bench at slow stopped with 'Timestep too small' at node refp at 3.864 us, one cycle
after DONE, so the quarter_scale row had no figure at slow. The failure repeats exactly. The same
trap stopped the model bench's clocked deck (`steps.sp`, no XSPICE device and no line capacitance on
REFP) at 3.74 us at slow with an 8.16 um unit, and the quarter-scale deck at 1.16 us at slow with an
8.14 um unit. It is the trap of the tool notes: any small change of the circuit moves the run onto or
off it.

The failing deck was rerun with `ngspice -b` on one thread in a scratch folder, each time with one
change. The CPU times are user time from `/usr/bin/time`, with up to 13 other simulations on the
machine.

| Change to the slow quarter-scale deck | Run to | Result | CPU time |
|---|---|---|---|
| none | 5 us | stops at 3.864 us | 212 s |
| default XSPICE trtol (no `xtrtol=7`) | 5 us | runs through | 474 s |
| `reltol=5e-4` | 5 us / 16.7 us | runs through / stops at 9.50 us | 335 s / 681 s |
| `abstol=1e-9` | 5 us | stops at 1.60 us | 53 s |
| maximum step 0.5 ns | 5 us | runs through (the full run was ended at 7.2 us) | 291 s |
| 200 fF on REFP and REFN in place of 20 fF | 5 us | stops at 1.12 us | 21 s |
| 1 pF on REFP and REFN | 5 us | runs through | 254 s |
| `method=trap` | 16.7 us (the whole run) | runs through | 643 s |

On the model bench's clocked deck at slow (8.16 um unit, 6.4 us), 1 pF on REFP and REFN stopped it
at 3.15 us, 20 fF let it run through (303 s), and `method=trap` ran through in 214 s. The
trapezoidal rule is the only change that carried both decks through. Its whole quarter-scale run took
10.7 CPU minutes, against about 14.5 minutes a whole-circuit run with gear in the CI run of commit
e0b1904.

The trapezoidal rule for every bench of signoff/lysdelta.toml (commit 3f8c479) was then tried on
the unchanged 8.1 um circuit of commit ddc98a0 with `signoff sim ... --corner CORNER`: the model
bench read SNDR 52.90 dB at tt and 49.43 dB at slow against 58.1 dB (CI run of commit bbfcba4) and
58.56 dB with gear, and at fast
its step fit stopped on values that were not finite. The settling bench read 5.244 mV against 5.139
mV, and stage 2's gain at fast 35.908 dB against 35.93 dB. The model's fits therefore keep gear.

The whole-circuit deck alone on the trapezoidal rule (commit bba5ea1, 8.14 um unit) ran through at
slow, where gear had stopped, but in its CI run the three-quarter run at tt stopped at REFP at 4.34
us, where gear had run through. Neither method carries every whole-circuit deck, and no deck has yet
stopped with both. The deck therefore stays on gear, and the modulator bench runs a deck again with
`.option method=trap` only when ngspice stopped it on a too-small timestep. It keeps the stopped run's
log as `modulator.gear.log` and prints the rerun on its own log. Any other failure, and a stop of the
second run, fail the bench. A rerun costs one more whole-circuit run, about 11 CPU minutes.

## Whole CI run with the 8.14 um unit and the rerun of stopped decks

One run of `.ci/run` on a fresh clone of commit b723e20, with HOME an empty folder and nothing else
on the machine, took 57.8 minutes of wall time and 376 minutes of CPU time on 8 cores
(`/usr/bin/time`: user 374.6 min, system 1.3 min). At slow the quarter-scale and three-quarter
whole-circuit runs stopped on a too-small timestep with gear and ran again with the trapezoidal
rule. The modulator, model and loop rows are CPU time that the benches print; the others are wall
time from each run's command file to the last file of its folder, summed, with more runs than cores
at times.

| Bench | Runs | Minutes | Kind |
|---|---|---|---|
| modulator, tt, slow, fast (three whole-circuit runs and the model's block runs a corner; two reruns at slow) | 3 | 56.1, 49.9, 56.5 | CPU, measured |
| calibration (3 nominal, 60 mismatch seeds) | 63 | 137.3 | wall, summed |
| integrators | 3 | 26.7 | wall, summed |
| model | 3 | 6.7, 6.4, 6.8 | CPU, measured |
| loop | 3 | 6.7, 6.4, 6.8 | CPU, measured |
| settling | 1 | 9.0 | wall |
| flow | 1 | 3.4 | wall |
| logic | 1 | 0.1 | wall |

The run is over the 250 CPU minutes aimed at by about 126 minutes and 2.2 minutes inside the 60
minutes of wall time. On a machine with 2 cores it would take over CI's 120 minutes. A second run, on
a fresh clone of commit 54d738c (documents changed only), took 53.9 minutes of wall time and 357
minutes of user CPU time, with the same two reruns at slow.
