phomlesar convert: two conversions of one DC input, the first after reset and the next
.include ../spice/phomlesar.spice
.include ../spice/phomlesar_cosim.spice

.param tclk=31.25n
.param treset={4.5*tclk}
.param tframe={6*tclk}

.csparam tclk_c={tclk}
.csparam tframe_c={tframe}

* supplies and reference
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vref vref_src 0 {vref}
rref vref_src vref 0.2

* input through 50 ohm about 0.7 V
vinp vinp_src 0 {0.7 + vdiff/2}
rinp vinp_src vinp 50
vinn vinn_src 0 {0.7 - vdiff/2}
rinn vinn_src vinn 50

* 32 MHz clock, high in the first half of a cycle
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50
* reset released on a falling clock edge
vrst rst_src 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
rrst rst_src rst_n 50

xdut vinp vinn vref vdda 0 clk rst_n DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 dvalid phomlesar_cosim

.control
save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvalid)
+ v(xdut.dsar9) v(xdut.dsar8) v(xdut.dsar7) v(xdut.dsar6) v(xdut.dsar5)
+ v(xdut.dsar4) v(xdut.dsar3) v(xdut.dsar2) v(xdut.dsar1) v(xdut.dsar0)
+ v(xdut.ones4) v(xdut.ones3) v(xdut.ones2) v(xdut.ones1) v(xdut.ones0)
+ v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.vcm) v(vdda_src)
let tstop = tframe_c + 65*tclk_c
tran 0.2n $&tstop

* results: DOUT and DVALID change on the rising edge after cycle 31
let tread_first = tframe_c + 32.5*tclk_c
let tread_second = tread_first + 32*tclk_c
foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran first_dout$bit find v(dout$bit) at=$&tread_first
  meas tran second_dout$bit find v(dout$bit) at=$&tread_second
end
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran first_dsar$bit find v(xdut.dsar$bit) at=$&tread_first
  meas tran second_dsar$bit find v(xdut.dsar$bit) at=$&tread_second
end
foreach bit 4 3 2 1 0
  meas tran first_ones$bit find v(xdut.ones$bit) at=$&tread_first
  meas tran second_ones$bit find v(xdut.ones$bit) at=$&tread_second
end
meas tran first_dvalid find v(dvalid) at=$&tread_first
meas tran second_dvalid find v(dvalid) at=$&tread_second
meas tran vdd_v find v(vdda_src) at=$&tread_first

* held common mode against VCM at rest, read after the top-plate switches open at cycle 2 and
* before SAMPLE falls at 2.5: the segments' turn-off charge then moves the floating bottom
* plates, and the top plates with them, until the drivers restore the plates at cycle 3
let thold_first = tframe_c + 2.45*tclk_c
let thold_second = thold_first + 32*tclk_c
let held = (v(xdut.xcore.topp) + v(xdut.xcore.topn))/2
meas tran vcm_rest find v(xdut.xcore.vcm) at=1n
meas tran held_first find held at=$&thold_first
meas tran held_second find held at=$&thold_second
let cm_first_mv = 1e3*(held_first - vcm_rest)
let cm_second_mv = 1e3*(held_second - vcm_rest)
let held_cm_mv = max(abs(cm_first_mv), abs(cm_second_mv))
print cm_first_mv cm_second_mv held_cm_mv
.endc
.end
