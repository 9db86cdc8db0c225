* comparator delay and kickback check
.include corner.inc
.include comparator.spice

.param tper=40n
.param vd=1m
.param rin=10k
.param cin=0.5p
.csparam vdd={vdd}
.csparam rin={rin}
.csparam cin={cin}

* supply and strobe
vsupply vdd 0 {vdd}
vground vss 0 0
vclk_src clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n {0.5*tper-0.2n} {tper})
rclk clk_src clk 100
* LE transparent, then low from 240 ns until 1.5 ns after the last strobe
vle le 0 pwl(0 {vdd} 240n {vdd} 240.2n 0 246.5n 0 246.7n {vdd})

* inputs: set OUT low, then +1 mV and -1 mV at the low common mode, one cycle to settle at the high one, then +1 mV, -1 mV
* and +1 mV once more with LE low through the strobe
vinp_src inp_src 0 pwl(0 {cm_lo-vd/2} 25n {cm_lo-vd/2} 25.2n {cm_lo+vd/2} 65n {cm_lo+vd/2} 65.2n {cm_lo-vd/2}
+ 105n {cm_lo-vd/2} 105.2n {cm_hi-vd/2} 145n {cm_hi-vd/2} 145.2n {cm_hi+vd/2} 185n {cm_hi+vd/2} 185.2n {cm_hi-vd/2}
+ 225n {cm_hi-vd/2} 225.2n {cm_hi+vd/2})
vinn_src inn_src 0 pwl(0 {cm_lo+vd/2} 25n {cm_lo+vd/2} 25.2n {cm_lo-vd/2} 65n {cm_lo-vd/2} 65.2n {cm_lo+vd/2}
+ 105n {cm_lo+vd/2} 105.2n {cm_hi+vd/2} 145n {cm_hi+vd/2} 145.2n {cm_hi-vd/2} 185n {cm_hi-vd/2} 185.2n {cm_hi+vd/2}
+ 225n {cm_hi+vd/2} 225.2n {cm_hi-vd/2})
rinp inp_src inp {rin}
rinn inn_src inn {rin}
cinp inp 0 {cin}
cinn inn 0 {cin}

* device under test with the D and DB switch gates as load
xdut vdd vss inp inn clk le out outb comparator
cout out 0 30f
coutb outb 0 30f

.tran 5p 260n 0 5p
.save v(clk) v(le) v(out) v(outb) v(inp) v(inn) v(inp_src) v(inn_src) i(vsupply)

.control
run
let vmid = vdd/2

* strobe to the rising output, 1 mV, both directions at both common-mode ends
meas tran delay_rise_cmlo_ps trig v(clk) val=$&vmid rise=2 targ v(out) val=$&vmid td=44n rise=1
meas tran delay_fall_cmlo_ps trig v(clk) val=$&vmid rise=3 targ v(outb) val=$&vmid td=84n rise=1
meas tran delay_rise_cmhi_ps trig v(clk) val=$&vmid rise=5 targ v(out) val=$&vmid td=164n rise=1
meas tran delay_fall_cmhi_ps trig v(clk) val=$&vmid rise=6 targ v(outb) val=$&vmid td=204n rise=1

* output held while LE is low, then passed
meas tran out_before_le_v max v(out) from=245n to=246.5n
meas tran le_to_out_ps trig v(le) val=$&vmid rise=1 td=241n targ v(out) val=$&vmid rise=1 td=241n

* charge into each input from its capacitor and source resistor, 1.1 ns after the strobe (the earliest P1E fall) and at the end of evaluation
let iinp = (v(inp) - v(inp_src)) / rin
let iinn = (v(inn) - v(inn_src)) / rin
meas tran v0 find v(inp) at=44.5n
meas tran v1 find v(inp) at=46.1n
meas tran q1 integ iinp from=44.5n to=46.1n
let kick_inp_lead_cmlo_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inn) at=44.5n
meas tran v1 find v(inn) at=46.1n
meas tran q1 integ iinn from=44.5n to=46.1n
let kick_inn_lead_cmlo_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inp) at=44.5n
meas tran v1 find v(inp) at=64.5n
meas tran q1 integ iinp from=44.5n to=64.5n
let kick_inp_end_cmlo_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inn) at=44.5n
meas tran v1 find v(inn) at=64.5n
meas tran q1 integ iinn from=44.5n to=64.5n
let kick_inn_end_cmlo_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inp) at=164.5n
meas tran v1 find v(inp) at=166.1n
meas tran q1 integ iinp from=164.5n to=166.1n
let kick_inp_lead_cmhi_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inn) at=164.5n
meas tran v1 find v(inn) at=166.1n
meas tran q1 integ iinn from=164.5n to=166.1n
let kick_inn_lead_cmhi_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inp) at=164.5n
meas tran v1 find v(inp) at=184.5n
meas tran q1 integ iinp from=164.5n to=184.5n
let kick_inp_end_cmhi_fc = (cin * (v1 - v0) + q1) * 1e15
meas tran v0 find v(inn) at=164.5n
meas tran v1 find v(inn) at=184.5n
meas tran q1 integ iinn from=164.5n to=184.5n
let kick_inn_end_cmhi_fc = (cin * (v1 - v0) + q1) * 1e15
print kick_inp_lead_cmlo_fc kick_inn_lead_cmlo_fc kick_inp_end_cmlo_fc kick_inn_end_cmlo_fc
print kick_inp_lead_cmhi_fc kick_inn_lead_cmhi_fc kick_inp_end_cmhi_fc kick_inn_end_cmhi_fc

* supply charge over the last four cycles, for the power figure
meas tran qsupply integ i(vsupply) from=70n to=230n
let power_uw = -qsupply * vdd / 160n * 1e6
meas tran idle_na avg i(vsupply) from=220n to=224n
let idle_current_na = -idle_na * 1e9

let delay_rise_cmlo_ps = delay_rise_cmlo_ps * 1e12
let delay_fall_cmlo_ps = delay_fall_cmlo_ps * 1e12
let delay_rise_cmhi_ps = delay_rise_cmhi_ps * 1e12
let delay_fall_cmhi_ps = delay_fall_cmhi_ps * 1e12
let le_to_out_ps = le_to_out_ps * 1e12
print delay_rise_cmlo_ps delay_fall_cmlo_ps delay_rise_cmhi_ps delay_fall_cmhi_ps
print le_to_out_ps out_before_le_v
print power_uw idle_current_na
.endc
.end
