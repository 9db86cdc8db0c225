# Test cases

Inputs of the measurement tests, written by the project.

| File | Origin |
|---|---|
| flow/sta_slow.log, flow/sta_fast.log, flow/antenna.log | `signoff sim signoff/lysdelta.toml flow --corner tt` at commit 22f0d25, as written |
| flow/route.log | the detailed routing log of the same run, with the run folder replaced by `$SIGNOFF_DIR` |
| flow/drc.lyrdb | the kit's KLayout DRC report of the same bench at commit ad80ffb |
| flow/drc_spacing.lyrdb | flow/drc.lyrdb with two markers added, an M2.b pair of multiplicity 2 and a V1.b pair |
| flow/sta_no_clock.log | flow/sta.tcl on the same routed block with every clock line removed from the constraints |
| flow/sta_garbled.log | flow/sta_slow.log with the letter O in place of a zero in the setup slack |
| flow/route_left_violations.log, flow/route_garbled.log, flow/antenna_violations.log | written for these tests in the tools' formats |
| logic/search_pass.log, logic/reset_pass.log | `signoff sim signoff/lysdelta.toml logic --corner tt` at commit 22f0d25 |
| logic/search_wrong_sense.log | the same bench with tests/faults/search_cleared_on_wrong_sense.patch applied |
| logic/reset_cen_not_reset.log | the reset test on the search RTL with the reset of cen deleted |
| logic/search_stopped.log, logic/search_fail_lines_lost.log, logic/reset_garbled.log | written for these tests in the benches' formats |
| logic/lysdelta_cal_unclosed.sv, logic/fatal_bench.sv | written for these tests, a source that does not compile and a bench that stops with $fatal |
| datasheet/lysdelta/report.json, datasheet/lysdelta/spec/values.csv, datasheet/integrator1/report.json, datasheet/integrator1/spec/values.csv | written for these tests in the form of signoff's reports, with figures of the CI run of commit cae6f5e; stretch rows stand as notes, as signoff writes them |
| capacitors/schematic_8p1.spice | the capacitor lines of integrator2 as xschem netlisted it at commit 2baad71, with the 8.1 um unit |
| capacitors/extracted_8p1.spice | the cap_cmim lines of `signoff extract signoff/integrator1.toml integrator1` at commit 2baad71 |
| capacitors/schematic_8p13.spice, capacitors/c2_three_units.spice, capacitors/garbled_width.spice, capacitors/c1_plates_exchanged.spice | written for these tests from capacitors/schematic_8p1.spice: the 8.13 um unit, then one C2 unit left out, a garbled width and C1's plates exchanged |
