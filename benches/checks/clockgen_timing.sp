* clock generator timing check
.include corner.inc
.include clockgen.spice
.include comparator.spice
.csparam vdd={vdd}

* supply and clock
vsupply vdd 0 {vdd}
vground vss 0 0
vclk_src clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 19.8n 40n)
rclk clk_src clk 100

* DONE rises after two cycles, CEN falls after four
vdone done 0 pwl(0 0 85n 0 86n {vdd})
vcen cen 0 pwl(0 {vdd} 165n {vdd} 166n 0)

xdut vdd vss clk done cen p1 p1b p1e p1eb p2 p2b p2e p2eb cp1 cp1b cp2 cp2b qclk cclk clockgen

* switch gates of both integrators plus wire
cp1 p1 0 70f
cp1b p1b 0 70f
cp1e p1e 0 70f
cp1eb p1eb 0 70f
cp2 p2 0 70f
cp2b p2b 0 70f
cp2e p2e 0 70f
cp2eb p2eb 0 70f
ccp1 cp1 0 20f
ccp1b cp1b 0 20f
ccp2 cp2 0 20f
ccp2b cp2b 0 20f

* one comparator on each strobe, on its own supply to keep its power out of the figure
vsupply_cmp vddc 0 {vdd}
vcmp_in cmp_in 0 0.4
xquant vddc vss cmp_in cmp_in qclk p1eb qout qoutb comparator
xrepl vddc vss cmp_in cmp_in cclk p1eb rout routb comparator

.tran 10p 215n 0 10p
.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(cp1) v(cp1b) v(cp2) v(cp2b) v(qclk) v(cclk) i(vsupply)

.control
run
let vmid = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd

* edges of one cycle with DONE high: CLK rises at 125 ns and falls at 145 ns
meas tran p1_rise when v(p1)=$&vmid rise=1 td=125n
meas tran p1_fall when v(p1)=$&vmid fall=1 td=145n
meas tran p1e_rise when v(p1e)=$&vmid rise=1 td=125n
meas tran p1e_fall when v(p1e)=$&vmid fall=1 td=145n
meas tran p2_rise when v(p2)=$&vmid rise=1 td=145n
meas tran p2_fall when v(p2)=$&vmid fall=1 td=165n
meas tran p2e_rise when v(p2e)=$&vmid rise=1 td=145n
meas tran p2e_fall when v(p2e)=$&vmid fall=1 td=165n
meas tran p2_fall_prev when v(p2)=$&vmid fall=1 td=125n
meas tran p2e_fall_prev when v(p2e)=$&vmid fall=1 td=125n
meas tran qclk_rise when v(qclk)=$&vmid rise=1 td=145n
meas tran qclk_fall when v(qclk)=$&vmid fall=1 td=145n

* complements: the crossing of each complement against its phase
meas tran p1b_fall when v(p1b)=$&vmid fall=1 td=125n
meas tran p1b_rise when v(p1b)=$&vmid rise=1 td=145n
meas tran p1eb_rise when v(p1eb)=$&vmid rise=1 td=145n
meas tran p2b_fall when v(p2b)=$&vmid fall=1 td=145n
meas tran p2eb_rise when v(p2eb)=$&vmid rise=1 td=165n

let width_p1_ns = (p1_fall - p1_rise) * 1e9
let width_p2_ns = (p2_fall - p2_rise) * 1e9
let width_p1e_ns = (p1e_fall - p1e_rise) * 1e9
let width_p2e_ns = (p2e_fall - p2e_rise) * 1e9

* gaps: last fall of one family to first rise of the other, and first fall to last rise
let gap12_min_ns = (min(p2_rise, p2e_rise) - max(p1_fall, p1e_fall)) * 1e9
let gap12_max_ns = (max(p2_rise, p2e_rise) - min(p1_fall, p1e_fall)) * 1e9
let gap21_min_ns = (min(p1_rise, p1e_rise) - max(p2_fall_prev, p2e_fall_prev)) * 1e9
let gap21_max_ns = (max(p1_rise, p1e_rise) - min(p2_fall_prev, p2e_fall_prev)) * 1e9
let lead_p1e_ns = (p1_fall - p1e_fall) * 1e9
let lead_p2e_ns = (p2_fall - p2e_fall) * 1e9
let qclk_lead_ns = (p1e_fall - qclk_rise) * 1e9
let qclk_fall_after_p2_ns = (qclk_fall - min(p2_rise, p2e_rise)) * 1e9
let skew_p1_ns = (p1b_fall - p1_rise) * 1e9
let skew_p1_fall_ns = (p1b_rise - p1_fall) * 1e9
let skew_p1e_ns = (p1eb_rise - p1e_fall) * 1e9
print width_p1_ns width_p2_ns width_p1e_ns width_p2e_ns
print gap12_min_ns gap12_max_ns gap21_min_ns gap21_max_ns
print lead_p1e_ns lead_p2e_ns qclk_lead_ns qclk_fall_after_p2_ns
print skew_p1_ns skew_p1_fall_ns skew_p1e_ns

* 10 to 90 percent edges at full load, worst of rise and fall over the outputs
* Each edge is timed from 0.6 ns before its mid-supply crossing, to skip the small ripple that the
* comparator clock input puts on CCLK right after it rises.
let edge_max_ns = 0
foreach net p1 p1b p1e p1eb p2 p2b p2e p2eb cp1 cp1b cp2 cp2b qclk cclk
  meas tran tr50 when v($net)=$&vmid rise=1 td=120n
  meas tran tf50 when v($net)=$&vmid fall=1 td=120n
  let trstart = tr50 - 0.6n
  let tfstart = tf50 - 0.6n
  meas tran tr10 when v($net)=$&vlo rise=1 td=$&trstart
  meas tran tr90 when v($net)=$&vhi rise=1 td=$&trstart
  meas tran tf90 when v($net)=$&vhi fall=1 td=$&tfstart
  meas tran tf10 when v($net)=$&vlo fall=1 td=$&tfstart
  let trise = (tr90 - tr10) * 1e9
  let tfall = (tf10 - tf90) * 1e9
  echo "edge $net rise $&trise fall $&tfall"
  if trise > edge_max_ns
    let edge_max_ns = trise
  end
  if tfall > edge_max_ns
    let edge_max_ns = tfall
  end
end
print edge_max_ns

* reset drives: CP1 high through P1 while DONE is low, P2E alone after
meas tran cp1_p1_done_low find v(cp1) at=55n
meas tran cp1_p1_done_high find v(cp1) at=135n
meas tran cp2_p2_done_low find v(cp2) at=75n
meas tran cp2_p2_done_high find v(cp2) at=115n
meas tran cclk_cen_high max v(cclk) from=145n to=155n
meas tran cclk_cen_low max v(cclk) from=185n to=195n

* supply power over four cycles
meas tran qsupply integ i(vsupply) from=45n to=205n
let power_uw = -qsupply * vdd / 160n * 1e6
print power_uw
.endc
.end
