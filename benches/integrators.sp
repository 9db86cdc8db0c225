lysdelta integrator gain and step response in held integrate phases

* The quantizer output is replaced by a bench decision, so that each stage is held near its auto-zeroed point.
* The charge of every output step comes from the local supply and moves the trip point, so the gain is taken
* from a fit of G against OUT and VDDL rather than from one step.
.param vin_level=0.3
.param n_hold=71
.param n_free=97
.param v_step=0.3

.include $ROOT/benches/sources.inc
.include $ROOT/spice/lysdelta_trim.spice

* the other blocks, for a configuration that lists integrator1 alone
.include $ROOT/build/xschem/clockgen.spice
.include $ROOT/build/xschem/integrator2.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/refcomparator.spice
.include $ROOT/build/xschem/replica.spice

* timing of the holds
* Each hold starts and ends while the bench clock already sits at the held level, so no edge is cut.
.param t_hold2={t_ramp+n_hold/fclk+5n}
.param t_free={t_hold2+n_free/fclk}
.param t_hold1={t_free+3.5/fclk}
.param t_d_high={t_hold2+100n}
.param t_square2={t_hold2+1.1u}
.param t_square1={t_hold1+200n}
.param t_ramp_ref=300n
.param t_flat=60n
.param i_step={v_step/50}
.csparam t_stop={t_square1+2.7u}
.csparam t_cycle={1/fclk}
.csparam v_half={vdd/2}
.csparam t_sq2={t_square2}
.csparam t_sq1={t_square1}
.csparam t_hd2={t_hold2}
.csparam t_seg={t_ramp_ref+t_flat}

* held clock, behind the same 100 ohm as the shared source
bclk_hold clk_hold_src 0 v=time < {t_hold2} ? v(clk_src) : (time < {t_free} ? {vdd} : (time < {t_hold1} ? v(clk_src) : 0))
rclk_hold clk_hold_src clk_held 100

* reference square waves and fast steps, pulling the references down through their 50 ohm
.param a2={t_square2}
.param a1={t_square1}
.param r={t_ramp_ref}
.param s={t_ramp_ref+t_flat}
istep_p refp 0 pwl(0 0
+ {a2} 0 {a2+r} {i_step} {a2+s} {i_step} {a2+s+r} 0 {a2+2*s} 0 {a2+2*s+r} {i_step} {a2+3*s} {i_step} {a2+3*s+r} 0
+ {a2+4*s} 0 {a2+4*s+r} {i_step} {a2+5*s} {i_step} {a2+5*s+r} 0 {a2+6*s+40n} 0 {a2+6*s+41n} {i_step}
+ {a2+6*s+140n} {i_step} {a2+6*s+440n} 0
+ {a1} 0 {a1+r} {i_step} {a1+s} {i_step} {a1+s+r} 0 {a1+2*s} 0 {a1+2*s+r} {i_step} {a1+3*s} {i_step} {a1+3*s+r} 0
+ {a1+4*s} 0 {a1+4*s+r} {i_step} {a1+5*s} {i_step} {a1+5*s+r} 0 {a1+6*s+40n} 0 {a1+6*s+41n} {i_step})
istep_n refn 0 pwl(0 0
+ {a1} 0 {a1+r} {i_step} {a1+s} {i_step} {a1+s+r} 0 {a1+2*s} 0 {a1+2*s+r} {i_step} {a1+3*s} {i_step} {a1+3*s+r} 0
+ {a1+4*s} 0 {a1+4*s+r} {i_step} {a1+5*s} {i_step} {a1+5*s+r} 0 {a1+6*s+40n} 0 {a1+6*s+41n} {i_step})

* decision with real edges
* D high moves C_D2 from REFN to REFP inside the stage 2 hold, which brings stage 2 back near its trip point
* and lets REFP alone reach it there, with stage 1 in P1 left alone.
vd_src d_src 0 pwl(0 0 {t_d_high} 0 {t_d_high+0.2n} {vdd} {t_free-100n} {vdd} {t_free-99.8n} 0)
rd d_src d 100
vdb_src db_src 0 pwl(0 {vdd} {t_d_high} {vdd} {t_d_high+0.2n} 0 {t_free-100n} 0 {t_free-99.8n} {vdd})
rdb db_src db 100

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
save v(done) v(out1) v(g1) v(out2) v(g2) v(xi1.vddl) v(xi2.vddl)
tran 0.1n $&t_stop 0 1n

* write the waveforms and the timing for lysdelta.integrators
* Print at 15 digits, because the default of 6 rounds the bench times by up to 5 ps, which moves a sample
* on a slewing output by tens of microvolts.
set numdgt=15
wrdata integrators.dat v(done) v(out1) v(g1) v(out2) v(g2) v(xi1.vddl) v(xi2.vddl)
print t_cycle v_half t_hd2 t_sq1 t_sq2 t_seg > integrators.par
.endc

.end
