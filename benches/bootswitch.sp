phomlesar bootswitch: one frame from reset at plus or minus full scale, tracking error, oxide stress and MSB trial settling
.include ../spice/routes.spice
.param tclk=31.25n
.param tframe={5*tclk}

.csparam vdd_c={vdd}
.csparam vdiff_c={vdiff}
.csparam tframe_c={tframe}
.csparam tclk_c={tclk}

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

* controller outputs: four reset cycles with the drivers at mid-scale, one cycle with the
* drivers off, TPS low for its first half and the bottom-plate twins shorted in its second
* half, then the frame from tframe. the comparator stays off, so that no kickback reaches the
* settling top plates
vsample sample_src 0 pwl(0 0 {tframe} 0 {tframe + 1n} {vdd} {tframe + 2.5*tclk} {vdd} {tframe + 2.5*tclk + 1n} 0)
rsample sample_src sample 50
vtps tps_src 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk + 1n} 0 {4.5*tclk} 0 {4.5*tclk + 1n} {vdd}
+ {tframe + 2*tclk} {vdd} {tframe + 2*tclk + 1n} 0)
rtps tps_src tps 50
vbps bps_src 0 pwl(0 0 {4.5*tclk} 0 {4.5*tclk + 1n} {vdd} {tframe} {vdd} {tframe + 1n} 0)
rbps bps_src bps 50
vdrven drven_src 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk + 1n} 0 {tframe + 3*tclk} 0 {tframe + 3*tclk + 1n} {vdd})
rdrven drven_src drv_en 50
rcmpen cmp_en 0 50
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50

* mid-scale code, which is also the MSB trial: DP = 010 0000 0000, DN = 101 1111 1111
vhigh high_src 0 {vdd}
rhigh high_src dhigh 50
rlow dlow 0 50

xswitchp vinp bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 sample vdda 0 bootswitch
xswitchn vinn bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 sample vdda 0 bootswitch
xdac topp topn
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ tps vcm vdda 0 cdac
xcomp topn topp clk cmp_en out vdda 0 comparator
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
xcoupling topp topn xswitchp.g xswitchn.g xdrive.gpp9 xdrive.gnp9 xdrive.gpn9 xdrive.gnn9 top_coupling

.control
set num_threads=1
save v(tps) v(vinp) v(vinn) v(topp) v(topn) v(vcm) v(vref) v(xswitchp.g) v(xswitchn.g) v(xdac.tg)
+ v(bpp10) v(bpp9) v(bpp8) v(bpp7) v(bpp6) v(bpp5) v(bpp4) v(bpp3) v(bpp2) v(bpp1) v(bpp0)
+ v(bpn10) v(bpn9) v(bpn8) v(bpn7) v(bpn6) v(bpn5) v(bpn4) v(bpn3) v(bpn2) v(bpn1) v(bpn0)
let tstop = tframe_c + 4*tclk_c
let vmid = vdd_c/2
let tsettled = tframe_c + 15n
let tboosted = tframe_c + 10n
tran 0.1n $&tstop

let lsb = 2*1.4/1024
meas tran tsample when v(tps)=$&vmid fall=last

* bottom plate against top plate at the sampling instant, per segment
let track_err_lsb = 0
foreach bit 10 9 8 7 6 5 4 3 2 1 0
  let err = abs((v(bpp$bit) - v(topp)) - (v(bpn$bit) - v(topn)) - vdiff_c)/lsb
  meas tran err$bit find err at=$&tsample
  let track_err_lsb = max(track_err_lsb, err$bit)
end

* boosted gate over the settled part of tracking
let gate_p = v(xswitchp.g) - v(vinp)
let gate_n = v(xswitchn.g) - v(vinn)
meas tran gate_p_min min gate_p from=$&tsettled to=$&tsample
meas tran gate_n_min min gate_n from=$&tsettled to=$&tsample
let vgs_boot_v = min(gate_p_min, gate_n_min)
let vgs_boot_ratio = vgs_boot_v/vdd_c

* no thin-oxide device is left in the bootswitch or the top-plate drive; the thin-oxide
* devices that meet the sampling nets are the drivers' output stages (drain-source to VREF
* or VSSA) and the comparator's input pair (gate-bulk)
let thin_oxide_v = 0
foreach node bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
  let stress = max(abs(v($node)), abs(v(vref) - v($node)))
  meas tran stress_$node max stress from=0 to=$&tstop
  let thin_oxide_v = max(thin_oxide_v, stress_$node)
end
let top_p = abs(v(topp))
let top_n = abs(v(topn))
meas tran stress_topp max top_p
meas tran stress_topn max top_n
let thin_oxide_v = max(thin_oxide_v, max(stress_topp, stress_topn))

meas tran tg_boost_v min v(xdac.tg) from=$&tboosted to=$&tsample
meas tran vcm_at_sample find v(vcm) at=$&tsample

* MSB trial: the differential top plate 13 ns after the drivers turn on, against its value just
* before the next edge
let tmsb = tframe_c + 3*tclk_c
let tsettle = tmsb + 13n
let tfinal = tmsb + tclk_c - 0.2n
let top_diff = v(topp) - v(topn)
meas tran top_settle find top_diff at=$&tsettle
meas tran top_final find top_diff at=$&tfinal
let msb_settle_lsb = abs(top_settle - top_final)/lsb

print track_err_lsb
print msb_settle_lsb
print thin_oxide_v
print vgs_boot_v
print vgs_boot_ratio
.endc
.end
