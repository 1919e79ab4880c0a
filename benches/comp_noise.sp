comparator input-referred noise over the integration window

* ngspice has no periodic noise analysis, so sigma is an estimate: the .noise
* input-referred density at the latch's balance point, weighted by sinc^2(pi f T)
* over the integration window T that a transient at the same corner measures.

* operating point: en high, clk low, both inputs at the cell's own vcm. the latch
* then sits at its balance point with the input pair saturated at the same gate
* drive as during integration, so its gm and noise are those of integration. the
* latch devices are on here as well and add about a sixth of the variance, which
* is kept.

* window: from clkc rising through vdd/2 to the output common mode reaching 90 %
* of its fall to the balance level, where the cross-coupled pmos carry the
* current and regeneration takes over. noise below 1 MHz is slower than one
* conversion and common to all 18 repeats, so it is left out of sigma and
* printed on its own as slow_sigma.

* check at tt: gm = 49 uS per input device at 6.2 uA and T = 1.29 ns on the
* extracted core give sqrt(4kT*gamma/(gm*T)) = 0.42 mV for gamma = 2/3. the kit's
* short-channel excess noise, the pair's flicker noise above 1 MHz and the latch
* bring the estimate to 0.97 mV.

.options sparse

vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
vref vref_src 0 {vref}
rref vref_src VREF 1

xdut INP INN CLK EN OUT VDDA 0 comparator
xbias VCM VREF VDDA 0 vcm_bias

* top plates: 15.4 pF each, held by the open top-plate switches
rswp VCM topp 10meg
rswn VCM topn 10meg
xcdacp topp 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1
xcdacn topn 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1
* inputs at the comparator's own offset, so the latch sits at its balance point. The offset is
* zero without mismatch, and the model sets it from its search at each mismatch sample.
.param offset_in=0
vinp INP topp dc {offset_in/2} ac 1
vinn INN topn dc {-offset_in/2}

* clk low at the operating point, one reset and evaluation in the transient
vclk clk_src 0 dc 0 pulse({vdd} 0 20n 1n 1n 14.625n 31.25n)
rclk clk_src CLK 200
ven en_src 0 {vdd}
ren en_src EN 200

cout OUT 0 10f

* the extracted netlist lists the mirrored devices' source and drain the other way round,
* and its operating point then falls into a latched state unless it starts near the balance
.nodeset v(xdut.ln)=1 v(xdut.lp)=1 v(xdut.dip)=0.5 v(xdut.din)=0.5

.control
op
let vbal = (v(xdut.ln) + v(xdut.lp))/2
let vend = vbal + 0.1*(v(VDDA) - vbal)
let half = v(VDDA)/2
let vcm_v = v(VCM)
print vcm_v
set vend_v = $&vend
set half_v = $&half

tran 5p 40n
let cm = (v(xdut.ln) + v(xdut.lp))/2
meas tran t_clkc when v(xdut.clkc)=$half_v rise=1
meas tran t_end when cm=$vend_v fall=1
let window_ns = (t_end - t_clkc)*1e9
print window_ns
set end_s = $&t_end
set start_s = $&t_clkc

noise v(xdut.ln, xdut.lp) vinp dec 50 1e6 1e11
setplot noise1
let t_win = $end_s - $start_s
let x = pi*frequency*t_win
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2
let variance = integ(density*weight)
let sigma_mv = 1e3*sqrt(variance[length(variance) - 1])
let density_100mhz_nv = 1e9*inoise_spectrum[100]
print sigma_mv density_100mhz_nv

* noise from fs/N (1 MS/s over a 4096-point record) to 1 MHz, drawn once a conversion by the model
noise v(xdut.ln, xdut.lp) vinp dec 20 244.140625 1e6
setplot noise3
let slow_variance = integ(inoise_spectrum^2)
let slow_sigma_mv = 1e3*sqrt(slow_variance[length(slow_variance) - 1])
print slow_sigma_mv
.endc

.end
