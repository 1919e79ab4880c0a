phomlesar steady: twelve conversions of one DC input in a row, the held common mode and code of each
.include ../spice/phomlesar.spice
.include ../spice/phomlesar_cosim.spice

.param tclk=31.25n
.param treset={4.5*tclk}
.param tframe={6*tclk}

.csparam tclk_c={tclk}
.csparam tframe_c={tframe}
.csparam vdd_c={vdd}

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
save v(dvalid) v(xdut.dsar9) v(xdut.dsar8) v(xdut.dsar7) v(xdut.dsar6) v(xdut.dsar5)
+ v(xdut.dsar4) v(xdut.dsar3) v(xdut.dsar2) v(xdut.dsar1) v(xdut.dsar0)
+ v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.vcm)
let tstop = tframe_c + 385*tclk_c
tran 0.2n $&tstop

let held = (v(xdut.xcore.topp) + v(xdut.xcore.topn))/2
let vhalf = vdd_c/2
meas tran vcm_rest find v(xdut.xcore.vcm) at=1n
let worst_cm_mv = 0
let code_spread = 0

* held common mode at cycle 2.45 and the SAR code after DVALID, frame by frame
foreach frame 1 2 3 4 5 6 7 8 9 10 11 12
  let thold = tframe_c + (32*($frame - 1) + 2.45)*tclk_c
  let tread = tframe_c + (32*$frame + 0.5)*tclk_c
  meas tran held_$frame find held at=$&thold
  meas tran valid_$frame find v(dvalid) at=$&tread
  let cm_mv_$frame = 1e3*(held_$frame - vcm_rest)
  let code_$frame = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran bit_$bit find v(xdut.dsar$bit) at=$&tread
    let code_$frame = code_$frame + 2^$bit*(bit_$bit gt vhalf)
  end
  print cm_mv_$frame code_$frame valid_$frame
  let worst_cm_mv = max(worst_cm_mv, abs(cm_mv_$frame))
  let code_spread = max(code_spread, abs(code_$frame - code_1))
end
print worst_cm_mv code_spread
.endc
.end
