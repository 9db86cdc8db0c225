* lysdelta bench sources

* timing of the supply ramp and the start pin
.param t_ramp=1u
.param t_start={t_ramp+0.5u}

* supply ramp
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vground vss 0 0

* references behind 50 ohm, each with 20 fF of its own line
* Without the line's capacitance REFP is a stiff node behind the column's short tracks, and the decks
* that hold the search logic stopped with 'Timestep too small' at REFP near 3 us at slow.
vrefp_src refp_src 0 {vrefp}
rrefp refp_src refp 50
crefp refp 0 20f
vrefn_src refn_src 0 {vrefn}
rrefn refn_src refn 50
crefn refn 0 20f

* column input behind 5 kohm and 1 pF of column line
vin_src vin_src 0 {vin_level}
rvin vin_src vin 5k
cvin vin 0 1p

* clock with 0.2 ns edges behind 100 ohm
vclk_src clk_src 0 pulse(0 {vdd} {t_ramp} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
rclk clk_src clk 100

* reference current with 10 Mohm in parallel
iref_src 0 iref {iref}
riref iref 0 10meg

* start pin with 1 ns edges
vstart start 0 pwl(0 0 {t_start} 0 {t_start+1n} {vdd})

* output loads
cbs bs 0 20f
cdone done 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
