Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand and reported faults they could show. The table keeps
each finding, its severity, what was done about it, and the test or run that covers it. A covering
test that does not exist yet names what it waits for, and stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At typical and -6 dBFS, every rising OUT1 step draws 45 to 70 fC from stage 1's local
       supply. With 10 pF the 4 to 7 mV dip moves the trip point by half of it between auto-zero
       and integration, one-sided, which leaves 51 to 57 dB.
     - blocks a requirement
     - Stage 1's decoupling is sized from a transistor measurement of its per-phase supply step,
       starting at 40 pF of cap_cmim. Input feed-forward to stage 2 is the fallback.
     - The stage 1 supply-step check in ``doc/notes/stage1-decoupling.md``. The model's SNDR with
       a one-pole supply state and the 4096-cycle transistor spectrum wait for the model.
   * - R2
     - At ff, 85 C and 1.26 V a long-channel inverter calibrated to 5 uA settles its local supply
       at 0.48 to 0.73 V, too low for a 0.2 V swing. Short channels exceed 1.14 V at ss and 0 C.
     - blocks a requirement
     - The inverter's W and L come from a corner sweep that keeps the local supply within 0.72 to
       1.08 V with the trip point at 0.36 V or more.
     - The sweep in ``doc/notes/inverter-sizing.md``, and the ``quarter_scale``, ``gain_first``
       and ``gain_second`` rows at the fast corner.
   * - R3
     - Both comparators see a common mode of 0.15 to 0.6 V. An NMOS pair at 0.16 to 0.29 V is far
       below threshold at fast and hot, so D arrives late.
     - blocks a requirement
     - PMOS-input StrongARM, with its delay checked at both ends of the window at slow and fast.
       With the inverter finally chosen, both comparators work between 0.38 V (fast) and 0.47 V
       (slow), where the offset sigma is 3 to 7.7 mV against a 2 mV budget.
     - The comparator delay check in ``doc/notes/comparator.md``, and the ``quarter_scale`` and
       calibration rows at the fast corner.
   * - R4
     - The settling test stepped the increment (0.15 V), while auto-zero makes every P2 settle the
       whole state (up to 0.19 V), starting with Z meeting X.
     - degrades a margin
     - The settling bench steps 0.2 V from the trip point in a real P1 to P2 transition with Z
       precharged, in both directions.
     - The ``settling_first`` row (``benches/settling.sp``).
   * - R5
     - With inverter-sized reference devices (1 to 2 um²) the pair offset and the comparator give
       10 to 12% of current per sigma, so one of 20 mismatch seeds misses 25% with a 10% code.
     - blocks a requirement
     - Reference and replica NMOS are composites of the inverter's unit of at least 4 um², with
       0.5 pF on each comparator input and one code at most 5% near the typical code.
     - The ``calibration_current_mismatch`` row, 20 fixed seeds at typical.
   * - R6
     - Strobed at P1E's fall, the quantizer saw stage 2 just opened and floating, and only 1.3 ns
       was left before P2 for the decision to reach D.
     - degrades a margin
     - QCLK strobes 1 to 2 ns before P1E falls while stage 2 is closed-loop. The result passes an
       output latch only once P1E has fallen, and the StrongARM resets in P2.
     - ``d_margin_ns`` printed by the modulator bench at every corner, and the ``quarter_scale``
       rows.
   * - R7
     - At node A the transmission gates on X act as bare NMOS, whose charge is a 3 to 5 mV input
       offset that the model lacked.
     - degrades a margin
     - The switches on X are sized against each other, and stage 1's offset is measured per corner
       and passed to the model.
     - The ``quarter_scale`` rows now. The agreement rows and the model's offset parameter wait for
       the model.
   * - R8
     - Sinc³ decimation by 125 has 11.8 dB of droop at 100 kHz, so SNDR reads 2 to 4.6 dB high.
     - degrades a margin
     - Sinc³ decimation by 25 and a flat 0 to 100 kHz band.
     - Waits for the SNDR measurement, whose known-answer tests use a pure tone and white noise of a
       stated level.
   * - R9
     - An enable that cut the reference leg at DONE would leave IREF with no DC path, so the pin
       would fly up and the power would read 6 uW low.
     - degrades a margin
     - The reference NMOS sinks IREF at all times. Only the replica's header and its comparator's
       clock power down.
     - ``iref_pin_v`` printed by the calibration bench after DONE.
   * - R10
     - The claim was that the reset of X adds 4.2 kT/C1 of noise and leaves 66 dB.
     - none
     - Not adopted. Charge conservation on X shows the reset error enters with unit gain,
       kT/(420 fF) per sample or 9 uV in band, which the noise budget already holds.
     - Waits for the model's ``.noise`` estimate.
   * - R11
     - One code plus 3 sigma of offset closes the 25% current budget only at the typical code. At
       slow and fast the search ends near the header's range ends, where one code may move the
       current by 11%, and 11% + 18% misses 25%. The locked mismatch row runs only at typical.
     - blocks a requirement
     - The header is built from 0.3/36 um units, so one code moves the current by at most 4.6% at
       the search code of any corner (2.7% at typical), and the replica pair is one 6 um² inverter
       NMOS unit each. The mismatch run is repeated at slow and fast. Still open: at fast the
       replica comparator's offset (about 7.7 mV sigma at 0.45 V) makes one code plus 3 sigma 34%.
     - The project's own row ``calibration_current_mismatch_corners``, 20 fixed seeds at slow and
       fast.
   * - R12
     - Found during design, not by the plan's reviewers. Stage 1 loses about 6% of its state per
       cycle, mostly through the inverter's gate-drain capacitance (about 14 fF against C2). With
       the feedback through stage 2 that leak is a gain error of the loop. A development bench with
       ideal phases and quantizer gave +1.5% of full scale at a quarter of full scale at typical and
       +2.5% at fast (``doc/notes/integrator-leak.md``).
     - blocks a requirement
     - Two 3 fF input-only capacitors on stage 1's C1 bottom plate sample VIN in P1 and return to
       REFP and REFN in P2, so the input weight exceeds the feedback weight by the leak. The leak
       itself stays, and the model must carry both coefficients. This change of the architecture
       has not yet had a review by reviewers outside the design.
     - The ``quarter_scale`` rows, and the fitted coefficients printed by
       ``benches/checks/supply_step.py``. The CI run reads 1.5% at typical and slow and 2.5% at fast,
       so the fast corner is still open.
   * - R13
     - The input-only capacitors correct the DC transfer only. A leak p moves both noise-transfer
       zeros to z = 1 - p, and 6.7% in both stages leaves about 61 dB SQNR at -6 dBFS before any
       noise. The design note's 65 dB came from a script that divided by 1 + p.
     - blocks a requirement
     - The loop bench fits both stages' weights, leak and offset at every corner in a clocked run
       with the real clock generator and quantizer, and the project row ``loop_sqnr`` asks for
       68 dB from the difference equations with those coefficients. The leak enters as
       x <- (1 - p) x, also in ``benches/checks/supply_step.py``. Stage 2, which has no settling
       row, got a longer inverter with a narrow PMOS (``doc/notes/integrator-leak.md``).
     - The ``loop_sqnr`` row at tt, slow and fast. Still open, see ``signoff/pending``.
   * - R14
     - A model built from inverter gain, step table and offsets would miss the leak and read about
       77 dB.
     - blocks the model rows
     - The loop bench's fit (``lysdelta/loop.py``) gives each stage's input weight, feedback
       weight, leak and offset at each corner, for the model to take.
     - Waits for the model and its agreement rows.
   * - R15
     - The whole modulator reads +1.5% of full scale at a quarter of full scale at tt and slow,
       where the difference equations with the fitted weights predict near 0.
     - blocks the quarter-scale row at fast
     - Cause found with the loop bench and development copies of the netlists in which one
       switch at a time was ideal: in stage 1 the charge that S_AZ leaves on G after X already
       floats, and the charge that S2 leaves on C1's bottom plate while C1 still holds VIN
       (together about +15 mV at VIN at fast), and in stage 2 the quantizer's kick on G2, which
       reaches the input through stage 1's leak. Each stage now has a half-size dummy pair on G
       and a half-size dummy on C1's bottom plate (``doc/notes/quarter-scale-offset.md``). The
       window of the quarter-scale figure opens only once both local supplies have settled.
     - The ``quarter_scale`` rows, and ``offset1_mv`` and ``offset2_mv`` of the loop bench.
   * - R16
     - With stage 1 leaking, stage 2's offset reaches the input scaled by p1/a_in.
     - degrades a margin
     - Confirmed by R15's figures. Stage 2 carries the same dummies on X, G and C1b's bottom
       plate as stage 1. Its remaining offset, mostly the quantizer's kick, is measured per corner
       by the loop bench, for the model.
     - The ``quarter_scale`` rows and the loop bench's ``offset2_mv``.
   * - R17
     - The DC condition of the compensation is a_in = a_fb + (2 C_D2/C1b) p, not a_in = a_fb (1 + p).
     - degrades a margin
     - No change to the 3 fF capacitors. With stage 2's leak cut the condition moves, and the
       fitted weights at each corner are printed by the loop bench for the model.
     - The ``quarter_scale`` rows.
   * - R18
     - Outside review of the stage 2 inverter change, first sizing (NMOS 2/10 um, PMOS 4/1 um):
       clocked, it leaked 2.9 to 3.4% against the 2.4 to 2.9% estimate, because at 3.2 to 3.7 uA
       with 194 fF of gate capacitance it did not settle in its 20 ns phase, and 3.4% with 6.7% in
       stage 1 gives 66.6 to 67.3 dB.
     - blocks a requirement
     - Confirmed by the loop bench (56.5 dB at tt, with stage 2's fit carrying the previous
       decision). Stage 2 was resized to 2/6 um and 6/0.6 um, which draws 4.45 to 4.59 uA with
       113 to 118 fF of gate capacitance (``doc/notes/integrator-leak.md``).
     - The ``loop_sqnr`` and ``gain_second`` rows.
   * - R19
     - Outside review: the first stage 2 sizing put its NMOS in strong inversion at 3.2 to
       3.7 uA, 26 to 36% below the specification's 5 uA.
     - blocks a requirement
     - The final sizing draws 4.45 to 4.59 uA at the shared code. The NMOS runs at a gm/Id of
       5.8 to 7.3 /V, below stage 1's 7.5 to 9.5 /V. The departure from the replica is recorded
       in ``doc/notes/integrator-leak.md``.
     - The operating-point table of stage 2 in that note.
   * - R20
     - Outside review: a quarter-scale window that waits for the local supplies hides the
       start-up interval, and a supply that never settles would leave no window.
     - degrades a margin
     - The start-up row already holds the time from the supply ramp to DONE and settled local
       supplies at every corner. A supply that never settles, or a window that does not fit in
       the run, fails the bench's measurement.
     - The ``startup`` row and the tests of ``lysdelta/modulator.py``.
   * - R21
     - Outside review: the replica comparator's offset was taken from 12 seeds at fast only, and
       the one-sided 95% bound on sigma is 1.55 times the sample value.
     - degrades a margin
     - The calibration rows run 20 fixed seeds at tt, slow and fast, and the budget of one code
       plus 3 sigma is taken from those seeds (``doc/notes/calibration.md``).
     - The three mismatch rows of the calibration.
   * - R22
     - Found by the loop bench, not by the reviewers: the quantizer's output latch opened on
       P1E's fall while the late P1 still held stage 1's auto-zero and VIN switches and stage 2's
       DAC plate switch closed, so the previous decision entered stage 1 with a weight of 0.02.
     - degrades a margin
     - The latch enable is now the inverse of the late P1. D must still be valid before P2 rises.
     - ``d_margin_ns`` of the modulator bench and the loop bench's ``a_prev1``.
   * - R23
     - Found by the quarter-scale row, not by the reviewers: S_AZ opens after S5, so the charge
       that it leaves on G stays in the state, and S2 opens while S1 still holds C1's top plate
       on VIN, so its charge is sampled with VIN. At fast the two gave about +9 and +6 mV at VIN.
     - blocks a requirement
     - A half-size NMOS and PMOS dummy pair on G, gated opposite to S_AZ, and a half-size NMOS
       dummy on C1's bottom plate, gated opposite to S2, in both stages. They add about 5 fF on G,
       and stage 1's settling error at slow rose from 5.29 to 5.73 mV.
     - The ``quarter_scale`` rows and the ``settling_first`` row.
   * - R24
     - Third round: extracted, stage 1 leaks 9.8% at typical against 6.1% on the schematic. A
       charge model puts about 1.6 points on G's couplings to Z (2.7 fF) and OUT (2.5 fF), where
       C_AZ's top plate lies beside C2's, 0.6 on the 30 to 130 fF of wiring on X and CB and their
       coupling to OUT, 0.5 on the extraction's junction fault, and 1 to 2 points it cannot
       place. The same 110 to 130 um tracks take the settling error at slow from 5.7 to 21.7 mV.
     - blocks a requirement
     - Drawn: integrator1 is one Magic column of 14,227 um2 with its capacitor pins facing the
       switch rows, C1 between C_AZ and C2, and no track longer than the array. Extracted, G to Z
       is 0.14 fF and every clock line to X, G, CB and Z under 0.25 fF, but G to OUT is 3.28 fF
       (about 1.7 fF inside SAZ, MP and MN) and X, CB, G and Z carry 21 to 35 fF of wiring,
       because every NMOS column crosses most of the channel. Stage 1's fitted leak is 5.3, 6.0 and 5.7%
       at tt, slow and fast (6.1% on the schematic) and the settling error at slow 5.14 mV
       (CI run of commit bbfcba4). The misses are listed with their causes in
       ``doc/notes/integrator1-layout.md``.
     - The extracted per-node capacitance table in ``doc/notes/integrator1-layout.md``, and the
       ``loop_sqnr`` and ``settling_first`` rows on the extraction (72.2, 62.6 and 63.1 dB at tt, slow and fast in the CI run of commit bbfcba4).
   * - R25
     - Third round: a capacitor C_g from OUT2 to stage 1's C1 bottom plate adds (C_g/C2) x2 to x1
       each P2, which moves one noise-transfer zero back to z = 1. On the schematic's fits a fixed
       6.6 fF gives 69.3, 70.2 and 68.2 dB at tt, slow and fast against 67.6, 63.5 and 61.7 dB, but
       on the extracted fits a fixed 10 fF gives only 67.2, 68.7 and 65.0 dB.
     - a proposal, adopted after R24
     - Open, after the redraw of R24: C_g sized from the three corners' fits, erring low, from
       units of about 2 fF so that a metal change trims it, and confirmed by a transistor
       spectrum.
     - The ``loop_sqnr`` row and the model's ``sndr`` row at every corner, and the transistor
       spectrum at fast (``make spectrum``).
   * - R26
     - Third round: the check that sized stage 1's 40 pF of decoupling counts the dip's DC shift
       in bins 1 to 3 as noise and injects the trip error as -a1 e, where a charge balance gives
       +0.5 e + 1.17 de. Measured with the project's sinc³ SNDR and that injection, 20 pF stays
       within 0.5 dB of 40 pF once R24 and R25 are in, and would save 13,300 um² a column.
     - degrades a budget
     - Re-measured at tt with the charge balance (the state carries 0.38 of the trip-point shift
       and OUT1 a further 1.06 that the next cycle drops) and the project's sinc³ SNDR on a
       coherent tone: the dip alone reads 83.3, 84.7 and 84.5 dB at 10, 20 and 40 pF, and with
       6.1% leak in both stages 20 pF costs under 0.2 dB against 40 pF
       (``doc/notes/stage1-decoupling.md``). At slow and fast (script of commit 23af28d) 14 pF
       stays within the check's resolution of 40 pF at every corner and 10 pF does not, so the
       column draws 13.9 pF of MIM in two plates of 54 x 86 um over the header and below it, and
       no MOS capacitance.
     - ``doc/notes/stage1-decoupling.md``, and the model's one-pole supply state at every corner
       (``supply_recovery1`` and the supply draw that the model bench prints).
   * - R27
     - Third round: S_AZ opens after S5, so G's island (about 110 fF with the gate) keeps its kT
       charge in the state each cycle, about 23 uV in band on the schematic and 30 uV extracted
       against 5 uV budgeted. Noise alone then gives 68.8 and 67.8 dB at -6 dBFS, not 70.6 dB.
     - degrades a margin
     - The model carries the sampled noise of G as well as that of C1 and X, each from ``.noise``
       at its corner.
     - The model's ``sndr`` row and the noise terms that the model bench prints (``noise_g_band_uv``
       beside those of C1 and X, ``doc/notes/model.md``).
   * - R28
     - Third round: stage 1 put into the loop as a table of its extracted step response loses
       6.2, 3.9 and 6.1 dB against the linear four-term fit at tt, slow and fast, because the fit
       cannot see asymmetric slewing. The 4096-cycle transistor run at fast on the schematic read
       58 dB in band where its fit gave 63.7 dB.
     - blocks a requirement
     - The loop is judged by step tables in the model and by transistor spectra, not by the fit
       alone, and R24 comes first.
     - The model's step table (``table1_peak_mv`` and ``sndr_linear_db`` beside ``sndr_db`` in the
       model bench), the agreement rows, and the transistor spectrum beside the model's.
   * - R29
     - Third round: the 0.36 V trip-point floor behind stage 1's narrow NMOS leaves room for
       ±0.2 V, but x1 peaks at 0.15 to 0.16 V at -6 dBFS. A 0.32 V floor allows an NMOS W/L
       near 1, which scales the settling error at slow by about 0.65. Even with R24 the estimate
       is 2.7 mV against 1 mV.
     - degrades a margin
     - Run on the drawn block at slow: with ideal phases behind the clock generator's edges the
       settling deck reads 9.62 and 22.31 mV (up, down) against 9.57 and 21.58 mV, so the clock
       generator adds nothing. An NMOS of 3/3 um and of 2.75/3 um gained about 6% on the step
       down and took VDDL at ff, 85 C to 0.70 to 0.72 V against its 0.72 V floor, so the unit is
       unchanged (attempts 4 to 7 in ``doc/notes/integrator-settling-slow.md``). On the column
       floorplan of R24 the error is back at the schematic's level, 5.28 mV at slow in the CI run
       of commit 08de639 (attempt 8), and the row stays unmet.
     - The ``settling_first`` row (unmet, 5.28 mV at slow, CI run of commit b723e20), the
       ``gain_first`` row and the swing budget at fast.
   * - R30
     - Found by measurement, not by the reviewer: 4,096-cycle runs of the loop deck with
       integrator1 extracted read 53.4 and 53.6 dB SNDR at tt and fast, with HD2 at -56.6 and
       -56.8 dBc and HD3 at -62.0 and -62.9 dBc, against -72 dBc budgeted. A 10 fF C_g (R25)
       lowered HD3 and the noise floor but left HD2, so the harmonic is the first limit.
     - blocks a requirement
     - Split on development copies of the loop deck at tt (``doc/notes/second-harmonic.md``): the
       harmonic falls as a square law with level, and on the drawn block it goes away with time
       (-68.4 and -69.5 dBc at 1.5 and 2 times the clock period) while an ideal column source, a
       held VDDL1 and an ideal quantizer leave it at -52.6 to -55.7 dBc, so stage 1's falling
       step, unsettled at the end of P2, makes it. The column floorplan of R24 mends it: the
       model's HD2 at fast fell from -51.5 to -59.2 dBc (CI run of commit bbfcba4), and the
       transistor spectrum at fast reads 56.8 dB with HD2 at -62.7 and HD3 at -66.0 dBc over 2048
       cycles (tree of commit db08dd3), still above the -72 dBc budget. On the schematic netlist the harmonic repeats at -49.2 dBc
       over 2048 cycles with no drift after the start, but only at reltol 5e-4, which alone moves
       it by 5 dB, so its level there is not settled (``doc/notes/second-harmonic.md``).
     - The transistor spectrum of the whole modulator at fast (``make spectrum``), which prints
       SNDR, HD2 and HD3 over 4096 cycles with the model's spectrum beside it: 54.1 dB, HD2 -55.5
       dBc and HD3 -69.8 dBc on the tree of commit e0b1904 (``doc/notes/transistor-spectrum.md``).
   * - R31
     - Found by a check: the 8.1 um unit gave C1 99.71 fF at typical MIM, under 100 fF.
     - degrades a margin
     - Unit of both integrators at 8.14 um, 100.69 fF.
     - ``tests/test_capacitors.py`` on both schematics and the extraction.

The third round (R24 to R30) was one outside review of the drawn first integrator and the loop.
It read the specification, the plan, both integrators' netlists, the layout script and the loop
bench, and worked with a charge model and the loop's difference equations, with no circuit
simulation. Its figures are estimates from that work, except R30, which comes from transistor
runs of the loop deck.

The outside review of the stage 2 change (R18 to R21) had only the specification and a
description of the change. It worked with the loop's difference equations and with clocked
ngspice decks of stage 2 alone at 20 and 40 ns phases. It also listed two cases that it could not
show without a run: the PMOS-input quantizer at stage 2's higher common mode near 0.5 V at slow,
and whether the StrongARM still holds its decision when the latch enable rises. The modulator
bench's ``d_margin_ns`` covers the second. The first is covered only by the ``quarter_scale`` rows,
and the comparator's delay at 0.5 V was not run.
