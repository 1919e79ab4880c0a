phomlesar cdac_mm: top-plate steps of every bottom-plate group with the top plates open
.include ../spice/routes.spice

vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
vref vref_src 0 {vref}
rref vref_src VREF 1

* top-plate switches open, comparator idle as the top-plate load
vtps tps_src 0 0
rtps tps_src TPS 50
vclk clk_src 0 {vdd}
rclk clk_src CLK 200
ren EN 0 200

xdac TOPP TOPN
+ bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ TPS VCM VDDA 0 cdac
xtop TOPP TOPN 0 top_routes
xcomp TOPN TOPP CLK EN OUT VDDA 0 comparator
xbias VCM VREF VDDA 0 vcm_bias
cout OUT 0 10f

* the open top plates rest at VCM through 1 Gohm, far above their 100 ohm at the test frequency
rleakp TOPP VCM 1g
rleakn TOPN VCM 1g

* bottom plates at the input common mode, each from its own source
vbpp10 bpp10_src 0 dc {vref/2} ac 0
rbpp10 bpp10_src bpp10 100
vbpp9 bpp9_src 0 dc {vref/2} ac 0
rbpp9 bpp9_src bpp9 100
vbpp8 bpp8_src 0 dc {vref/2} ac 0
rbpp8 bpp8_src bpp8 100
vbpp7 bpp7_src 0 dc {vref/2} ac 0
rbpp7 bpp7_src bpp7 100
vbpp6 bpp6_src 0 dc {vref/2} ac 0
rbpp6 bpp6_src bpp6 100
vbpp5 bpp5_src 0 dc {vref/2} ac 0
rbpp5 bpp5_src bpp5 100
vbpp4 bpp4_src 0 dc {vref/2} ac 0
rbpp4 bpp4_src bpp4 100
vbpp3 bpp3_src 0 dc {vref/2} ac 0
rbpp3 bpp3_src bpp3 100
vbpp2 bpp2_src 0 dc {vref/2} ac 0
rbpp2 bpp2_src bpp2 100
vbpp1 bpp1_src 0 dc {vref/2} ac 0
rbpp1 bpp1_src bpp1 100
vbpp0 bpp0_src 0 dc {vref/2} ac 0
rbpp0 bpp0_src bpp0 100
vbpn10 bpn10_src 0 dc {vref/2} ac 0
rbpn10 bpn10_src bpn10 100
vbpn9 bpn9_src 0 dc {vref/2} ac 0
rbpn9 bpn9_src bpn9 100
vbpn8 bpn8_src 0 dc {vref/2} ac 0
rbpn8 bpn8_src bpn8 100
vbpn7 bpn7_src 0 dc {vref/2} ac 0
rbpn7 bpn7_src bpn7 100
vbpn6 bpn6_src 0 dc {vref/2} ac 0
rbpn6 bpn6_src bpn6 100
vbpn5 bpn5_src 0 dc {vref/2} ac 0
rbpn5 bpn5_src bpn5 100
vbpn4 bpn4_src 0 dc {vref/2} ac 0
rbpn4 bpn4_src bpn4 100
vbpn3 bpn3_src 0 dc {vref/2} ac 0
rbpn3 bpn3_src bpn3 100
vbpn2 bpn2_src 0 dc {vref/2} ac 0
rbpn2 bpn2_src bpn2 100
vbpn1 bpn1_src 0 dc {vref/2} ac 0
rbpn1 bpn1_src bpn1 100
vbpn0 bpn0_src 0 dc {vref/2} ac 0
rbpn0 bpn0_src bpn0 100

* 1 A at the test frequency into each open top plate, for its capacitance
itopp 0 TOPP dc 0 ac 0
itopn 0 TOPN dc 0 ac 0

* The MIM array is linear, so the small-signal gain of each group at 100 kHz stands for its
* step per volt, free of the error that reltol leaves in a transient step.
.control
foreach side p n
  foreach bit 10 9 8 7 6 5 4 3 2 1 0
    alter vbp$side$bit acmag = 1
    ac lin 1 100k 100k
    let step_$side$bit = real(v(TOPN) - v(TOPP))
    print step_$side$bit
    alter vbp$side$bit acmag = 0
  end
  alter itop$side acmag = 1
  ac lin 1 100k 100k
  let top_cap_$side = 1/(2*pi*100k*abs(v(TOP$side)))
  print top_cap_$side
  alter itop$side acmag = 0
end
.endc

.end
