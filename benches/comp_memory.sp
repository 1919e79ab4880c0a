phomlesar comp_memory: comparator thresholds after a 0 and after a 1, held-residue drift over the repeats, decision at 0.1 mV

vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
vref vref_src 0 {vref}
rref vref_src VREF 1

xdut INP INN CLK EN OUT VDDA 0 comparator
xbias VCM VREF VDDA 0 vcm_bias

* inputs about the cell's own vcm through 100 ohm into the 15.4 pF top plates, one evaluation
* a cycle: a clear 0, the trial after a 0, a clear 1 and the trial after a 1
.param below=-0.405 trial_zero=0 above=0.405 trial_one=0
vodp odp VCM pwl(0 {below/2} 31.25n {below/2} 32.25n {trial_zero/2} 62.5n {trial_zero/2} 63.5n {above/2}
+ 93.75n {above/2} 94.75n {trial_one/2})
vodn odn VCM pwl(0 {-below/2} 31.25n {-below/2} 32.25n {-trial_zero/2} 62.5n {-trial_zero/2} 63.5n {-above/2}
+ 93.75n {-above/2} 94.75n {-trial_one/2})
rinp odp swp 100
rinn odn swn 100

* ideal switches that open at t_open and leave the plates floating, as the open top-plate
* switches do through the repeats; a search keeps them closed
.param t_open=1
vopen open 0 pwl(0 1 {t_open} 1 {t_open + 0.1n} 0)
sinp swp INP open 0 plate_switch
sinn swn INN open 0 plate_switch
.model plate_switch sw vt=0.5 vh=0 ron=1m roff=1e15
xcdacp INP 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1
xcdacn INN 0 sky130_fd_pr__cap_mim_m3_1 W=87.6 L=87.6 MF=1

* 32 MHz, high in the first half of each cycle, edges centred on the cycle marks
vclk clk_src 0 pulse({vdd} 0 15.125n 1n 1n 14.625n 31.25n)
rclk clk_src CLK 200
ven en_src 0 {vdd}
ren en_src EN 200

cout OUT 0 10f

* Without mismatch the thresholds lie within a millivolt of zero, and the bracket leaves room
* for a redrawn core. The model passes a wider bracket for its mismatch samples.
.param offset_span=4m offset_step=10u
.csparam span={offset_span}
.csparam step={offset_step}

.control
save OUT VDDA CLK INP INN

* brackets, outer-level margin and resolution in volts of INP - INN
let margin = 5m
let resolution = step
let low_zero = -span
let high_zero = span
let low_one = -span
let high_one = span

* a hundredth of the comparator noise, with room for the rounding of a step passed as 1e-05
if resolution > 10.01u
  echo "comp_memory: a step of $&resolution V cannot resolve a hundredth of the comparator noise"
  quit 1
end

* coarse: a clear 0 and one trial at a 50 ps step, down to a 2 mV bracket. Both fine brackets
* then start from it, a quarter millivolt wider on each side for the coarser step.
let trials = 0
let t_end = 0
let coarse = 2m
let widen = 0.25m
if high_zero - low_zero > coarse
  while high_zero - low_zero > coarse
    let trial_zero = (low_zero + high_zero)/2
    let below = low_zero - margin
    alterparam below = $&below
    alterparam trial_zero = $&trial_zero
    reset
    let t_end = 0
    tran 50p 62.5n
    let trials = trials + 1
    let t_end = time[length(time) - 1]
    if t_end < 62.4n
      echo "comp_memory: the transient of the coarse trial $&trial_zero V stopped at $&t_end s"
      quit 1
    end
    let vdd_v = v(VDDA)[0]
    meas tran out_below find v(OUT) at=30.5n
    meas tran out_zero find v(OUT) at=61.75n
    foreach read out_below out_zero
      if $read > 0.3*vdd_v & $read < 0.7*vdd_v
        echo "comp_memory: $read is undecided at the coarse trial $&trial_zero V"
        quit 1
      end
    end
    if out_below > 0.5*vdd_v
      echo "comp_memory: no clean 0 on the level $&below V"
      quit 1
    end
    if out_zero > 0.5*vdd_v
      let high_zero = trial_zero
    else
      let low_zero = trial_zero
    end
    destroy $curplot
  end
  let low_zero = low_zero - widen
  let high_zero = high_zero + widen
  let low_one = low_zero
  let high_one = high_zero
end

* fine: both brackets in the same transients. They stay together until the trial falls
* inside the comparator's memory of its last decision.
while max(high_zero - low_zero, high_one - low_one) > resolution
  let trial_zero = (low_zero + high_zero)/2
  let trial_one = (low_one + high_one)/2
  let below = min(low_zero, low_one) - margin
  let above = max(high_zero, high_one) + margin
  alterparam below = $&below
  alterparam trial_zero = $&trial_zero
  alterparam above = $&above
  alterparam trial_one = $&trial_one
  reset
  let t_end = 0

  * 20 ps gives the thresholds of a 5 ps step to within 1 uV at every corner, in a
  * third of the time
  tran 20p 125n
  let trials = trials + 1

  * each trial's plot is destroyed after use, so a transient that stopped early or never ran
  * leaves t_end short or at zero
  let t_end = time[length(time) - 1]
  if t_end < 124.9n
    echo "comp_memory: the transient of trials $&trial_zero V and $&trial_one V stopped at $&t_end s"
    quit 1
  end

  * OUT at the end of each evaluation half cycle
  let vdd_v = v(VDDA)[0]
  meas tran out_below find v(OUT) at=30.5n
  meas tran out_zero find v(OUT) at=61.75n
  meas tran out_above find v(OUT) at=93n
  meas tran out_one find v(OUT) at=124.25n

  foreach read out_below out_zero out_above out_one
    if $read > 0.3*vdd_v & $read < 0.7*vdd_v
      echo "comp_memory: $read is undecided at trials $&trial_zero V and $&trial_one V"
      quit 1
    end
  end
  if out_below > 0.5*vdd_v | out_above < 0.5*vdd_v
    echo "comp_memory: no clean decision on the levels $&below V and $&above V"
    quit 1
  end

  if out_zero > 0.5*vdd_v
    let high_zero = trial_zero
  else
    let low_zero = trial_zero
  end
  if out_one > 0.5*vdd_v
    let high_one = trial_one
  else
    let low_one = trial_one
  end
  destroy $curplot
end

let below = low_zero - margin
let threshold_zero = (low_zero + high_zero)/2
let threshold_one = (low_one + high_one)/2
let offset_mv = 1e3*(threshold_zero + threshold_one)/2
let offset_abs_mv = abs(offset_mv)
let threshold_zero_mv = 1e3*threshold_zero
let threshold_one_mv = 1e3*threshold_one
let hysteresis_mv = threshold_one_mv - threshold_zero_mv
let hysteresis_abs_mv = abs(hysteresis_mv)
print trials
print threshold_zero_mv threshold_one_mv offset_mv offset_abs_mv
print hysteresis_mv hysteresis_abs_mv

* drift: a clear 0, then the plates are set a step above the threshold after a 0 and float
* through the next 18 evaluations. The first of them turns the decision over, whose kickback
* stays on the floating plates, and INP - INN is read just before the first and the last.
let held = high_zero + resolution
alterparam below = $&below
alterparam trial_zero = $&held
alterparam above = $&held
alterparam trial_one = $&held
alterparam t_open = 46n
reset

* the plates sit only a search step above the threshold, which a coarser time step moves
tran 20p 578n
let t_end = time[length(time) - 1]
if t_end < 577.9n
  echo "comp_memory: the repeats' transient stopped at $&t_end s"
  quit 1
end
let held_diff = v(INP) - v(INN)
meas tran held_first find held_diff at=46.25n
meas tran held_last find held_diff at=577.5n
meas tran out_clear find v(OUT) at=45n
meas tran out_first find v(OUT) at=61.75n
let vdd_v = v(VDDA)[0]
if out_clear > 0.3*vdd_v | out_first < 0.7*vdd_v
  echo "comp_memory: the repeats did not start with a 0 turned to a 1"
  quit 1
end
let drift_lsb = (held_last - held_first)/2.734375m
let drift_abs_lsb = abs(drift_lsb)
print drift_lsb drift_abs_lsb
destroy $curplot

* decision at 0.1 mV past each threshold, after a decision of the opposite sign
let overdrive = 0.1m
let rising = threshold_zero + overdrive
let falling = threshold_one - overdrive
alterparam below = $&below
alterparam trial_zero = $&rising
alterparam above = $&falling
alterparam trial_one = $&falling
alterparam t_open = 1
reset

* 50 ps gives the decision time of a 20 ps step to within 5 ps
tran 50p 94n
let half = v(VDDA)[0]/2
set half_v = $&half

* a failed measure keeps the value that its name held, so each starts below zero
let t_clk_rise = -1
let t_out_rise = -1
let t_clk_fall = -1
let t_out_fall = -1
meas tran t_clk_rise when v(CLK)=$half_v fall=2
meas tran t_out_rise when v(OUT)=$half_v rise=1 from=31.25n
meas tran t_clk_fall when v(CLK)=$half_v fall=3
meas tran t_out_fall when v(OUT)=$half_v fall=1 from=62.5n
foreach crossing t_clk_rise t_out_rise t_clk_fall t_out_fall
  if $crossing < 0
    echo "comp_memory: no crossing $crossing at 0.1 mV overdrive"
    quit 1
  end
end
let t_rise_ns = (t_out_rise - t_clk_rise)*1e9
let t_fall_ns = (t_out_fall - t_clk_fall)*1e9
let t_decide_small_ns = max(t_rise_ns, t_fall_ns)
print t_rise_ns t_fall_ns t_decide_small_ns
.endc

.end
