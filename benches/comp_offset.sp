phomlesar comp_offset: comparator input offset before trim, by bisection about the cell's own VCM

vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
vref vref_src 0 {vref}
rref vref_src VREF 1

xdut INP INN CLK EN OUT VDDA 0 comparator
xbias VCM VREF VDDA 0 vcm_bias

* inputs about the cell's own vcm through 100 ohm into the top plates, one evaluation a cycle
* The levels below and above the bracket come before the two evaluations of each trial, so the
* latch leaves each known state once, and a trial that cannot move it shows as two reads that differ.
.param below=-0.405 trial=0 above=0.405
vodp odp VCM pwl(0 {below/2} 31.25n {below/2} 32.25n {trial/2} 62.5n {trial/2} 63.5n {above/2}
+ 93.75n {above/2} 94.75n {trial/2})
vodn odn VCM pwl(0 {-below/2} 31.25n {-below/2} 32.25n {-trial/2} 62.5n {-trial/2} 63.5n {-above/2}
+ 93.75n {-above/2} 94.75n {-trial/2})
rinp odp INP 100
rinn odn INN 100
xcdacp INP 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1
xcdacn INN 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1

* 32 MHz, high in the first half of each cycle, edges centred on the cycle marks
vclk clk_src 0 pulse({vdd} 0 15.125n 1n 1n 14.625n 31.25n)
rclk clk_src CLK 200
ven en_src 0 {vdd}
ren en_src EN 200

cout OUT 0 10f

* A mismatch sample needs the whole bracket, at a resolution far finer than the offset's spread.
* A 20 ps step gives the switching point of a 5 ps step to within 1 uV.
.param offset_span=0.4 offset_step=0.25m
.csparam span={offset_span}
.csparam step={offset_step}

.control
save OUT VDDA

* bracket, outer-level margin and resolution in volts of INP - INN
let bottom = -span
let top = span
let margin = 5m
let resolution = step

* coarse trials at a 50 ps step down to a 2 mV bracket, which then widens by a quarter
* millivolt on each side for the coarser step
let coarse = 2m
let widen = 0.25m
let low = bottom
let high = top
let fine = high - low <= coarse
let trials = 0
let t_end = 0
while high - low > resolution
  let trial = (low + high)/2
  let below = low - margin
  let above = high + margin
  alterparam below = $&below
  alterparam trial = $&trial
  alterparam above = $&above
  reset
  let t_end = 0

  * a 2 or 10 ps step stops at a clock edge (timestep too small)
  if fine
    tran 20p 125n
  else
    tran 50p 125n
  end
  let trials = trials + 1

  * each trial's plot is destroyed after use, so a transient that stopped early or never ran
  * leaves t_end short or at zero
  let t_end = time[length(time) - 1]
  if t_end < 124.9n
    echo "comp_offset: the transient of trial $&trial V stopped at $&t_end s"
    quit 1
  end

  * OUT at the end of each evaluation half cycle
  let vdd_v = v(VDDA)[0]
  meas tran out_below find v(OUT) at=30.5n
  meas tran out_first find v(OUT) at=61.75n
  meas tran out_above find v(OUT) at=93n
  meas tran out_second find v(OUT) at=124.25n

  foreach read out_below out_first out_above out_second
    if $read > 0.3*vdd_v & $read < 0.7*vdd_v
      echo "comp_offset: $read is undecided at trial $&trial V"
      quit 1
    end
  end
  if out_below > 0.5*vdd_v | out_above < 0.5*vdd_v
    echo "comp_offset: no clean decision on the levels $&below V and $&above V around $&trial V"
    quit 1
  end
  if fine & ((out_first > 0.5*vdd_v) ne (out_second > 0.5*vdd_v))
    echo "comp_offset: the trial $&trial V gave different decisions after a 0 and after a 1"
    quit 1
  end

  if out_first > 0.5*vdd_v
    let high = trial
  else
    let low = trial
  end
  if not fine & high - low <= coarse
    let low = low - widen
    let high = high + widen
    let fine = 1
  end
  destroy $curplot
end

let offset_mv = 1e3*(low + high)/2
let offset_abs_mv = abs(offset_mv)
print trials
print offset_mv offset_abs_mv
.endc

.end
