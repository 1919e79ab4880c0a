v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -200 0 0 {name=p1 lab=VCM}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VREF}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSSA}
T {replica bias} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RB1 L=16.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1_1 lab=VREF}
C {lab_pin.sym} 0 30 0 1 {name=l2_1 lab=segment1}
C {lab_pin.sym} -20 0 0 0 {name=l3_1 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=RB2 L=16.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 1 {name=l1_2 lab=segment1}
C {lab_pin.sym} 0 110 0 1 {name=l2_2 lab=segment2}
C {lab_pin.sym} -20 80 0 0 {name=l3_2 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RB3 L=16.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l1_3 lab=segment2}
C {lab_pin.sym} 0 190 0 1 {name=l2_3 lab=segment3}
C {lab_pin.sym} -20 160 0 0 {name=l3_3 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=RB4 L=16.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l1_4 lab=segment3}
C {lab_pin.sym} 0 270 0 1 {name=l2_4 lab=segment4}
C {lab_pin.sym} -20 240 0 0 {name=l3_4 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RB5 L=16.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l1_5 lab=segment4}
C {lab_pin.sym} 0 350 0 1 {name=l2_5 lab=VCM}
C {lab_pin.sym} -20 320 0 0 {name=l3_5 lab=VSSA}
T {about 7 uA from vref: sets the pair's overdrive, and with it sigma at ss, -40 C} 40 -60 0 0 0.2 0.2 {}
T {84 um in five segments, each shortened for the extra heads} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MREP L=0.6 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l4 lab=VCM}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 220 130 0 1 {name=l6 lab=rept}
C {lab_pin.sym} 220 100 0 1 {name=l7 lab=VSSA}
T {one comparator input device at its own W and L, so the pair runs at its current density} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MREPT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l8 lab=rept}
C {lab_pin.sym} 180 300 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 220 330 0 1 {name=l10 lab=VSSA}
C {lab_pin.sym} 220 300 0 1 {name=l11 lab=VSSA}
T {half the tail, gate at vdda as in evaluation} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CV1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 900 130 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 100 0 0 {name=CV2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} 1020 130 0 1 {name=l18 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 100 0 0 {name=CV3 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l19 lab=VCM}
C {lab_pin.sym} 1140 130 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 100 0 0 {name=CV4 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 1260 130 0 1 {name=l22 lab=VSSA}
T {5.4 pF in four plates (a MIM side stays under 40 um), a sixth of the top plates: each time TPS rises} 900 20 0 0 0.2 0.2 {}
T {the plates share their common-mode error with it, so the error does not build up over frames} 900 40 0 0 0.2 0.2 {}
