source [file join [file dirname [info script]] drawing.tcl]
begin vcm_bias

# metal1 onto a locali strip, such as a guard ring's side
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    lappend ::cuts [list mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
}

# substrate tap under a 0.5 um metal1 rail centred on y
proc rail {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    tap_strip p [expr {$x1 + 0.25}] [expr {$x2 - 0.25}] $y
}

# a resistor or capacitor generator's cell centred on x y, turned clockwise by
# turn degrees
proc passive {name model x y turn args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    if {$turn} {
        clockwise $turn
    }
    lassign [select bbox] lx ly ux uy
    move to [expr {[grid $x] - ($ux - $lx) / 2}] [expr {[grid $y] - ($uy - $ly) / 2}]
    select clear
}

# four capacitors in a 2 x 2 block on the left, each with its bottom-plate
# contact on the block's outer side. the gaps are filled with metal3 and
# metal4, so the four share one bottom plate and one top plate and stand only
# capm.2a's 0.84 um apart; plates of their own would need 1.2 um between the
# bottom plates. the generator draws the plate 0.73 um off its cell's centre,
# away from the contact
set side 26
set half 0.42
set xcell [expr {$half + $side / 2.0}]
set ycell [expr {$half + $side / 2.0 + 0.73}]

passive CV1 cap_mim_m3_1 -$xcell $ycell 270 w $side l $side
passive CV2 cap_mim_m3_1 $xcell $ycell 270 w $side l $side
passive CV3 cap_mim_m3_1 -$xcell -$ycell 90 w $side l $side
passive CV4 cap_mim_m3_1 $xcell -$ycell 90 w $side l $side

# outer edges of the plates: metal3 stands 0.2 um past the mim layer, 1.66 um
# on the contact's side, and the top plate's metal4 0.195 um inside it
set xcap [expr {$half + $side}]
set ycap [expr {$half + $side}]
set xtopplate [expr {$xcap - 0.195}]
set ytopplate [expr {$ycap - 0.195}]

hwire metal3 0 [expr {-$xcap - 0.2}] [expr {$xcap + 0.2}] [expr {2 * ($half - 0.2)}]
vwire metal3 0 [expr {-$ycap - 1.66}] [expr {$ycap + 1.66}] [expr {2 * ($half - 0.2)}]
hwire metal4 0 -$xtopplate $xtopplate [expr {2 * ($half + 0.195)}]
vwire metal4 0 -$ytopplate $ytopplate [expr {2 * ($half + 0.195)}]

# the five segments of rb stand beside the block, their lower ends at a fixed
# height, and the two devices and the vssa rail below them
set length 16.34
set reach [expr {$length / 2.0}]
set xrb [expr {$xcap + 3.32}]
set yrb [expr {$ycap - 29.94 + $reach}]
set pitch 0.83

passive RB res_high_po_0p35 $xrb $yrb 0 w 0.35 l $length nx 5 guard 1

foreach i {1 2 3 4 5} {
    set xs($i) [expr {$xrb + ($i - 3) * $pitch}]
}

# where the straps start on the lower right capacitor's bottom and top plates.
# the kit's klayout deck takes a narrow wire leaving a plate 3 um or wider
# for one too close to it (m3.3ab, m4.5ab), so both leave as wide tabs
set xbottom $xcap
set xtop [expr {$xcap - 0.43}]
set tab 3.2

# the diode's drain sits straight below rb's last segment; it is drawn as the
# comparator's input devices, whose threshold vcm follows
set yt [expr {$yrb - $reach - 4.385}]
set yr [expr {$yrb - $reach - 5.685}]
set xrep [expr {$xs(1) + 0.445}]
set xrept [expr {$xrep + 1.3}]
set xright [expr {$xrb + 2.69}]

device MREP nfet_01v8 0.6 0.6 $xrep $yt 0 1
device MREPT nfet_01v8 0.42 0.15 $xrept $yt 1 0

rail [expr {$xcap + 0.37}] $xright $yr

# lower side of the guard ring and rb's heads, as the generator draws them
set yring [expr {$yrb - $reach - 2.645}]
set yheadlow [expr {$yrb + $reach - 0.055}]
set yheadhigh [expr {$yrb + $reach + 2.05}]
set yup [expr {$yrb + $reach + 0.985}]
set ydown [expr {$yrb - $reach - 0.985}]

# rb in series: segment heads joined alternately at the top and at the bottom
hwire metal1 $yup [expr {$xs(1) - 0.125}] [expr {$xs(2) + 0.125}] 0.3
hwire metal1 $yup [expr {$xs(3) - 0.125}] [expr {$xs(4) + 0.125}] 0.3
hwire metal1 $ydown [expr {$xs(2) - 0.125}] [expr {$xs(3) + 0.125}] 0.3
hwire metal1 $ydown [expr {$xs(4) - 0.125}] [expr {$xs(5) + 0.125}] 0.3

# vcm: rb's lower head down into the diode
vwire metal1 $xs(1) $ydown $yt 0.23
rect metal1 [expr {$xrep - 0.56}] [expr {$yt - 0.69}] [expr {$xrep - 0.33}] $yt
rect metal1 [expr {$xrep - 0.56}] [expr {$yt - 0.69}] [expr {$xrep + 0.28}] [expr {$yt - 0.46}]

# rept between the diode and the tail replica
hwire metal1 $yt [expr {$xrep + 0.445}] [expr {$xrept - 0.22}] 0.23

# vssa: tail replica source, the guard ring and the capacitors' bottom plate
vwire metal1 [expr {$xrept + 0.22}] $yt $yr 0.23
mcon [expr {$xrb + 1.69}] $yring
vwire metal1 [expr {$xrb + 1.69}] $yring $yr 0.29
set xstack [expr {$xcap + 0.72}]
hwire metal3 $yr $xbottom [expr {$xstack + 0.17}] $tab
stack $xstack $yr

# vdda to the tail replica's gate
set ygate [expr {$yt + 0.485}]
via1 $xrept $ygate 1
hwire metal2 $ygate $xrept $xright

# vcm: up from rb's lower head to the top plate; the stack stands 1.34 um
# clear of the capacitor, as metal3 that is not its bottom plate must
via1 $xs(1) $ydown
via2 $xs(1) $ydown
via3 $xs(1) $ydown
hwire metal4 $ydown $xtop [expr {$xs(1) + 0.2}] $tab

# vref on the upper head of rb's first segment, the outermost
rect metal1 [expr {$xs(5) - 0.125}] $yheadlow [expr {$xs(5) + 0.125}] $yheadhigh

paint_cuts

# labels: ports in the schematic's order
set index 0
foreach {name layer x y} [list VCM metal2 $xs(1) $ydown VREF metal1 $xs(5) [expr {$yrb + $reach + 1.685}] \
        VDDA metal2 [expr {$xright - 0.1}] $ygate VSSA metal1 [expr {$xright - 0.1}] $yr] {
    tag $name $layer $x $y
    port make [incr index]
}

finish
