phomlesar powerup: reset cycles after a supply ramp until VCM and the top plates have settled
.include ../spice/routes.spice
.param tclk=31.25n
.param tramp=1u
.param tstop=32u
.param ttail=4u

.csparam tclk_c={tclk}
.csparam tramp_c={tramp}
.csparam tstop_c={tstop}
.csparam ttail_c={ttail}

* supplies and reference, ramped together from 0 V
vdda vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.5
vref vref_src 0 pwl(0 0 {tramp} {vref})
rref vref_src vref 0.2

* logic high follows the ramping supply
bhigh high_src 0 v=v(vdda_src)

* reset state: TPS high with TG not boosted, so the keepers hold the top plates on VCM,
* drivers on at mid-scale, BPS low
rtps high_src tps 50
ren high_src drv_en 50
rbps bps 0 50

* mid-scale code: DP = 010 0000 0000, DN = 101 1111 1111
rhigh high_src dhigh 50
rlow dlow 0 50

xdac topp topn
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ tps vcm vdda 0 cdac
xbias vcm vref vdda 0 vcm_bias
xdrive dlow dhigh dlow dlow dlow dlow dlow dlow dlow dlow dlow
+ dhigh dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh dhigh
+ drv_en bps
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vref vdda 0 drivers
xtop topp topn 0 top_routes
xplates bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 0 plate_routes

* comparator input gates, all that the comparator adds to the top plates
cinp topn 0 3.5f
cinn topp 0 3.5f

.control
save v(vcm) v(topp) v(topn)
tran $&tclk_c $&tstop_c 0 2n

* one sample a cycle
linearize vcm topp topn
let samples = length(time)
let index = vector(samples)
let last = samples - 1
let first = floor(tramp_c/tclk_c + 0.5)
let tail = samples - floor(ttail_c/tclk_c + 0.5)

* final values come from the end of the run. A net that still moves by more than 1 mV over the
* last ttail has not settled, so the run stops without a figure.
let reset_cycles = 0
let worst_drift = 0
foreach net vcm topp topn
  let final = v($net)[$&last]
  let error = abs(v($net) - final)
  let drift = vecmax(error * (index ge tail))
  let outside = vecmax(index * (error gt 5e-3))
  let reset_cycles = max(reset_cycles, outside + 1 - first)
  let worst_drift = max(worst_drift, drift)
  echo $net final $&final V, drift over the tail $&drift V
end
let vcm_final_v = v(vcm)[$&last]
let settle_time_us = reset_cycles*tclk_c*1e6

if worst_drift gt 1e-3
  echo Error: a net still moves by $&worst_drift V at the end of the run
  quit 1
end
print reset_cycles
print settle_time_us
print vcm_final_v
.endc
.end
