# Search logic testbench, reset test and flow

The search logic `lysdelta_cal` (rtl/lysdelta_cal.sv, described in the calibration note) is checked
in three ways outside the transistor benches. A self-checking testbench runs it in Icarus against a
real-number model of the replica and its comparator, a reset test looks for unknown outputs, and
the kit's stock OpenROAD flow places, routes and times it. The RTL is the one that every transistor
bench runs through d_cosim, and none of these checks changes it.

Both benches are command benches of `signoff/lysdelta.toml` with `no_corners`, so each runs once
and its rows stand at tt alone:

| Bench | Command | Figures |
|---|---|---|
| logic | `python3 -m lysdelta.logic` | failures, tests, unknown_outputs, reset_samples |
| flow | `python3 -m lysdelta.flow` | violations, setup_slack_ns, hold_slack_ns, and the parts of each |

You run them with

```
signoff sim signoff/lysdelta.toml logic --corner tt --out /tmp/logic
signoff sim signoff/lysdelta.toml flow --corner tt --out /tmp/flow
```

or outside signoff with the two Python commands, which then work in build/logic and build/flow.
Each command exits non-zero when a tool is missing, a compile or a flow step fails, or a figure
can't be read from its log.

## Testbench

`benches/logic/search_bench.sv` instantiates the search with a 25 MHz clock and a model of the
replica and the replica comparator.

| Model part | Behaviour |
|---|---|
| replica current | 2.2 uA from the always-on device, plus six binary-weighted header devices with weight errors of up to 2%, plus a small square-law term: 2.2 to 8.3 uA over codes 0 to 63, monotonic |
| replica settling | first order toward the code's current with a time constant of one clock cycle (0.1% in 7 cycles), zero while REN is low |
| comparator | strobed on the falling CLK edge only while CEN and REN are high, output valid 2 ns later, 1 when the replica current plus the offset exceeds the reference, unknown after an unknown CEN |

The expected code of a run is the largest code whose current plus the offset does not exceed the
reference, which is what a successive-approximation search returns on a monotonic replica. Every
search starts with START low for three cycles, raises START halfway through a period, and then
checks:

| Check | Condition |
|---|---|
| reset state | code 100000, DONE low, REN high, CEN low while START is low |
| result | final code equal to the expected code |
| strobes | six strobes, each one cycle long, each at least 7 cycles after the last code change |
| verify step | the final code held for at least 8 cycles with REN high and no strobe before DONE |
| DONE | on or before the 58th rising CLK edge after START |
| after DONE | REN and CEN low, then for 20 cycles no change on any output and no edge on the search clock, while cmp toggles every cycle |
| clock gate | no pulse of the search clock shorter than half a period, which catches a gate without its latch |
| restart | START taken low at any point gives the reset state at once, and the next search is complete |

The runs are every code from 0 to 63 with the reference halfway between that code's current and
the next one's, a reference below code 0, 16 random references from 2 to 8.6 uA with offsets of
-0.3 to 0.3 uA (fixed seed), offsets of plus and minus 0.45 of a code at codes 8, 24, 40 and 56,
START taken low 10 ns after rising edges 1, 4, ... 58 (through the synchroniser, every bit, the
verify step and the edge that raises DONE), and two 5 ns START pulses. Every search after the first
also starts by taking START low after the previous search's DONE. Each condition counts as one test. The
bench prints `tests` and `failures` and lists each failure on a `FAIL` line.

## Reset test

`benches/logic/reset_bench.sv` holds START low from time zero, as the bench sources do, and lets
the clock run. The outputs are unknown until the first rising CLK edge applies the reset through
the synchroniser (see the calibration note, Co-simulation harness), so sampling starts there. Every
output bit (code[5:0], DONE, REN, CEN) is sampled 1 ns after each rising and falling edge for 4
cycles with START low and for 80 cycles after START rises, through the search and well past DONE.
The bench prints the number of output bits that were ever X or Z as `unknown_outputs`, and names
each on an `UNKNOWN` line.

## Flow

`lysdelta.flow` copies flow/config.mk, flow/constraint.sdc, flow/make_tracks.tcl,
flow/fastroute.tcl and the RTL into its run folder, runs the stock OpenROAD-flow-scripts in
`$FLOW_HOME` (platform ihp-sg13g2) on one thread to the final report and the kit's KLayout DRC, and
then reads the results:

| Figure | Source |
|---|---|
| route_violations | detailed routing's count after its last iteration (5_2_route.log) |
| kit_drc_violations | markers of the platform's KLayout deck (sg13g2_minimal) on the final GDS, less the chip-level density rules |
| antenna_violations | `check_antennas` on 6_final.odb, nets plus pins |
| violations | the sum of the three above |
| setup_slack_ns, hold_slack_ns | the lower of the slow and fast values, each from OpenSTA with one corner loaded |
| gate_failures, gate_unknown_outputs | the testbench and the reset test on the routed netlist (6_final.v) with the kit's cell models, without delays |

The timing of each corner is a separate OpenSTA run (flow/sta.tcl) on the routed netlist and the
flow's OpenRCX extraction, with the project's constraints and propagated clocks. It fails when
`check_setup` reports anything (an unclocked register, an unconstrained endpoint, a missing delay)
or when a slack is not a number.

| Setting | Value | Reason |
|---|---|---|
| clock | 40 ns (25 MHz), 0.2 ns uncertainty | the CLK pin |
| derate | 0.95 early, 1.05 late, on cells and wires, in the SDC | the specification's 5% derate, so the flow's repair sees it too |
| cmp input delay | 30 ns max, 0 min | the comparator's latch passes its decision after P1E falls, 1.4 ns after CLK falls |
| output delay | 20 ns max, 0 min | CEN must be settled before QCLK rises on the falling CLK edge |
| START | false path | it is asynchronous and reaches the search only through the synchroniser, whose recovery and removal paths are timed |
| CORNERS | slow fast, with SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C) | the flow repairs both corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns | margin against the one-corner sign-off timing |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | routing time |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells beside routed cells break the kit's rules |
| CORE_UTILIZATION, PLACE_DENSITY | 20%, 0.60 | room for the hold buffers in a 115 um square die |

The latch and AND gate of the clock gate are synthesised as they are written, a negative latch
(sg13g2_dllrq_1) and an and2 cell, because the platform lists its clock-gating cells as don't-use.
OpenSTA times the AND gate as a clock gate (setup and hold of the latched enable against CLK), and
the clock tree builder gives the gated clock a tree of its own behind the gate.

The kit's deck also reports the global density and coverage rules (AFil, GFil, M1 to M5 j/k and
Fil h/k, TM1 and TM2 c/d), one marker each for the whole 115 um block. These rules hold for a whole
chip and are left to the chip's fill, so they are printed as `density_markers` and not counted.

## Planted fault

tests/faults/search_cleared_on_wrong_sense.patch clears the bit under test when cmp is low, the
wrong sense. The `[[fault]]` entry rebuilds the RTL with `make rtl` and expects the logic_bench row
to fail. With the patch applied to a copy of the project and `make rtl` run there, the logic bench
read 111 failures in 1501 tests: each of the 111 searches that run to DONE ended on a wrong code.

## Results

From `signoff sim signoff/lysdelta.toml logic --corner tt` and
`signoff sim signoff/lysdelta.toml flow --corner tt`, both at commit 6f7b650:

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 0 of 1501 tests | at most 0 |
| logic.unknown_outputs | 0 over 168 samples | at most 0 |
| flow.violations | 0 (routing 0, kit DRC 0, antenna 0), with 15 density markers not counted | at most 0 |
| flow.setup_slack_ns | 6.5446 at slow (8.4232 at fast) | at least 0 |
| flow.hold_slack_ns | 0.2459 at fast (0.8571 at slow) | at least 0 |
| flow.gate_failures, flow.gate_unknown_outputs | 0 of 1501 tests, 0 | no row |

The worst setup path is cmp into a code register at slow, where the hold buffers that the flow put
on cmp for its zero minimum delay add about 3 ns. The routed block holds 17 sequential cells, 47
logic cells, 12 clock buffers and inverters and 50 buffers from timing repair, 2,119 um2 of cells in
a core of 5,988 um2. The logic bench took 4.8 s of CPU time and the flow 96 s (79 s user, 17 s
system, 92 s of wall time on one thread), both read with `/usr/bin/time -v` on the signoff command.

The extraction uses the platform's one set of OpenRCX rules at both library corners, so the wire
delays are not cornered apart from the derate. The routed netlist is simulated without delays (no
SDF), so its run checks the mapping, the reset values and the clock gate's function, and leaves
timing to OpenSTA. Icarus prints a 'sorry' line for each edge-sensitive ifnone path of the cell
models, which it does not support and which the run without delays does not need.
