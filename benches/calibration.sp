lysdelta bias calibration with the replica, its comparator and the search logic

* run length and measurement windows
.param vin_level=0.45
.csparam t_stop={t_start+69/fclk}
.csparam t_cycle={1/fclk}
.csparam v_half={vdd/2}
.csparam i_target={iref}

.include $ROOT/benches/sources.inc
.include $ROOT/spice/lysdelta_trim.spice

* separate supply for the search so that its current can be read
* The ramp and level match vsupply, so the replica starts up as it does in the whole modulator.
vtrim vdd_trim 0 pwl(0 0 {t_ramp} {vdd})

* phase generator
xclk vdd vss clk done cen p1 p1b p1e p1eb p2 p2b p2e p2eb cp1 cp1b cp2 cp2b qclk cclk clockgen

* replica, comparator and logic
xtrim vdd_trim vss clk start iref cclk cen done code5 code4 code3 code2 code1 code0 lysdelta_trim

* phase loads in place of the integrators and the quantizer
cp1 p1 0 60f
cp1b p1b 0 60f
cp1e p1e 0 60f
cp1eb p1eb 0 60f
cp2 p2 0 60f
cp2b p2b 0 60f
cp2e p2e 0 60f
cp2eb p2eb 0 60f
ccp1 cp1 0 60f
ccp1b cp1b 0 60f
ccp2 cp2 0 60f
ccp2b cp2b 0 60f
cqclk qclk 0 60f

* tie off the bitstream load from the shared sources
* The quantizer is not in this bench, and the 20 fF alone would leave the node floating.
rbs bs 0 1meg

.control
save v(start) v(done) v(iref) i(vtrim) v(cen) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.1n $&t_stop 0 2n

* find the start and done edges
meas tran t_start_rise when v(start)=$&v_half rise=1
meas tran t_done_rise when v(done)=$&v_half rise=1
let cycles = (t_done_rise - t_start_rise)/t_cycle

* average the search supply in the quiet part of the last four verify cycles
* Each window runs from 0.6 to 0.9 of a cycle after a rising clock edge, inside P2, away from the charge
* that the clock edges draw from this supply. trim_idle_ua shows that charge as a mean after DONE.
let t_begin = t_done_rise - 3.4*t_cycle
let t_end = t_done_rise - 3.1*t_cycle
meas tran i_window1 avg i(vtrim) from=$&t_begin to=$&t_end
let t_begin = t_begin + t_cycle
let t_end = t_end + t_cycle
meas tran i_window2 avg i(vtrim) from=$&t_begin to=$&t_end
let t_begin = t_begin + t_cycle
let t_end = t_end + t_cycle
meas tran i_window3 avg i(vtrim) from=$&t_begin to=$&t_end
let t_begin = t_begin + t_cycle
let t_end = t_end + t_cycle
meas tran i_window4 avg i(vtrim) from=$&t_begin to=$&t_end
let i_verify = -(i_window1 + i_window2 + i_window3 + i_window4)/4

* check the idle supply, its leakage between edges and the reference pin after DONE
let t_idle_begin = t_done_rise + 2*t_cycle
let t_idle_end = t_idle_begin + 8*t_cycle
meas tran i_idle avg i(vtrim) from=$&t_idle_begin to=$&t_idle_end
let trim_idle_ua = -i_idle*1e6
meas tran iref_pin_v max v(iref) from=$&t_idle_begin to=$&t_stop
let t_begin = t_done_rise + 6.6*t_cycle
let t_end = t_done_rise + 6.9*t_cycle
meas tran i_leak avg i(vtrim) from=$&t_begin to=$&t_end
let trim_leak_ua = -i_leak*1e6

* take the leakage off the verify reading
* The comparator and the header's gate inverters leak about 0.03 uA at fast, which is not replica current.
let i_replica = i_verify + i_leak
let replica_current_ua = i_replica*1e6
let current_error_pct = abs(i_replica - i_target)/i_target*100

* read the final code
meas tran code5_v find v(code5) at=$&t_stop
meas tran code4_v find v(code4) at=$&t_stop
meas tran code3_v find v(code3) at=$&t_stop
meas tran code2_v find v(code2) at=$&t_stop
meas tran code1_v find v(code1) at=$&t_stop
meas tran code0_v find v(code0) at=$&t_stop
let trim_code = 32*(code5_v gt v_half) + 16*(code4_v gt v_half) + 8*(code3_v gt v_half) + 4*(code2_v gt v_half) + 2*(code1_v gt v_half) + (code0_v gt v_half)

echo "cycles = $&cycles"
echo "current_error_pct = $&current_error_pct"
echo "iref_pin_v = $&iref_pin_v"
echo "replica_current_ua = $&replica_current_ua"
echo "trim_idle_ua = $&trim_idle_ua"
echo "trim_leak_ua = $&trim_leak_ua"
echo "trim_code = $&trim_code"
.endc

.end
