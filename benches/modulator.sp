lysdelta whole modulator at a quarter of full scale

* input and run length
.param vin_fraction=0.25
.param vin_level={vrefn+vin_fraction*(vrefp-vrefn)}
.csparam t_stop={1.5u+380/fclk}

.include $ROOT/benches/sources.inc
.include $ROOT/spice/lysdelta_trim.spice
.include $ROOT/spice/lysdelta.spice

xdut vdd vss vin refp refn clk iref start bs done code5 code4 code3 code2 code1 code0 lysdelta

.control
save v(clk) v(bs) v(done) v(xdut.p2) i(vsupply) v(xdut.xi1.vddl) v(xdut.xi2.vddl) v(vdd)
tran 0.1n $&t_stop 0 1n
wrdata modulator.dat v(clk) v(bs) v(done) v(xdut.p2) i(vsupply) v(xdut.xi1.vddl) v(xdut.xi2.vddl) v(vdd)
.endc

.end
