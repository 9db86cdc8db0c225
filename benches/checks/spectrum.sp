lysdelta whole modulator with a -6 dBFS tone for the transistor spectrum

* input and run length
* The tone is set in the control section, so that the shared sources stay as every bench has them.
.param vin_fraction=0.5
.param vin_level={vrefn+vin_fraction*(vrefp-vrefn)}
.param tone_amplitude={0.25*(vrefp-vrefn)}
.param tone_periods=2
.param record_cycles=2048
.csparam tone_amplitude={tone_amplitude}
.csparam tone_frequency={tone_periods*fclk/record_cycles}
.csparam vin_level={vin_level}
.csparam t_stop={1.5u+(200+record_cycles+48)/fclk}

.include $ROOT/benches/sources.inc
.include $ROOT/spice/lysdelta_trim.spice
.include $ROOT/spice/lysdelta.spice

xdut vdd vss vin refp refn clk iref start bs done code5 code4 code3 code2 code1 code0 lysdelta

.control
alter @vin_src[sin] = [ $&vin_level $&tone_amplitude $&tone_frequency ]
save v(clk) v(bs) v(done) v(xdut.p2) v(xdut.xi1.vddl) v(xdut.xi2.vddl) v(vdd) v(vin_src)
tran 0.1n $&t_stop 0 1n
wrdata spectrum.dat v(clk) v(bs) v(done) v(xdut.p2) v(xdut.xi1.vddl) v(xdut.xi2.vddl) v(vdd) v(vin_src)
.endc

.end
