* lysdelta bias search

* Keep the usual truncation-error tolerance in every deck that holds the search logic, because ngspice
* lowers it to 1 for a deck with XSPICE devices, which doubles the timepoints of every transistor.
.option xtrtol=7

.subckt lysdelta_trim VDD VSS CLK START IREF CCLK CEN DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* replica and its comparator
xrep VDD VSS IREF REN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VREP VREF replica
* The output latch follows REN, so it stops switching once DONE has powered the replica down.
xcmp VDD VSS VREP VREF CCLK REN CMP CMPB refcomparator

* pins into the logic
* The threshold is a fixed 0.6 V, which is 53% of the lowest supply (1.14 V) and 48% of the highest.
atrim_in [CLK START CMP] [clk_d start_d cmp_d] lysdelta_trim_in
.model lysdelta_trim_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* search logic in Icarus
* The vector order follows the module's port order, with code[5] first.
* The 0.2 ns delay stands for a standard cell flop's clock-to-output time.
atrim_cal [clk_d start_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d ren_d cen_d] lysdelta_trim_cal
.model lysdelta_trim_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lysdelta_cal.vvp"] delay=0.2n

* logic outputs onto the analog nets
atrim_out [code5_d code4_d code3_d code2_d code1_d code0_d done_d ren_d cen_d]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE REN CEN] lysdelta_trim_out
.model lysdelta_trim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

.ends lysdelta_trim
