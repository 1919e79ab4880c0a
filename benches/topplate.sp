phomlesar topplate: on-resistance of the top-plate switches at the comparator's own VCM
.include ../spice/routes.spice
.param tclk=31.25n
.param itest=20u

* supplies and reference
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vref vref_src 0 {vref}
rref vref_src vref 0.2

* bottom plates at the input common mode, then a 0.1 V antiphase step with the top plates
* open, which moves the two sides apart as a conversion does
vbottomp bottomp_src 0 pwl(0 0.7 {6*tclk} 0.7 {6*tclk + 1n} 0.75)
rbottomp bottomp_src bottomp 10
vbottomn bottomn_src 0 pwl(0 0.7 {6*tclk} 0.7 {6*tclk + 1n} 0.65)
rbottomn bottomn_src bottomn 10

* TPS high from the operating point, as in reset, so the top plates start at VCM; then low for
* half a cycle to charge the gate doubler, high as in tracking, and low again for the gain
vtps tps_src 0 pwl(0 {vdd} {tclk} {vdd} {tclk + 1n} 0 {1.5*tclk} 0 {1.5*tclk + 1n} {vdd}
+ {5.5*tclk} {vdd} {5.5*tclk + 1n} 0)
rtps tps_src tps 50

* comparator idle, so VCM comes from its own replica
vclk clk_src 0 {vdd}
rclk clk_src clk 50
rcmpen cmp_en 0 50

xdac topp topn
+ bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp
+ bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn
+ tps vcm vdda 0 cdac
xtop topp topn 0 top_routes
xcomp topn topp clk cmp_en out vdda 0 comparator
xbias vcm vref vdda 0 vcm_bias

* equal and opposite test currents, so none flows into the VCM node
itestp 0 topp pwl(0 0 {3*tclk} 0 {3*tclk + 1n} {itest} {5*tclk} {itest} {5*tclk + 1n} 0)
itestn topn 0 pwl(0 0 {3*tclk} 0 {3*tclk + 1n} {itest} {5*tclk} {itest} {5*tclk + 1n} 0)

.save v(topp) v(topn) v(vcm) v(xdac.tg)
.tran 0.1n {7*tclk}
.meas tran dv_p_before find par('v(topp) - v(vcm)') at={3*tclk}
.meas tran dv_n_before find par('v(vcm) - v(topn)') at={3*tclk}
.meas tran dv_p find par('v(topp) - v(vcm)') at={5*tclk}
.meas tran dv_n find par('v(vcm) - v(topn)') at={5*tclk}
.meas tran vcm_v find v(vcm) at={5*tclk}
.meas tran tg_v find v(xdac.tg) at={5*tclk}
.meas tran r_p_ohm param='(dv_p - dv_p_before)/itest'
.meas tran r_n_ohm param='(dv_n - dv_n_before)/itest'
.meas tran tps_ohm param='max(r_p_ohm, r_n_ohm)'

* differential top-plate gain from the antiphase step on the open top plates. the capacitance
* between TOPP and TOPN counts twice here, and not at all in a common-mode step
.meas tran top_p_before find v(topp) at={6*tclk}
.meas tran top_n_before find v(topn) at={6*tclk}
.meas tran top_p_after find v(topp) at={7*tclk}
.meas tran top_n_after find v(topn) at={7*tclk}
.meas tran top_gain param='((top_p_after - top_p_before) - (top_n_after - top_n_before))/0.1'
.end
