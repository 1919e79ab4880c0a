phomlesar psrr: a code clean, then under supply ripple at three phases, each of both polarities
.include ../spice/phomlesar.spice
.include ../spice/phomlesar_cosim.spice

.param vdiff={5.75*2*vref/1024}
.param tclk=31.25n
.param treset={4.5*tclk}
.param tframe={6*tclk}
.param tramp=2n
.param thalf={1/(2*fripple)}

* ripple phases, each the first edge's start after its frame's start
* At tt CLKC rises 1.2 ns after the source's falling edge at c + 0.5 (1.7 ns at ss_cold), so
* the evaluation edges start there, as integration starts. TPS falls at the CDAC 0.75 ns after
* the source's rising edge at cycle 2, and TG 2.1 ns after it, so the sampling edge starts 1 ns
* before TPS falls.
.param tevaluation=1.2n
.param tsampling=-0.25n
.param edge_cycle3={3.5*tclk + tevaluation}
.param edge_cycle4={4.5*tclk + tevaluation}
.param edge_sampling={2*tclk + tsampling}

.csparam tclk_c={tclk}
.csparam tframe_c={tframe}

* one frame of ripple, 0 outside it
* The level steps from 0 at cycle 31.25 of the frame before and back to 0 at cycle 31.25 of
* its own frame, while the drivers are off and the comparator is idle. The next frame steps in
* at the same instant, so the two ramps add to one step of VDDA.
.subckt ripple_frame minus plus start=0 edge=0 polarity=1
.param level={polarity*vripple/2}
.param tstep={start - 0.75*tclk}
.param tfirst={start + edge}
vframe plus minus pwl(0 0 {tstep} 0 {tstep + tramp} {-level}
+ {tfirst} {-level} {tfirst + tramp} {level}
+ {tfirst + thalf} {level} {tfirst + thalf + tramp} {-level}
+ {tfirst + 2*thalf} {-level} {tfirst + 2*thalf + tramp} {level}
+ {tfirst + 3*thalf} {level} {tfirst + 3*thalf + tramp} {-level}
+ {tstep + 32*tclk} {-level} {tstep + 32*tclk + tramp} 0)
.ends ripple_frame

* supplies and reference
* frame 0 clean, then frames 1 to 6 as the post's ripple frames, first edge rising then falling
vdda vdda_dc 0 {vdd}
xframe1 vdda_dc vdda_1 ripple_frame start={tframe + 32*tclk} edge={edge_cycle3} polarity=1
xframe2 vdda_1 vdda_2 ripple_frame start={tframe + 64*tclk} edge={edge_cycle3} polarity=-1
xframe3 vdda_2 vdda_3 ripple_frame start={tframe + 96*tclk} edge={edge_cycle4} polarity=1
xframe4 vdda_3 vdda_4 ripple_frame start={tframe + 128*tclk} edge={edge_cycle4} polarity=-1
xframe5 vdda_4 vdda_5 ripple_frame start={tframe + 160*tclk} edge={edge_sampling} polarity=1
xframe6 vdda_5 vdda_src ripple_frame start={tframe + 192*tclk} edge={edge_sampling} polarity=-1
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
let tstop = tframe_c + 225*tclk_c
tran 0.2n $&tstop

* results: DOUT and DVALID change on the rising edge after cycle 31
let frame = 0
foreach name clean cycle3_rising cycle3_falling cycle4_rising cycle4_falling sampling_rising sampling_falling
  let tread = tframe_c + (32*frame + 32.5)*tclk_c
  foreach bit 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran {$name}_dout$bit find v(dout$bit) at=$&tread
  end
  meas tran {$name}_dvalid find v(dvalid) at=$&tread
  let frame = frame + 1
end
.endc
.end
