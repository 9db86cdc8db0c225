lysdelta first integrator settling for a 0.2 V step in a real P1 to P2 transition

* The quantizer output is replaced by a bench decision, so that the step has a set size and sign.
* With D low, each reset P2 before DONE leaves x1 = 0.1 V and the first free P2 steps OUT1 up by 0.2 V with Z at
* node A - x1. Inside that held P2, D goes high and VIN down, and the third P2 after the release steps OUT1 down
* by 0.2 V with Z at node A + x1. The settled output is the line through the held output at 60 ns and 100 ns,
* which takes out the slow drift of the local supply that a held phase adds.
.param vin_level=0.74
.param n_up=70
.param n_pause=4
.param n_down=3
.param v_down=0.246

.include $ROOT/benches/sources.inc
.include $ROOT/spice/lysdelta_trim.spice

* timing of the holds
* Each hold starts and ends while the bench clock is low, so no edge is cut.
.param t_up={t_ramp+(n_up+0.5)/fclk+5n}
.param t_release={t_up+n_pause/fclk}
.param t_down={t_release+n_down/fclk}
.param t_switch={t_up+130n}
.csparam t_stop={t_down+125n}
.csparam t_cycle={1/fclk}
.csparam v_half={vdd/2}
.csparam t_hold_up={t_up}
.csparam t_hold_down={t_down}

* held clock, behind the same 100 ohm as the shared source
bclk_hold clk_hold_src 0 v=time < {t_up} ? v(clk_src) : (time < {t_release} ? 0 : (time < {t_down} ? v(clk_src) : 0))
rclk_hold clk_hold_src clk_held 100

* decision with real edges, low for the step up and high for the step down
vd_src d_src 0 pwl(0 0 {t_switch} 0 {t_switch+0.2n} {vdd})
rd d_src d 100
vdb_src db_src 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+0.2n} 0)
rdb db_src db 100

* input moved down through its 5 kohm with the decision
iin_down vin 0 pwl(0 0 {t_switch} 0 {t_switch+1n} {v_down/5k})

* phases, search and both integrators
xclk vdd vss clk_held done cen p1 p1b p1e p1eb p2 p2b p2e p2eb cp1 cp1b cp2 cp2b qclk cclk clockgen
xtrim vdd vss clk_held start iref cclk cen done code5 code4 code3 code2 code1 code0 lysdelta_trim
xi1 vdd vss vin refp refn start code5 code4 code3 code2 code1 code0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb cp1 cp1b d db out1 g1 integrator1
xi2 vdd vss out1 refp refn start code5 code4 code3 code2 code1 code0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb cp2 cp2b d db out2 g2 integrator2

* quantizer as a load on stage 2 and on the phases
xq vdd vss out2 g2 qclk p1b bs bsb comparator
cbsb bsb 0 20f

.control
save v(done) v(p1) v(p2) v(out1)
tran 0.1n $&t_stop 0 0.2n

* write the waveforms and the timing for lysdelta.settling
* Print at 15 digits, because the default of 6 rounds the bench times by up to 5 ps, which moves a sample
* on a slewing output by tens of microvolts.
set numdgt=15
wrdata settling.dat v(done) v(p1) v(p2) v(out1)
print t_cycle v_half t_hold_up t_hold_down > settling.par
.endc

.end
