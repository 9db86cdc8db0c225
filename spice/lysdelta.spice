* lysdelta top level

.subckt lysdelta VDD VSS VIN REFP REFN CLK IREF START BS DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* phases and switch drives
xclk VDD VSS CLK DONE CEN P1 P1B P1E P1EB P2 P2B P2E P2EB CP1 CP1B CP2 CP2B QCLK CCLK clockgen

* bias search: replica, its comparator and the search logic
xtrim VDD VSS CLK START IREF CCLK CEN DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 lysdelta_trim

* loop filter
xi1 VDD VSS VIN REFP REFN START CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CP1 CP1B BS DB OUT1 G1 integrator1
xi2 VDD VSS OUT1 REFP REFN START CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CP2 CP2B BS DB OUT2 G2 integrator2

* quantizer against stage 2's own trip point
* The decision drives both DACs and the BS pin as one net.
* Its output latch opens on the late P1's fall, so that D never moves while stage 1's auto-zero switch and
* stage 2's DAC plate switch are still closed. On P1E's fall the previous decision reached stage 1's state.
xq VDD VSS OUT2 G2 QCLK P1B BS DB comparator

.ends lysdelta
