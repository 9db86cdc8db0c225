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
xtrim vdd vss clk_held start iref cclk p1eb cen done code5 code4 code3 code2 code1 code0 lysdelta_trim
xi1 vdd vss vin refp refn start code5 code4 code3 code2 code1 code0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb cp1 cp1b d db out1 g1 integrator1
xi2 vdd vss out1 refp refn start code5 code4 code3 code2 code1 code0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb cp2 cp2b d db out2 g2 integrator2

* quantizer as a load on stage 2 and on the phases
xq vdd vss out2 g2 qclk p1eb bs bsb comparator
cbsb bsb 0 20f

.control
save v(done) v(out1) v(g1) v(out2) v(g2) v(xi1.vddl) v(xi2.vddl)
tran 0.1n $&t_stop 0 1n
let valid = 1

* check that both holds come after DONE
meas tran t_done when v(done)=$&v_half rise=1
let cycles_to_hold = (t_hd2 - t_done)/t_cycle
echo "DONE at $&t_done s, first hold $&cycles_to_hold cycles later"
if cycles_to_hold < 0.5
  echo "DONE came too late for the first hold"
  let valid = 0
end

* fit each stage over the ends of the seven flat segments
foreach stage 2 1
  if $stage = 2
    set out_node = out2
    set g_node = g2
    set vddl_node = xi2.vddl
    let t_sq = t_sq2
  else
    set out_node = out1
    set g_node = g1
    set vddl_node = xi1.vddl
    let t_sq = t_sq1
  end
  let o = vector(7)
  let g = vector(7)
  let l = vector(7)
  foreach k 0 1 2 3 4 5 6
    let t_k = t_sq + $k*t_seg - 1n
    meas tran o_k find v($out_node) at=$&t_k
    meas tran g_k find v($g_node) at=$&t_k
    meas tran l_k find v($vddl_node) at=$&t_k
    let o[$k] = o_k
    let g[$k] = g_k
    let l[$k] = l_k
  end
  let o = o - mean(o)
  let g = g - mean(g)
  let l = l - mean(l)
  let soo = mean(o*o)
  let sol = mean(o*l)
  let sll = mean(l*l)
  let sog = mean(o*g)
  let slg = mean(l*g)
  let det = soo*sll - sol*sol
  let slope_out = (sog*sll - sol*slg)/det
  let slope_vddl = (soo*slg - sol*sog)/det
  let gain_db = -20*log10(abs(slope_out))
  let swing_mv = 1000*(vecmax(o) - vecmin(o))
  echo "stage $stage: OUT swing $&swing_mv mV, dG/dOUT $&slope_out, dG/dVDDL $&slope_vddl"

  * read the operating point against the auto-zeroed level
  let t_op = t_sq - 1n
  meas tran op_out find v($out_node) at=$&t_op
  meas tran op_g find v($g_node) at=$&t_op
  let op_offset_mv = 1000*(op_out - op_g)
  echo "stage $stage: OUT - G before the square wave $&op_offset_mv mV"

  * take the overshoot of the fast step beyond its final value
  let t_f = t_sq + 6*t_seg + 40n
  let t_f0 = t_f - 1n
  let t_f1 = t_f + 0.5n
  let t_f60 = t_f + 60n
  meas tran f_start find v($out_node) at=$&t_f0
  meas tran f_end find v($out_node) at=$&t_f60
  meas tran f_max max v($out_node) from=$&t_f1 to=$&t_f60
  meas tran f_min min v($out_node) from=$&t_f1 to=$&t_f60
  let f_step = f_end - f_start
  if f_step > 0
    let overshoot_pct = 100*(f_max - f_end)/f_step
  else
    let overshoot_pct = 100*(f_end - f_min)/(-f_step)
  end
  if overshoot_pct < 0
    let overshoot_pct = 0
  end
  if $stage = 1
    let gain1_db = gain_db
    let overshoot1_pct = overshoot_pct
    let trip_vddl1 = slope_vddl
    let offset1_mv = op_offset_mv
  else
    let gain2_db = gain_db
    let overshoot2_pct = overshoot_pct
    let trip_vddl2 = slope_vddl
    let offset2_mv = op_offset_mv
  end
end

* print the figures only from a valid run
if valid = 1
  echo "gain1_db = $&gain1_db"
  echo "gain2_db = $&gain2_db"
  echo "overshoot1_pct = $&overshoot1_pct"
  echo "overshoot2_pct = $&overshoot2_pct"
  echo "trip_vddl1 = $&trip_vddl1"
  echo "trip_vddl2 = $&trip_vddl2"
  echo "op_offset1_mv = $&offset1_mv"
  echo "op_offset2_mv = $&offset2_mv"
end
.endc

.end
