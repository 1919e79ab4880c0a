v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VSSA}
T {clock gate} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {minimum size, en is static for a conversion} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=nmid}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=nmid}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=clkg}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=clkg}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=clkg}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=VSSA}
T {nor: clkg = en and not clk, series pmos at twice the width} 160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=clkg}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=clkb}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=clkb}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=clkg}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MB2P L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=clkc}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VDDA}
T {weak pull-up on purpose: the tail starts} 760 -120 0 0 0.2 0.2 {}
T {discharging the nodes while the reset pmos} 760 -100 0 0 0.2 0.2 {}
T {turn off, which trims the kick above vdda} 760 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=clkc}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=VSSA}
T {long pull-down: a slower reset edge couples less charge into the high latch node, which overshoots vdda at the reset edge} 760 260 0 0 0.2 0.2 {}
T {strongarm latch} 1200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1180 -200 0 0 {name=l44 lab=clkc}
C {lab_pin.sym} 1220 -170 0 1 {name=l45 lab=ln}
C {lab_pin.sym} 1220 -200 0 1 {name=l46 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M5 L=0.35 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1380 -200 0 0 {name=l48 lab=lp}
C {lab_pin.sym} 1420 -170 0 1 {name=l49 lab=ln}
C {lab_pin.sym} 1420 -200 0 1 {name=l50 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=M6 L=0.35 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1780 -200 0 0 {name=l52 lab=ln}
C {lab_pin.sym} 1820 -170 0 1 {name=l53 lab=lp}
C {lab_pin.sym} 1820 -200 0 1 {name=l54 lab=VDDA}
T {lvt latch pmos and nmos, wide for a low vgs at the balance point:} 1440 -320 0 0 0.2 0.2 {}
T {the input pair keeps 50 mV over vdsat at 1.62 V and -40 C} 1440 -300 0 0 0.2 0.2 {}
T {pmos 2/0.35 and nmos 2/0.2, with area for the latch's share of the offset} 1440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1980 -200 0 0 {name=l56 lab=clkc}
C {lab_pin.sym} 2020 -170 0 1 {name=l57 lab=lp}
C {lab_pin.sym} 2020 -200 0 1 {name=l58 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 L=0.2 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 lab=ln}
C {lab_pin.sym} 1380 0 0 0 {name=l60 lab=lp}
C {lab_pin.sym} 1420 30 0 1 {name=l61 lab=dip}
C {lab_pin.sym} 1420 0 0 1 {name=l62 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 L=0.2 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 lab=lp}
C {lab_pin.sym} 1780 0 0 0 {name=l64 lab=ln}
C {lab_pin.sym} 1820 30 0 1 {name=l65 lab=din}
C {lab_pin.sym} 1820 0 0 1 {name=l66 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1180 100 0 0 {name=l68 lab=clkc}
C {lab_pin.sym} 1220 130 0 1 {name=l69 lab=dip}
C {lab_pin.sym} 1220 100 0 1 {name=l70 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1980 100 0 0 {name=l72 lab=clkc}
C {lab_pin.sym} 2020 130 0 1 {name=l73 lab=din}
C {lab_pin.sym} 2020 100 0 1 {name=l74 lab=VDDA}
T {reset of dip and din as well, so no residue of the last decision is left} 1160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M1 L=0.6 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l75 lab=dip}
C {lab_pin.sym} 1380 300 0 0 {name=l76 lab=INP}
C {lab_pin.sym} 1420 330 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1420 300 0 1 {name=l78 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M2 L=0.6 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l79 lab=din}
C {lab_pin.sym} 1780 300 0 0 {name=l80 lab=INN}
C {lab_pin.sym} 1820 330 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 1820 300 0 1 {name=l82 lab=VSSA}
T {input pair matches the vcm replica (0.6/0.6), so it runs} 1440 360 0 0 0.2 0.2 {}
T {at the replica's current density at every corner. the long} 1440 380 0 0 0.2 0.2 {}
T {channel keeps dip and din small, so sigma stays near 1 mV,} 1440 400 0 0 0.2 0.2 {}
T {and its area sets the pair's share of the offset} 1440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MT L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1580 500 0 0 {name=l84 lab=clkc}
C {lab_pin.sym} 1620 530 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 1620 500 0 1 {name=l86 lab=VSSA}
T {isolation inverters} 2600 -400 0 0 0.3 0.3 {}
T {equal loads on ln and lp whatever the latch holds,} 2560 -360 0 0 0.2 0.2 {}
T {so the last decision does not bias the next one} 2560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 2580 -200 0 0 {name=l100 lab=ln}
C {lab_pin.sym} 2620 -170 0 1 {name=l101 lab=sn}
C {lab_pin.sym} 2620 -200 0 1 {name=l102 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l103 lab=sn}
C {lab_pin.sym} 2580 0 0 0 {name=l104 lab=ln}
C {lab_pin.sym} 2620 30 0 1 {name=l105 lab=VSSA}
C {lab_pin.sym} 2620 0 0 1 {name=l106 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MI2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 2780 -200 0 0 {name=l108 lab=lp}
C {lab_pin.sym} 2820 -170 0 1 {name=l109 lab=rn}
C {lab_pin.sym} 2820 -200 0 1 {name=l110 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l111 lab=rn}
C {lab_pin.sym} 2780 0 0 0 {name=l112 lab=lp}
C {lab_pin.sym} 2820 30 0 1 {name=l113 lab=VSSA}
C {lab_pin.sym} 2820 0 0 1 {name=l114 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MJ1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 2980 -200 0 0 {name=l116 lab=sn}
C {lab_pin.sym} 3020 -170 0 1 {name=l117 lab=snb}
C {lab_pin.sym} 3020 -200 0 1 {name=l118 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MJ1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l119 lab=snb}
C {lab_pin.sym} 2980 0 0 0 {name=l120 lab=sn}
C {lab_pin.sym} 3020 30 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 3020 0 0 1 {name=l122 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MJ2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 3180 -200 0 0 {name=l124 lab=rn}
C {lab_pin.sym} 3220 -170 0 1 {name=l125 lab=rnb}
C {lab_pin.sym} 3220 -200 0 1 {name=l126 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MJ2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l127 lab=rnb}
C {lab_pin.sym} 3180 0 0 0 {name=l128 lab=rn}
C {lab_pin.sym} 3220 30 0 1 {name=l129 lab=VSSA}
C {lab_pin.sym} 3220 0 0 1 {name=l130 lab=VSSA}
T {nand sr latch, written by the first evaluation from any state} 3400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=MQP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 3380 -200 0 0 {name=l132 lab=snb}
C {lab_pin.sym} 3420 -170 0 1 {name=l133 lab=q}
C {lab_pin.sym} 3420 -200 0 1 {name=l134 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MQP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 3580 -200 0 0 {name=l136 lab=qb}
C {lab_pin.sym} 3620 -170 0 1 {name=l137 lab=q}
C {lab_pin.sym} 3620 -200 0 1 {name=l138 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l139 lab=q}
C {lab_pin.sym} 3380 0 0 0 {name=l140 lab=snb}
C {lab_pin.sym} 3420 30 0 1 {name=l141 lab=qa}
C {lab_pin.sym} 3420 0 0 1 {name=l142 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l143 lab=qa}
C {lab_pin.sym} 3380 200 0 0 {name=l144 lab=qb}
C {lab_pin.sym} 3420 230 0 1 {name=l145 lab=VSSA}
C {lab_pin.sym} 3420 200 0 1 {name=l146 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=MRP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 3780 -200 0 0 {name=l148 lab=rnb}
C {lab_pin.sym} 3820 -170 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 3820 -200 0 1 {name=l150 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MRP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 3980 -200 0 0 {name=l152 lab=q}
C {lab_pin.sym} 4020 -170 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 4020 -200 0 1 {name=l154 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=MRN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l155 lab=qb}
C {lab_pin.sym} 3780 0 0 0 {name=l156 lab=rnb}
C {lab_pin.sym} 3820 30 0 1 {name=l157 lab=qba}
C {lab_pin.sym} 3820 0 0 1 {name=l158 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MRN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l159 lab=qba}
C {lab_pin.sym} 3780 200 0 0 {name=l160 lab=q}
C {lab_pin.sym} 3820 230 0 1 {name=l161 lab=VSSA}
C {lab_pin.sym} 3820 200 0 1 {name=l162 lab=VSSA}
T {output buffer} 4200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MO1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 4180 -200 0 0 {name=l164 lab=q}
C {lab_pin.sym} 4220 -170 0 1 {name=l165 lab=qd}
C {lab_pin.sym} 4220 -200 0 1 {name=l166 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l167 lab=qd}
C {lab_pin.sym} 4180 0 0 0 {name=l168 lab=q}
C {lab_pin.sym} 4220 30 0 1 {name=l169 lab=VSSA}
C {lab_pin.sym} 4220 0 0 1 {name=l170 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=MO2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 4380 -200 0 0 {name=l172 lab=qd}
C {lab_pin.sym} 4420 -170 0 1 {name=l173 lab=OUT}
C {lab_pin.sym} 4420 -200 0 1 {name=l174 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MO2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l175 lab=OUT}
C {lab_pin.sym} 4380 0 0 0 {name=l176 lab=qd}
C {lab_pin.sym} 4420 30 0 1 {name=l177 lab=VSSA}
C {lab_pin.sym} 4420 0 0 1 {name=l178 lab=VSSA}
T {drives 10 fF of wire and one logic input in under 0.5 ns} 4360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -200 0 0 {name=MD1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 4580 -200 0 0 {name=l180 lab=qb}
C {lab_pin.sym} 4620 -170 0 1 {name=l181 lab=qbd}
C {lab_pin.sym} 4620 -200 0 1 {name=l182 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4600 0 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l183 lab=qbd}
C {lab_pin.sym} 4580 0 0 0 {name=l184 lab=qb}
C {lab_pin.sym} 4620 30 0 1 {name=l185 lab=VSSA}
C {lab_pin.sym} 4620 0 0 1 {name=l186 lab=VSSA}
T {dummy load on qb, equal to the buffer on q,} 4560 -320 0 0 0.2 0.2 {}
T {so both decisions take the same time} 4560 -300 0 0 0.2 0.2 {}
