# Source of the second harmonic

## Finding

The second harmonic is made by something that runs out of time at 25 MHz. Run at half the clock rate, with everything else unchanged, the loop reads HD2 at -69.5 dBc and 68.9 dB SNDR in place of -54.3 dBc and 53.5 dB. An ideal column source and an ideal local supply for stage 1 change nothing, and the harmonic falls with input level as a square law. On the extraction, stage 1's falling step (which the narrow NMOS must sink) ends P2 short of its settled value, and the hand estimate of that error accounts for the harmonic's size. integrator1 on its schematic netlist, which settles about twice as fast and shows no such even error on OUT1, still reads HD2 at -54.0 dBc, so the extraction's slower settling is not the whole source, and the part that the half-rate run removes is not yet isolated.

## Runs

Every run is a development copy of the loop bench's deck on the circuits of commit 3712537, made by the script as committed in edb4621 (integrator1 extracted, integrator2, clock generator and quantizer on their schematics, code 20 from the replica search, VDDL started at 0.903 V) at tt, 1.2 V and 27 C, made and read by `benches/checks/harmonic.py`. The deck runs the record plus 136 cycles. The record starts 80 cycles after the start, and the decisions, sampled as the loop bench samples D, are read by `bitstream_tone_spectrum` (sinc3 by 32, rectangular window, exactly one or two tone periods in the record). The options are the project's (gear, reltol 1e-3, rshunt 1e12, one thread) with the loop deck's 0.5 ns maximum step, unless the table says otherwise. CPU time is ngspice's own, from the script's rusage.

| Run | Cycles in the record | Tone | SNDR | HD2 | HD3 | CPU minutes |
|---|---|---|---|---|---|---|
| loop deck as it is | 1024 | 24.4 kHz, -6.37 dBFS | 53.49 dB | -54.28 dBc | -68.66 dBc | 33.9 |
| input at -12 dBFS | 2048 | 24.4 kHz, -12.40 dBFS | 53.19 dB | -60.49 dBc (at the floor) | -60.78 dBc (at the floor) | 61.4 |
| ideal VIN at S1 (no 5 kohm, no 1 pF) | 1024 | 24.4 kHz, -6.33 dBFS | 52.55 dB | -52.61 dBc | -77.49 dBc | 33.9 |
| clock and tone at half rate (12.5 MHz) | 768 | 32.6 kHz at 25 MHz, -6.11 dBFS | 68.92 dB | -69.47 dBc | -78.16 dBc | 27.2 |
| VDDL1 held at 0.9019 V by an ideal source | 768 | 32.6 kHz, -6.36 dBFS | 52.75 dB | -52.84 dBc | -69.94 dBc | 22.4 |
| integrator1 on its schematic netlist (no wire loads), `itl4=100` | 768 | 32.6 kHz, -6.05 dBFS | 53.11 dB | -53.95 dBc | -60.66 dBc | 16.8 |

The tone is named at the 25 MHz rate, so the half-rate run holds the same oversampling ratio and band in bins. The 1024-cycle records leave 4 bins below 100 kHz and the 768-cycle record 3, so SNDR there is rough, while HD2 stands 10 to 20 dB clear of the neighbouring bins in every -6 dBFS run.

Each run printed a least-squares fit of stage 1's update (the loop bench's four terms plus the previous decision, x1[n-1]^2 and u^2, in volts per cycle). The term in x1[n-1]^2 is the signature of an error on OUT1 that the next cycle does not carry in full.

| Run | Fit residual | x1[n-1]^2 (1/V) | u^2 (1/V) | VIN less its source when P1 falls |
|---|---|---|---|---|
| loop deck as it is | 0.93 mV | -0.357 ± 0.010 | +0.019 ± 0.004 | -0.70 mV, -3.3 mV/V, +0.9 mV/V² |
| input at -12 dBFS | 0.66 mV | -0.275 ± 0.007 | +0.023 ± 0.007 | -0.69 mV, -3.5 mV/V, +1.1 mV/V² |
| ideal VIN at S1 | 0.89 mV | -0.370 ± 0.010 | +0.017 ± 0.003 | none |
| half rate | 0.41 mV | +0.014 ± 0.004 | -0.002 ± 0.002 | -0.63 mV, -0.4 mV/V, +0.6 mV/V² |
| VDDL1 held | 0.96 mV | -0.396 ± 0.012 | +0.016 ± 0.004 | -0.70 mV, -3.3 mV/V, +0.5 mV/V² |
| integrator1 schematic | 1.30 mV | +0.017 ± 0.013 | -0.008 ± 0.006 | -1.14 mV, -1.3 mV/V, +1.6 mV/V² |

## Reading the runs

**Input level.** From -6 to -12 dBFS the harmonic's absolute level fell from -60.7 to -72.9 dBFS, 12.2 dB for 6 dB of input, which is the square law. At -12 dBFS HD2 sits among noise bins of -70 to -83 dBFS, so -60.5 dBc is an upper bound. An error of slope 1 would have read about -66.7 dBFS, clear of that floor. HD3 at -12 dBFS is also at the floor and says nothing.

**Column source and input switch.** With VIN driven straight onto S1, HD2 read -52.6 dBc, within the run-to-run spread of the -54.3 dBc with the 5 kohm and 1 pF. The column line does not settle fully when P1 falls (3.3 mV per V of input in the loop deck, 0.9 mV per V² of even part), but that error is a few tenths of a millivolt at -6 dBFS and almost linear, and it moves the input weight, not the harmonic.

**Time per phase.** Doubling every phase removed the harmonic by 15 dB and removed the x1[n-1]^2 term from the fit (from -0.36 to +0.01 per V). The inverter's gain over the swing and the quantizer's static behaviour are the same at half rate, so they are not the source.

**Local supply.** With VDDL1 held by an ideal source, HD2 read -52.8 dBc, so the supply's dip is not the source, as the hand estimate below expects.

**Schematic against extraction.** With integrator1 on its schematic netlist, the x1[n-1]^2 term is gone and the leak falls from 7.8% to 4.5%, but HD2 stays at -54.0 dBc. The extraction's slow falling step therefore makes an even error of about the right size, yet a second effect of the same size remains on the schematic at 25 MHz and goes away at half rate. Its candidates are the timing of D against P2 (stage 1's DAC switches, REFP through the PMOS and REFN through the NMOS), stage 2's settling and the clock generator's phases. None of them was split here.

## Mechanism and hand estimate

At the end of P2 the summing node X is off its auto-zero level by the stage's unsettled error plus x1 over the inverter's gain. OUT1, read against the trip point, carries that error in full, while the state keeps only the share κ = (C1 + C_X + C_AZ in series with the gate)/C2, because the charge on X's other capacitors is lost when C1 is reset. With C1 = 100 fF, about 30 fF on X and 400 fF in series with about 110 fF on G, κ is about 0.54.

The fit of the loop deck gives an even output error of 0.36 x1² (V), which is about 8 mV at x1 = 0.15 V. The settling bench at slow sees the same asymmetry (a falling 0.2 V step left 5.3 mV at 16 ns on the schematic, a rising one 1.5 mV, and 21.7 mV extracted), because the NMOS is held to a W/L near 0.67 in moderate inversion. In the difference equations with ideal weights, an output error of 0.36 x1², of which the share κ is carried, gives:

| κ | HD2 at -6 dBFS | HD2 at -12 dBFS |
|---|---|---|
| 0.3 | -54.5 dBc | -59.1 dBc |
| 0.54 | -49.2 dBc | -60.0 dBc |
| 0.54, with stage 1's 7.8% leak and its odd error | -52.3 dBc | -60.3 dBc |

against -54.3 and -60.5 dBc on transistors. The estimate holds within 2 to 5 dB and, like the model's step table, reads high rather than low. The output error that is not carried reaches stage 2 only and is shaped, so alone it gives about -84 dBc.

The local supply's dip, measured as 11.1 mV per V on rising steps and 8.8 mV per V on falling ones at 40 pF (stage 1 decoupling note), has an even part near 1.2 mV per V of |x1|. With the trip point at 0.72 V per V it is an error near 0.001 |x1|, which the same equations put at about -85 dBc.

## Proposed mend

The mend cannot be chosen until the schematic's harmonic is split. The next runs, in order of cost, are the schematic deck with ideal phases from the clock generator's timing, with D forced valid before P2 rises, and with stage 2 at half its load. Stage 1's falling step must in any case settle within P2. The half-rate run shows the size of the gain: with twice the time, HD2 is at -69.5 dBc and SNDR at 68.9 dB, with the leak unchanged. The settling time constant near 6 ns of the drawn block (design review R24) leaves about e^(-19/6), or 4%, of the step's linear part at the end of P2. The column floorplan of R24, which is expected to bring it back near 3 ns, leaves about 0.2%. It removes the extraction's even error, but the schematic run shows that it will not by itself bring HD2 below about -54 dBc, so HD2 must be re-measured on the redrawn extraction with this script. The remaining levers act on the falling step alone: a wider NMOS with the 0.32 V trip-point floor of R29, and a clock generator that gives P2 more of the cycle than P1, which only has to sample and auto-zero. None of these was shown in a run here, because they change integrator1's layout, its inverter or the clock generator.

The input network needs no change for the harmonic.

## Runs that did not finish

| Run | Options | Result |
|---|---|---|
| integrator1 on its schematic netlist, 1024 cycles | project's | stopped with 'timestep too small' at node REFP after 10.2 us (5.4 CPU minutes) |
| integrator1 on its schematic netlist, 768 cycles | maximum step 0.25 ns | stopped the same way after 2.4 us (1.2 CPU minutes) |
| integrator1 on its schematic netlist, 768 cycles | reltol 1e-4 | had not finished after 20 CPU minutes and was stopped |
| integrator1 on its schematic netlist, 2048 cycles with two tone periods | `itl4=100` | stopped with 'timestep too small' at node REFP after 10.18 us (5.6 CPU minutes), where the 1024-cycle run with the same 24.4 kHz tone had stopped without it |

`.option itl4=100` (100 Newton iterations per time point in place of 10) carried the schematic deck through 904 cycles, and it is the option to try first on a long run that stops at REFP. On the extracted deck it was tried only as the control of the second set of splits. With the 24.4 kHz tone of the long records it was not enough, and `reltol=5e-4` added to it carried the schematic deck through 2184 cycles (Long records). No run with an ideal comparator and none at fast was made, and every figure here is from a single run at tt. The schematic has no estimated wire loads now that integrator1 is drawn.

## Second set of splits

A second set of runs, made the same way with `benches/checks/harmonic.py` as committed in c29d913 on the same loop bench run folder (circuits of commit 3712537, tt, code 20), added three variants: `ideal_phases` (the clock generator replaced by pulse sources with 0.15 ns edges at its own 50% crossings, read from a 400 ns run of this deck), `ideal_references` (REFP and REFN behind 1 mohm in place of 50 ohm) and `hold_vddl2` (stage 2's local supply held at the replica's 0.903 V), and `--clock-scale` for any clock period. Every record is 768 cycles with one tone period, so three bins lie below 100 kHz. Runs on the schematic netlist carry `--options itl4=100`.

| Run | Record | SNDR | HD2 | HD3 | x1[n-1]^2 (1/V) | CPU minutes |
|---|---|---|---|---|---|---|
| extracted, ideal comparator | 768 | 55.34 dB | -55.69 dBc | -66.36 dBc | -0.381 ± 0.011 | 20.8 |
| extracted, `itl4=100` (control for the schematic runs' option) | 768 | 53.19 dB | -53.50 dBc | -64.77 dBc | -0.361 | 26.3 |
| extracted, clock period 1.5 times | 768 | 61.47 dB | -68.43 dBc | -62.45 dBc | -0.016 ± 0.005 | 23.5 |
| schematic, ideal comparator | 768 | 53.27 dB | -53.32 dBc | -72.82 dBc | +0.078 ± 0.020 | 15.9 |
| schematic, ideal phases | 768 | 51.61 dB | -51.62 dBc | -77.15 dBc | +0.010 ± 0.002 | 10.8 |
| schematic, ideal references | 768 | 50.17 dB | -50.30 dBc | -65.30 dBc | +0.020 ± 0.014 | 17.0 |
| schematic, VDDL2 held | 768 | 47.30 dB | -47.61 dBc | -58.85 dBc | -0.010 ± 0.013 | 17.0 |
| schematic, clock period 1.5 times | 768 | 48.21 dB | -48.32 dBc | -64.23 dBc | +0.070 ± 0.013 | 18.4 |

On the extraction the harmonic follows the time that stage 1 is given: at 1.5 and 2 times the clock period it falls to -68.4 and -69.5 dBc and the even term of the fit goes with it, while an ideal quantizer, an ideal column source and a held VDDL1 leave it at -52.6 to -55.7 dBc. On the drawn block, stage 1's falling step that does not settle within P2 therefore makes the harmonic, and shorter tracks (the column floorplan of the design review, R24) are its mend.

The schematic runs do not behave that way. With no part made ideal that changes the circuit's timing, they spread from -47.6 to -54.0 dBc, and a longer clock period makes the harmonic larger, not smaller, while the fit finds no even term in stage 1. A harmonic that grows with the period points at something slow on a floating node (leakage or a drift after the start) rather than settling, or at the short record: with three bins in band, a slow drift of the state after the start lands in the harmonic's bin. Neither was split by these runs. The long records below repeat the schematic's harmonic with no drift after the start, so it is not an artefact of the short record, but its level moves by about 5 dB with the simulator's tolerance, and these splits do not yet separate its cause. Note that the schematic netlist carries no wire loads since integrator1 was drawn.

These runs took 10.8 to 23.5 CPU minutes each, three to six at a time on the 8 cores.

## Long records

The schematic's harmonic was measured again on records of 2048 cycles with two tone periods at 24.4 kHz, which leave eight bins below 100 kHz and put HD2 on bin 4. The loop bench run folder was made again at commit 285d838 (circuits of commit 3712537, unchanged), where it read 63.12 dB, code 20 and VDDL 0.90298 V at tt. The runs used `benches/checks/harmonic.py` as committed in b3738d3, which also prints the drift of the decisions and of x1 over the record. The extracted long run was started on the script of 285d838, which differs only in that readout, and was read again with `--analyse`. The schematic deck with `itl4=100` alone stopped at REFP (see Runs that did not finish), so its long record carries `reltol=5e-4` as well, and two 768-cycle runs with the same options show what the tolerance alone does. Each run was a single run at tt, two at a time on the 8 cores.

| Run | Record | Options | SNDR | HD2 | HD3 | x1[n-1]^2 (1/V) | CPU minutes |
|---|---|---|---|---|---|---|---|
| extracted | 2048, two periods | project's | 53.52 dB | -54.49 dBc | -67.39 dBc | -0.368 ± 0.007 | 69.4 |
| schematic | 2048, two periods | `itl4=100 reltol=5e-4` | 49.07 dB | -49.23 dBc | -73.70 dBc | +0.032 ± 0.004 | 66.3 |
| extracted | 768, one period | `itl4=100 reltol=5e-4` | 54.47 dB | -54.53 dBc | -73.32 dBc | -0.381 ± 0.011 | 34.8 |
| schematic | 768, one period | `itl4=100 reltol=5e-4` | 49.12 dB | -49.18 dBc | -67.44 dBc | +0.032 ± 0.007 | 26.2 |

The first tone period of the extracted long record reads exactly the 53.49 dB, -54.28 dBc and -68.66 dBc of the loop deck as it is, so the new run folder gives the same deck.

The drift readout fits a straight line together with the tone's first three harmonics to the decisions and to x1 after the spectrum's sinc3 by 32, over the record only.

| Run | Rise of the decisions | Rise of x1 | HD2 with the rise removed | HD2 in the first and second tone period |
|---|---|---|---|---|
| extracted, 2048 | -0.11 mFS | +0.23 mV | -54.43 dBc | -54.28 and -54.59 dBc |
| schematic, 2048 | +0.46 mFS | -0.06 mV | -49.36 dBc | -49.38 and -49.05 dBc |

**Record length.** On the schematic the harmonic does not fall with the longer record. At -49.2 dBc it stands 24 dB above the neighbouring bins (-79 to -82 dBFS), each tone period reads the same within 0.4 dB, and the 768-cycle record with the same options reads -49.2 dBc at 32.6 kHz. The fit still finds almost no even term in stage 1 (+0.03 per V against -0.37 per V on the extraction).

**Drift after the start.** None was found. With the tone fitted out, the decisions stay within 0.9 mFS and x1 within 0.6 mV from the cycles before the record to its last eighth (x1 at -7.64 mV over the cycles before the record and -7.05 to -7.38 mV over the eighths). Read from the raw waveforms, OUT1's trip level at the end of P1 stays between 432.2 and 432.5 mV from the first cycles to the end, and its pattern over the second tone period repeats the first within 0.1 mV. VDDL1 stays between 901.2 and 901.6 mV. In the difference equations with ideal weights (`run_loop`), a straight rise of 10 mFS over this record gives HD2 at -55.8 dBc and one of 3 mFS gives -65.9 dBc, so the 0.46 mFS seen here is far too small to matter, and removing it leaves HD2 at -49.4 dBc.

**Tolerance.** Tightening reltol from 1e-3 to 5e-4 moves the schematic's HD2 on the 768-cycle record from -53.95 to -49.18 dBc and halves its fit residual (1.30 to 0.66 mV), while the extraction moves by 1 dB (-53.50 to -54.53 dBc) with its fit unchanged. The schematic's harmonic is therefore real and does not come from the short record, but its level is known only within about 5 dB. The spread of -47.6 to -54.0 dBc among the schematic variants at reltol 1e-3, and the rise with the 1.5 times clock period (5.6 dB), are of the size of that uncertainty, so they do not point at any one cause yet. Before the schematic splits are read, they must be repeated at reltol 5e-4 or tighter, and one schematic run at 2.5e-4 will show whether 5e-4 has converged. A 768-cycle schematic run at 5e-4 takes about 26 CPU minutes.

```
make all
signoff sim signoff/lysdelta.toml loop --corner tt
RUN=build/signoff/lysdelta.sim.loop/spec/loop/tt
python3 benches/checks/harmonic.py ext2048 --cycles 2048 --periods 2 --run $RUN --root /tmp/harm-long
python3 benches/checks/harmonic.py sch2048 --variant schematic --cycles 2048 --periods 2 --options itl4=100 --run $RUN --root /tmp/harm-long
python3 benches/checks/harmonic.py sch2048b --variant schematic --cycles 2048 --periods 2 --options "itl4=100 reltol=5e-4" --run $RUN --root /tmp/harm-long
python3 benches/checks/harmonic.py ext768r5 --cycles 768 --options "itl4=100 reltol=5e-4" --run $RUN --root /tmp/harm-long
python3 benches/checks/harmonic.py sch768r5 --variant schematic --cycles 768 --options "itl4=100 reltol=5e-4" --run $RUN --root /tmp/harm-long
```

## On the column layout

integrator1's column layout (doc/notes/integrator1-layout.md) shortens every track of stage 1, and its settling error at slow fell from 21.6 to 5.3 mV (CI run of commit 08de639). The model at fast, fitted on the same layout (`signoff sim signoff/lysdelta.toml model --corner fast` on the tree of commit db08dd3), read HD2 at -68.0 dBc and SNDR 58.7 dB where it read -51.5 dBc and 50.7 dB on the earlier drawing; in the CI run of commit bbfcba4, after CUP and CUN were halved, it read HD2 at -59.2 dBc and SNDR 56.3 dB at fast, so the model's harmonic moves by several dB between single runs. The whole-circuit transistor spectrum at fast on the same tree read HD2 at -62.7 dBc, HD3 at -66.0 dBc and SNDR 56.8 dB over 2048 cycles (doc/notes/transistor-spectrum.md), against -55.5 dBc, -69.8 dBc and 54.1 dB on the earlier drawing. The floorplan therefore removed most of the extraction's even error, as the half-rate runs predicted, but HD2 and HD3 remain above the -72 dBc of the plan's budget. The harmonic script was not rerun on the column layout's loop deck.

## Reproducing

```
make all
signoff sim signoff/lysdelta.toml loop --corner tt
python3 benches/checks/harmonic.py base --root /tmp/harmonic
python3 benches/checks/harmonic.py level12 --cycles 2048 --periods 2 --level -12.04 --root /tmp/harmonic
python3 benches/checks/harmonic.py ideal_vin --variant ideal_vin --root /tmp/harmonic
python3 benches/checks/harmonic.py half_clock --variant half_clock --cycles 768 --root /tmp/harmonic
python3 benches/checks/harmonic.py hold_vddl1 --variant hold_vddl1 --vddl1 0.9019 --cycles 768 --root /tmp/harmonic
python3 benches/checks/harmonic.py schematic --variant schematic --cycles 768 --options itl4=100 --root /tmp/harmonic
python3 benches/checks/harmonic.py ext_idealq --variant ideal_comparator --cycles 768 --root /tmp/harmonic
python3 benches/checks/harmonic.py ext_scale15 --clock-scale 1.5 --cycles 768 --root /tmp/harmonic
python3 benches/checks/harmonic.py sch_idealq --variant schematic ideal_comparator --cycles 768 --options itl4=100 --root /tmp/harmonic
python3 benches/checks/harmonic.py sch_idealclk --variant schematic ideal_phases --cycles 768 --options itl4=100 --root /tmp/harmonic
python3 benches/checks/harmonic.py sch_refs --variant schematic ideal_references --cycles 768 --options itl4=100 --root /tmp/harmonic
python3 benches/checks/harmonic.py sch_vddl2 --variant schematic hold_vddl2 --cycles 768 --options itl4=100 --root /tmp/harmonic
python3 benches/checks/harmonic.py sch_scale15 --variant schematic --clock-scale 1.5 --cycles 768 --options itl4=100 --root /tmp/harmonic
```

The script takes the loop bench's run folder (build/signoff/lysdelta.sim.loop/spec/loop/tt) for its models, cells, code and VDDL. Other variants are `ideal_comparator` and `source_1ohm`, neither of them run here, and `--options` adds an `.option` line. `--analyse` reads a finished run again. Each 1024-cycle run takes about 34 CPU minutes.
