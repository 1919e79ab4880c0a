source [file join [file dirname [info script]] drawing.tcl]
begin comparator

# every wire of the core's left half and its mirror image
proc mirror {command args} {
    $command {*}$args
    switch $command {
        rect {
            lassign $args layer x1 y1 x2 y2
            rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
        }
        hwire {
            lassign $args layer y x1 x2
            hwire $layer $y [expr {-$x1}] [expr {-$x2}] {*}[lrange $args 4 end]
        }
        vwire {
            lassign $args layer x y1 y2
            vwire $layer [expr {-$x}] $y1 $y2 {*}[lrange $args 4 end]
        }
        default {
            lassign $args x y
            $command [expr {-$x}] $y {*}[lrange $args 2 end]
        }
    }
}

# substrate or well tap under a 0.5 um metal1 rail centred on y
proc rail {kind x1 x2 y {tap 1}} {
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    if {!$tap} return
    tap_strip $kind [expr {$x1 + 0.25}] [expr {$x2 - 0.25}] $y
}

# clock gate and buffers: enb = not en, clkg = nor(clk, enb), clkb = not clkg, clkc = not clkb

set xe -5.8
set xn -4.5
set xc -3.4
set xb1 -2.3
set xb2 -0.765

# pmos row on the vdda rail shared with the core, nmos row under the top vssa rail
set vddtop 1.1
set vsstop 5.92

device MENP pfet_01v8 0.42 0.15 $xe 1.81 1 0
device MNP2 pfet_01v8 0.84 0.15 $xn 2.02 1 0
device MNP1 pfet_01v8 0.84 0.15 $xc 2.02 1 0
device MB1P pfet_01v8 0.84 0.15 $xb1 2.02 1 0

# mb2p sits off its column so that its drain lines up with that of the long mb2n
device MB2P pfet_01v8 0.42 0.3 [expr {$xb2 + 0.35}] 1.81 1 0
set xb2g [expr {$xb2 + 0.3425}]

device MENN nfet_01v8 0.42 0.15 $xe 5.185 0 1
device MNN2 nfet_01v8 0.42 0.15 $xn 5.185 0 1
device MNN1 nfet_01v8 0.42 0.15 $xc 5.185 0 1
device MB1N nfet_01v8 0.42 0.15 $xb1 5.185 0 1
device MB2N nfet_01v8 0.42 1 $xb2 5.185 0 1

# the n-taps stay inside the well
rail p -7.0 0.4 $vsstop
rail n -7.0 7.0 $vddtop 0
rail n -6.2 6.2 $vddtop

# gate columns
foreach {x y} [list $xe 2.34 $xn 2.76 $xc 2.76 $xb1 2.76] {
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] 4.7
}
rect metal1 [expr {$xb2 + 0.205}] 2.34 [expr {$xb2 + 0.48}] 4.7

# supply straps
foreach {x y} [list [expr {$xe - 0.22}] 1.81 [expr {$xc + 0.22}] 2.02 \
        [expr {$xb1 - 0.22}] 2.02 [expr {$xb2 + 0.055}] 1.81] {
    vwire metal1 $x $y $vddtop 0.23
}
foreach x [list [expr {$xe - 0.22}] [expr {$xn + 0.22}] [expr {$xc - 0.22}] \
        [expr {$xb1 - 0.22}] [expr {$xb2 - 0.645}]] {
    vwire metal1 $x 5.185 $vsstop 0.23
}

# outputs
vwire metal1 [expr {$xe + 0.415}] 1.81 5.185
vwire metal1 [expr {$xn - 0.415}] 2.02 5.185
vwire metal1 [expr {$xb1 + 0.415}] 2.02 5.185
vwire metal1 [expr {$xb2 + 0.765}] 1.81 5.185

# nmid between the series pmos
hwire metal1 2.02 [expr {$xn + 0.22}] [expr {$xc - 0.22}] 0.23

# tracks
set t1 2.85
set t2 3.33
set t3 3.81
set t4 4.29

hwire metal2 $t1 -7.0 $xe
via1 $xe $t1

hwire metal2 $t2 [expr {$xe + 0.415}] $xn
via1 [expr {$xe + 0.415}] $t2
via1 $xn $t2

hwire metal2 $t3 -7.0 $xc
via1 $xc $t3

hwire metal2 $t4 [expr {$xn - 0.415}] $xb1
via1 [expr {$xn - 0.415}] $t4
via1 $xb1 $t4
via1 [expr {$xc + 0.22}] 5.185
vwire metal2 [expr {$xc + 0.22}] $t4 5.185

hwire metal2 $t1 [expr {$xb1 + 0.415}] $xb2g
via1 [expr {$xb1 + 0.415}] $t1
via1 $xb2g $t1

stack 0 $t2

# strongarm core, a mirror image about x = 0: the left half is drawn, the right half follows

set a 0.75
set xr3 -1.9
set xr1 -2.95
set xi -4.0
set xj -5.05

# rows: small pmos under the vdda rail, the latch pmos hanging from the same top
# edge, the inverter nmos under the well, latch nmos, input pair, tail
set yp 0
set y5 -0.79
set yi -1.6
set yn1 -4.38
set yn2 -6.23
set yt -7.48
set ym -8.35

# gate pads of the latch pair and of the inverter nmos
set ygatep [expr {$y5 - 1.32}]
set ygaten [expr {$yn1 + 1.275}]
set ygatei [expr {$yi + 0.485}]

# clkc runs above the pmos row, to the reset gates' upper contacts. ln from its
# reset device and sn run on one track beside the pmos row, and under the latch
# pmos ln and lp cross on two tracks
set yclk 0.53
set yreset -0.7
set yupper -2.55
set ylower -3.03
set yl -2.35
set ydip [expr {$yn1 - 0.7}]

device M5 pfet_01v8_lvt 2.0 0.35 -$a $y5 0 1
device M6 pfet_01v8_lvt 2.0 0.35 $a $y5 0 1
device MR1 pfet_01v8 0.42 0.15 $xr1 $yp 1 0
device MR2 pfet_01v8 0.42 0.15 [expr {-$xr1}] $yp 1 0
device MI1P pfet_01v8 0.42 0.15 $xi $yp 0 1
device MI2P pfet_01v8 0.42 0.15 [expr {-$xi}] $yp 0 1
device MJ1P pfet_01v8 0.42 0.15 $xj $yp 0 1
device MJ2P pfet_01v8 0.42 0.15 [expr {-$xj}] $yp 0 1
device MR3 pfet_01v8 0.42 0.15 $xr3 $yp 1 0
device MR4 pfet_01v8 0.42 0.15 [expr {-$xr3}] $yp 1 0

device MI1N nfet_01v8 0.42 0.15 $xi $yi 1 0
device MI2N nfet_01v8 0.42 0.15 [expr {-$xi}] $yi 1 0
device MJ1N nfet_01v8 0.42 0.15 $xj $yi 1 0
device MJ2N nfet_01v8 0.42 0.15 [expr {-$xj}] $yi 1 0
device M3 nfet_01v8_lvt 2.0 0.2 -$a $yn1 1 0
device M4 nfet_01v8_lvt 2.0 0.2 $a $yn1 1 0

# input pair between two dummies, all at one pitch
set xd [expr {-3 * $a}]
device M1 nfet_01v8 0.6 0.6 -$a $yn2 0 1
device M2 nfet_01v8 0.6 0.6 $a $yn2 0 1
device MDUM1 nfet_01v8 0.6 0.6 $xd $yn2 0 1
device MDUM2 nfet_01v8 0.6 0.6 [expr {-$xd}] $yn2 0 1

# tail turned so that its drain faces both input devices alike
device MT nfet_01v8 0.84 0.15 0 $yt 1 1 1

# vssa below the tail, shared with the latch below it
rail p -7.0 7.0 $ym

# vdda straps of the pmos row; the reset devices' straps step out past their gate contacts
foreach x [list [expr {-$a - 0.32}] [expr {$xi + 0.22}] [expr {$xj + 0.22}]] {
    mirror vwire metal1 $x $yp $vddtop 0.23
}
foreach x [list [expr {$xr1 - 0.415}] [expr {$xr3 - 0.415}]] {
    mirror vwire metal1 $x $yp $vddtop
}

# clkc to the four reset gates
hwire metal2 $yclk $xr1 [expr {-$xr1}]
mirror via1 $xr1 $yclk
mirror via1 $xr3 $yclk
via2 0 $yclk

# gate columns of the latch pair and of the inverters; the latch columns are
# narrowed to keep them clear of the ln and lp straps
mirror rect metal1 [expr {-$a - 0.155}] $ygatep [expr {-$a + 0.015}] $ygaten
mirror rect metal1 [expr {$xi - 0.025}] [expr {$yp - 0.485}] [expr {$xi + 0.145}] $ygatei
mirror rect metal1 [expr {$xj - 0.025}] [expr {$yp - 0.485}] [expr {$xj + 0.145}] $ygatei

# ln from m5 down to m3
set xln [expr {-$a + 0.425}]
set xg [expr {-$a - 0.07}]
mirror vwire metal1 [expr {$xln - 0.05}] $y5 $yn1 0.16

# ln from the reset device's drain and the inverter's gate over to m5's drain
set xdrain [expr {-$a + 0.32}]
mirror vwire metal1 [expr {$xr1 + 0.22}] $yp $yreset 0.23
mirror hwire metal2 $yreset $xi $xdrain
mirror via1 $xi $yreset
mirror via1 [expr {$xr1 + 0.22}] $yreset
mirror via1 $xdrain $yreset

# ln crosses on the upper track and lp on the lower. each is the other turned a
# half turn about the middle, so both pass the same wires at the same distances
hwire metal2 $yupper $xln [expr {-$xg}]
via1 $xln $yupper
via1 [expr {-$xg}] $yupper
hwire metal2 $ylower $xg [expr {-$xln}]
via1 [expr {-$xln}] $ylower
via1 $xg $ylower

# inverter outputs sn and snb, sn on to the second inverter
mirror vwire metal1 [expr {$xi - 0.415}] $yp $yi
mirror vwire metal1 [expr {$xj - 0.415}] $yp $yi
mirror hwire metal2 $yreset $xj [expr {$xi - 0.415}]
mirror via1 [expr {$xi - 0.415}] $yreset
mirror via1 $xj $yreset

# dip from the reset device's drain across to the strap between m3 and m1
set xdip [expr {-$a - 0.4}]
mirror vwire metal1 [expr {$xr3 + 0.22}] $yp $ydip 0.23
mirror vwire metal1 $xdip $yn1 $yn2 0.23
mirror hwire metal2 $ydip [expr {$xr3 + 0.22}] $xdip
mirror via1 [expr {$xr3 + 0.22}] $ydip
mirror via1 $xdip $ydip

# vssa of the inverters through a local tap, and on down to the dummies' tie and the edge strap
rail p [expr {$xj - 0.5}] [expr {$xi + 0.5}] $yl
rail p [expr {-$xi - 0.5}] [expr {-$xj + 0.5}] $yl
mirror vwire metal1 [expr {$xj + 0.22}] $yi $yl 0.23
mirror vwire metal1 [expr {$xi + 0.22}] $yi $yn2 0.23
mirror vwire metal1 -6.3 $yn2 $ym 0.3

# dummies tied to vssa on every terminal
mirror hwire metal1 $yn2 -6.45 [expr {$xd + 0.56}]
mirror rect metal1 [expr {$xd - 0.56}] [expr {$yn2 - 0.69}] [expr {$xd - 0.33}] $yn2
mirror rect metal1 [expr {$xd - 0.56}] [expr {$yn2 - 0.69}] [expr {$xd + 0.28}] [expr {$yn2 - 0.46}]

# tail from both input devices into the turned tail device
rect metal1 [expr {-$a + 0.33}] [expr {$yn2 - 0.3}] [expr {$a - 0.33}] [expr {$yn2 + 0.3}]
vwire metal1 0 $yn2 [expr {$yt + 0.22}] 0.4
rect metal1 -0.42 [expr {$yt - 0.22}] 0.42 $ym

# clkc down the axis to the tail gate, reached from both ends
vwire metal3 0 $t2 $yt 0.34
hwire metal2 $yt -0.695 0.695
mirror via1 -0.695 $yt
via2 0 $yt

# inputs out to the sides
set yin [expr {$yn2 - 0.575}]
mirror hwire metal2 $yin -7.0 -$a
mirror via1 -$a $yin 1

# sr latch and output buffer: q = nand(snb, qb), qb = nand(rnb, q), out = buffered q, qbd loads qb alike

set xb 0.6
set xs 1.7
set xo1 2.9
set xo2 4.1

# nmos row under the shared vssa rail, pmos row on the bottom vdda rail
set yln [expr {$ym - 0.69}]
set ylp [expr {$ym - 3.7}]
set vddbottom [expr {$ym - 4.99}]

device MQN2 nfet_01v8 0.42 0.15 -$xb $yln 0 1
device MRN2 nfet_01v8 0.42 0.15 $xb $yln 0 1
device MQN1 nfet_01v8 0.42 0.15 -$xs $yln 0 1
device MRN1 nfet_01v8 0.42 0.15 $xs $yln 0 1
device MO1N nfet_01v8 0.42 0.15 -$xo1 $yln 0 1
device MD1N nfet_01v8 0.42 0.15 $xo1 $yln 0 1

# the wider output devices keep their channel-side edge in line with the row
device MO2N nfet_01v8 0.5 0.15 -$xo2 [expr {$yln - 0.04}] 0 1

device MQP2 pfet_01v8 0.42 0.15 -$xb $ylp 1 0
device MRP2 pfet_01v8 0.42 0.15 $xb $ylp 1 0
device MQP1 pfet_01v8 0.42 0.15 -$xs $ylp 1 0
device MRP1 pfet_01v8 0.42 0.15 $xs $ylp 1 0
device MO1P pfet_01v8 0.42 0.15 -$xo1 $ylp 1 0
device MD1P pfet_01v8 0.42 0.15 $xo1 $ylp 1 0
device MO2P pfet_01v8 1 0.15 -$xo2 [expr {$ylp - 0.29}] 1 0

rail n -7.0 7.0 $vddbottom 0
rail n -6.2 6.2 $vddbottom

# gate columns
set gn [expr {$yln - 0.485}]
set gp [expr {$ylp + 0.53}]
foreach x [list $xb $xs $xo1] {
    mirror rect metal1 [expr {-$x - 0.145}] $gn [expr {-$x + 0.145}] $gp
}
rect metal1 [expr {-$xo2 - 0.145}] [expr {$gn - 0.08}] [expr {-$xo2 + 0.145}] $gp

# supply straps
foreach x [list [expr {-$xb + 0.22}] [expr {-$xo1 + 0.22}]] {
    mirror vwire metal1 $x $yln $ym 0.23
}
foreach x [list [expr {-$xb + 0.22}] [expr {-$xs - 0.22}] [expr {-$xo1 + 0.22}]] {
    mirror vwire metal1 $x $ylp $vddbottom 0.23
}
vwire metal1 [expr {-$xo2 + 0.22}] [expr {$yln - 0.04}] $ym 0.23
vwire metal1 [expr {-$xo2 + 0.22}] [expr {$ylp - 0.29}] $vddbottom 0.23

# series nmos and parallel pmos of each nand
mirror hwire metal1 $yln [expr {-$xs + 0.22}] [expr {-$xb - 0.22}] 0.23
mirror hwire metal1 $ylp [expr {-$xs + 0.22}] [expr {-$xb - 0.22}] 0.32

# buffer outputs
vwire metal1 [expr {-$xo2 - 0.415}] [expr {$yln - 0.04}] [expr {$ylp - 0.29}]
mirror vwire metal1 [expr {-$xo1 - 0.415}] $yln $ylp

# latch tracks
set tc [expr {$ym - 1.73}]
set td [expr {$ym - 2.21}]
set te [expr {$ym - 2.69}]

vwire metal1 [expr {-$xs - 0.415}] $yln $tc
vwire metal1 [expr {$xs + 0.415}] $yln $td

hwire metal2 $tc -$xo1 $xb
via1 -$xo1 $tc
via1 [expr {-$xs - 0.415}] $tc
via1 $xb $tc
vwire metal2 [expr {-($xs + $xb) / 2}] $tc $ylp
via1 [expr {-($xs + $xb) / 2}] $ylp

hwire metal2 $td -$xb $xo1
via1 $xo1 $td
via1 [expr {$xs + 0.415}] $td
via1 -$xb $td
vwire metal2 [expr {($xs + $xb) / 2}] $td $ylp
via1 [expr {($xs + $xb) / 2}] $ylp

# snb and rnb come down both sides of the core
set xsnb [expr {$xj - 0.415}]
mirror stack $xsnb $yi
vwire metal3 $xsnb $yi $td 0.34
vwire metal3 [expr {-$xsnb}] $yi $tc 0.34
via2 $xsnb $td
via2 [expr {-$xsnb}] $tc
hwire metal2 $td $xsnb -$xs
via1 -$xs $td
hwire metal2 $tc $xs [expr {-$xsnb}]
via1 $xs $tc

# qd to the output stage, out to the side
hwire metal2 $te -$xo2 [expr {-$xo1 - 0.415}]
via1 [expr {-$xo1 - 0.415}] $te
via1 -$xo2 $te
hwire metal2 $tc -7.0 [expr {-$xo2 - 0.415}]
via1 [expr {-$xo2 - 0.415}] $tc

# wells
rect nwell -6.45 -0.8 6.45 3.05
rect nwell [expr {-$a - 0.645}] [expr {$y5 - 1.5}] [expr {$a + 0.645}] -0.8
rect nwell -6.45 [expr {$vddbottom - 0.44}] 6.45 [expr {$ylp + 0.82}]

# vssa and vdda joined along the edges on metal3
vwire metal3 -6.75 $vsstop $ym 0.5
stack -6.75 $vsstop
stack -6.75 $ym
vwire metal3 6.75 $vddtop $vddbottom 0.5
stack 6.75 $vddtop
stack 6.75 $vddbottom

paint_cuts

# labels: ports in the schematic's order, then the inner nets that the benches probe
set index 0
foreach {name layer x y} [list INP metal2 -6.9 $yin INN metal2 6.9 $yin \
        CLK metal2 -6.9 $t3 EN metal2 -6.9 $t1 OUT metal2 -6.9 $tc \
        VDDA metal1 -6.9 $vddtop VSSA metal1 -6.9 $ym] {
    tag $name $layer $x $y
    port make [incr index]
}

tag ln metal1 [expr {$xln - 0.05}] $ygaten
tag lp metal1 [expr {-$xln + 0.05}] $ygaten
tag dip metal1 $xdip [expr {$yn2 + 0.6}]
tag din metal1 [expr {-$xdip}] [expr {$yn2 + 0.6}]
tag clkc metal3 0 $ydip
tag q metal2 [expr {-($xs + $xb) / 2}] [expr {$ylp + 0.6}]
tag qb metal2 [expr {($xs + $xb) / 2}] [expr {$ylp + 0.6}]

finish
