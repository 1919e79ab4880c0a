v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every device is thick oxide: the core sees VIN + VDDA, and at 1.98 V the edge overshoot of a thin-oxide buffer would exceed its own limit} -200 -1060 0 0 0.3 0.3 {}
T {buffers: SB two stages and SN three, so P is released before G is pulled down at the end of tracking} -200 -900 0 0 0.2 0.2 {}
T {MI2P in two fingers of 6 um, so the buffers stand no taller than M8 in the row} 560 -580 0 0 0.2 0.2 {}
T {C = 4 pF, twelve times the G node with all segments, so the boosted Vgs stays above 0.85 VDDA at ff, 125 C} 860 -360 0 0 0.2 0.2 {}
T {M4 weak, M7 four times wider: M7 must pull P down against M4 when tracking starts} 240 -360 0 0 0.2 0.2 {}
T {M8 charges the 330 fF G node in about 1 ns} 560 -120 0 0 0.2 0.2 {}
T {MC1 and MC2 recharge C to VDDA in the 900 ns of hold; 4 um keeps their junctions on CB and CT small} -40 -120 0 0 0.2 0.2 {}
T {MG as wide as M8, so G falls as fast as it rises and the segments are off well before the drivers turn on} 560 280 0 0 0.2 0.2 {}
T {MIN 20 um: the capacitor bottom follows VIN within 2 ns} 860 260 0 0 0.2 0.2 {}
T {segments scale with their 2^i units at L = 0.5 (96 um for 512 units: 60 ohm with the body at VSSA, VIN = 1.4 V, ss)} -200 460 0 0 0.2 0.2 {}
T {bits 3 to 0 and the dummy cannot scale below W = 0.42, so they are made a little faster than the rest} 1900 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -1000 0 0 {name=pb10 lab=BP[10]}
C {iopin.sym} -600 -960 0 0 {name=pb9 lab=BP[9]}
C {iopin.sym} -600 -920 0 0 {name=pb8 lab=BP[8]}
C {iopin.sym} -600 -880 0 0 {name=pb7 lab=BP[7]}
C {iopin.sym} -600 -840 0 0 {name=pb6 lab=BP[6]}
C {iopin.sym} -600 -800 0 0 {name=pb5 lab=BP[5]}
C {iopin.sym} -600 -760 0 0 {name=pb4 lab=BP[4]}
C {iopin.sym} -600 -720 0 0 {name=pb3 lab=BP[3]}
C {iopin.sym} -600 -680 0 0 {name=pb2 lab=BP[2]}
C {iopin.sym} -600 -640 0 0 {name=pb1 lab=BP[1]}
C {iopin.sym} -600 -600 0 0 {name=pb0 lab=BP[0]}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -840 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -760 0 0 {name=MI0P L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=SX}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -660 0 0 {name=MI0N L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -690 0 1 {name=l5 lab=SX}
C {lab_pin.sym} -20 -660 0 0 {name=l6 lab=SAMPLE}
C {lab_pin.sym} 20 -630 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 -660 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -760 0 0 {name=MI1P L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -790 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 280 -760 0 0 {name=l10 lab=SX}
C {lab_pin.sym} 320 -730 0 1 {name=l11 lab=SB}
C {lab_pin.sym} 320 -760 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -660 0 0 {name=MI1N L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -690 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 280 -660 0 0 {name=l14 lab=SX}
C {lab_pin.sym} 320 -630 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 320 -660 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -760 0 0 {name=MI2P L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 580 -760 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 620 -730 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 620 -760 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -660 0 0 {name=MI2N L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -690 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 580 -660 0 0 {name=l22 lab=SB}
C {lab_pin.sym} 620 -630 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 620 -660 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=G}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=CT}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=CT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l29 lab=CT}
C {lab_pin.sym} 280 -200 0 0 {name=l30 lab=G}
C {lab_pin.sym} 320 -170 0 1 {name=l31 lab=P}
C {lab_pin.sym} 320 -200 0 1 {name=l32 lab=CT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M8 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=CT}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=P}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=G}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=CT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=66 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l37 lab=CT}
C {lab_pin.sym} 900 -170 0 1 {name=l38 lab=CB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=CB}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=SN}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l42 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l43 lab=P}
C {lab_pin.sym} 280 200 0 0 {name=l44 lab=SB}
C {lab_pin.sym} 320 230 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 320 200 0 1 {name=l46 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MG L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l47 lab=G}
C {lab_pin.sym} 580 200 0 0 {name=l48 lab=SN}
C {lab_pin.sym} 620 230 0 1 {name=l49 lab=VSSA}
C {lab_pin.sym} 620 200 0 1 {name=l50 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=MIN L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l51 lab=CB}
C {lab_pin.sym} 880 200 0 0 {name=l52 lab=G}
C {lab_pin.sym} 920 230 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 920 200 0 1 {name=l54 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MS9 L=0.5 W=96 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=BP[9]}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=G}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MS8 L=0.5 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l61 lab=BP[8]}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=G}
C {lab_pin.sym} 320 630 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 320 600 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MS7 L=0.5 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l65 lab=BP[7]}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=G}
C {lab_pin.sym} 620 630 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 620 600 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MS6 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l69 lab=BP[6]}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=G}
C {lab_pin.sym} 920 630 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 920 600 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MS5 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=BP[5]}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=G}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MS4 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l77 lab=BP[4]}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=G}
C {lab_pin.sym} 1520 630 0 1 {name=l79 lab=VIN}
C {lab_pin.sym} 1520 600 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l81 lab=BP[3]}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=G}
C {lab_pin.sym} 1820 630 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 1820 600 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 600 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l85 lab=BP[2]}
C {lab_pin.sym} 2080 600 0 0 {name=l86 lab=G}
C {lab_pin.sym} 2120 630 0 1 {name=l87 lab=VIN}
C {lab_pin.sym} 2120 600 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 600 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l89 lab=BP[1]}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=G}
C {lab_pin.sym} 2420 630 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 600 0 0 {name=MS0 L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l93 lab=BP[0]}
C {lab_pin.sym} 2680 600 0 0 {name=l94 lab=G}
C {lab_pin.sym} 2720 630 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 2720 600 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 600 0 0 {name=MS10 L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l97 lab=BP[10]}
C {lab_pin.sym} 2980 600 0 0 {name=l98 lab=G}
C {lab_pin.sym} 3020 630 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 3020 600 0 1 {name=l100 lab=VSSA}
