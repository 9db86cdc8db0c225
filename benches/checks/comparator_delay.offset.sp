* comparator offset check, one mismatch sample
.include corner.inc
.include comparator.spice
.csparam vdd={vdd}

.param tper=10n
.param vstep=0.5m
.param vspan=15m
.param nstep=60
.csparam nstep={nstep}
.csparam vstep={vstep}

* supply and strobe
vsupply vdd 0 {vdd}
vground vss 0 0
vclk_src clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n {0.5*tper-0.2n} {tper})
rclk clk_src clk 100
vle le 0 {vdd}

* differential staircase from -15 mV to +15.5 mV in 0.5 mV steps, first at the low and then at the high common mode
vcm cm 0 pwl(0 {cm_lo} {(nstep+1)*tper+2.5n} {cm_lo} {(nstep+1)*tper+2.7n} {cm_hi})
vdiff diff 0 pwl(0 {-vspan} 7.5n {-vspan} {(nstep+1)*tper+7.5n} {-vspan+(nstep+1)*vstep}
+ {(nstep+1)*tper+7.7n} {-vspan} {(nstep+1)*tper+17.5n} {-vspan} {2*(nstep+1)*tper+17.5n} {-vspan+(nstep+1)*vstep})
* round to whole steps, which change only while the comparator is in reset
esp inp_src 0 vol='v(cm) + 0.5*floor(v(diff)/vstep+0.5)*vstep'
esn inn_src 0 vol='v(cm) - 0.5*floor(v(diff)/vstep+0.5)*vstep'
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut vdd vss inp inn clk le out outb comparator
cout out 0 30f
coutb outb 0 30f

.tran 20p {2*(nstep+1)*tper+20n} 0 20p
.save v(out) v(inp_src) v(inn_src)

.control
run
let vmid = vdd/2
let tper = 10n
let n = nstep + 1
let vdi = v(inp_src) - v(inn_src)
foreach index 0 1
  let t0 = 9.5n + $index*(n+1)*tper
  if $index = 0
    set cm = lo
  else
    set cm = hi
  end
  let k = 0
  let trip = 0
  while k < n
    let t = t0 + k*tper
    meas tran vo find v(out) at=$&t
    meas tran vi find vdi at=$&t
    if vo > vmid
      if trip = 0
        let trip = 1
        let offset = vi - 0.5*vstep
      end
    end
    let k = k + 1
  end
  if trip = 0
    echo "no trip point within the staircase at cm $cm"
    let offset = 1
  end
  let offset_mv = offset * 1e3
  echo "offset_cm{$cm}_mv = $&offset_mv"
end
.endc
.end
