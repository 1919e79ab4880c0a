comparator decision time at the overdrive vod, both directions

vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
vref vref_src 0 {vref}
rref vref_src VREF 1

xdut INP INN CLK EN OUT VDDA 0 comparator
xbias VCM VREF VDDA 0 vcm_bias

* inputs about the cell's own vcm through 100 ohm into the top plates
* sign: negative in cycle 0, positive in cycle 1, negative in cycle 2, changed on
* the rising edges so that every evaluation follows one of the opposite sign
vodp odp VCM pwl(0 {-vod/2} 31.25n {-vod/2} 32.25n {vod/2} 62.5n {vod/2} 63.5n {-vod/2})
vodn odn VCM pwl(0 {vod/2} 31.25n {vod/2} 32.25n {-vod/2} 62.5n {-vod/2} 63.5n {vod/2})
rinp odp INP 100
rinn odn INN 100
xcdacp INP 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1
xcdacn INN 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1

* 32 MHz, high in the first half of each cycle, edges centred on the cycle marks
vclk clk_src 0 pulse({vdd} 0 15.125n 1n 1n 14.625n 31.25n)
rclk clk_src CLK 200
ven en_src 0 {vdd}
ren en_src EN 200

* one logic input and the wire
cout OUT 0 10f

.control
tran 5p 100n
let half = v(VDDA)[0]/2
set half_v = $&half

meas tran t_clk_1 when v(CLK)=$half_v fall=2
meas tran t_out_rise when v(OUT)=$half_v rise=1 from=31.25n
meas tran t_clk_2 when v(CLK)=$half_v fall=3
meas tran t_out_fall when v(OUT)=$half_v fall=1 from=62.5n
let t_rise_ns = (t_out_rise - t_clk_1)*1e9
let t_fall_ns = (t_out_fall - t_clk_2)*1e9
print t_rise_ns
print t_fall_ns
let t_decide_ns = (t_rise_ns + t_fall_ns)/2 + abs(t_rise_ns - t_fall_ns)/2
print t_decide_ns

* highest and lowest voltage on the latch and output nodes, against VSSA and VDDA
let node_stress_v = 0
foreach node ln lp dip din q qb
  meas tran high_$node max v(xdut.$node)
  meas tran low_$node min v(xdut.$node)
  let node_stress_v = max(node_stress_v, max(high_$node, v(VDDA)[0] - low_$node))
end
print node_stress_v

* vdda charge of one evaluation cycle, 28 of them a microsecond
meas tran q_cycle integ i(vdda) from=31.25n to=62.5n
meas tran q_ref integ i(vref) from=31.25n to=62.5n
let idd_avg_ua = -28*q_cycle/1e-6*1e6
let iref_ua = -q_ref/31.25e-9*1e6
print idd_avg_ua iref_ua
.endc

.end
