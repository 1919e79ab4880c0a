# the cells are written to build/layout under the directory magic starts in,
# which must be the project root
set out [file join [pwd] build layout]
file mkdir $out
units internal
load vcm_bias

# magic's start-up cell, which writeall would otherwise try to save
cellname delete "(UNNAMED)"

# coordinates are microns, the grid is 5 nm
proc grid {v} { expr {int(round($v * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# cuts go in last, so that no later wire paints over them
set cuts {}

proc via1 {x y {across 0}} {
    set dx [expr {$across ? 0.16 : 0.13}]
    set dy [expr {$across ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    lappend ::cuts [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    lappend ::cuts [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

# the metal3 pad is large enough on its own for the minimum area
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend ::cuts [list via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# metal1 onto a locali strip, such as a guard ring's side
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    lappend ::cuts [list mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
}

# substrate tap under a 0.5 um metal1 rail centred on y
proc rail {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set t1 [expr {$x1 + 0.25}]
    set t2 [expr {$x2 - 0.25}]
    rect psd $t1 [expr {$y - 0.19}] $t2 [expr {$y + 0.19}]
    rect locali [expr {$t1 + 0.04}] [expr {$y - 0.085}] [expr {$t2 - 0.04}] [expr {$y + 0.085}]
    lappend ::cuts [list psc [expr {$t1 + 0.12}] [expr {$y - 0.085}] [expr {$t2 - 0.12}] [expr {$y + 0.085}]]
    lappend ::cuts [list mcon [expr {$t1 + 0.12}] [expr {$y - 0.085}] [expr {$t2 - 0.12}] [expr {$y + 0.085}]]
}

# one single-finger device with its channel centred on x y, gate contact above
# (top 1) or below (bottom 1), drawn as the comparator draws its own
proc device {name model w l x y top bottom} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf 1 guard 0 topc $top botc $bottom
    set cell [instance list celldef $name]

    load $cell
    select top cell
    lassign [box values] lx ly ux uy
    select clear
    select area nmos
    lassign [select bbox] c1 c2 c3 c4
    select clear
    load vcm_bias

    set cx [expr {($c1 + $c3) / 2}]
    set cy [expr {($c2 + $c4) / 2}]
    select cell $name
    move to [expr {[grid $x] - ($cx - $lx)}] [expr {[grid $y] - ($cy - $ly)}]
    select clear
}

# a resistor or capacitor generator's cell centred on x y; flip 1 mirrors it left to right
proc passive {name model x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [select bbox] lx ly ux uy
    move to [expr {[grid $x] - ($ux - $lx) / 2}] [expr {[grid $y] - ($uy - $ly) / 2}]
    select clear
}

# capacitor on the left with its top plate towards the resistors; riso and the
# five segments of rb stand beside it at about its height
set xriso 17.5
set xrb 21.31
set pitch 0.83

passive CV cap_mim_m3_1 0 0 1 w 30 l 30
passive RISO res_high_po_0p35 $xriso 0 0 w 0.35 l 28 nx 1 guard 1
passive RB res_high_po_0p35 $xrb 0 0 w 0.35 l 27.23 nx 5 guard 1

foreach i {1 2 3 4 5} {
    set xs($i) [expr {$xrb + ($i - 3) * $pitch}]
}

# the two devices under the resistors, above the vssa rail; the diode is drawn
# as the comparator's input devices, whose threshold vcm follows
set yt -18.0
set yr -19.3
set xrep 18.795
set xrept 19.895
set xright 24.0

device MREP nfet_01v8 0.7 0.15 $xrep $yt 0 1
device MREPT nfet_01v8 0.42 0.15 $xrept $yt 1 0

rail -15.93 $xright $yr

# lower sides of the guard rings and rb's upper heads, as the generators draw them
set yringriso -16.645
set yringrb -16.26
set yheadlow 13.56
set yheadhigh 15.665

# rb in series: segment heads joined alternately at the top and at the bottom
set yhead 14.6
hwire metal1 $yhead [expr {$xs(1) - 0.125}] [expr {$xs(2) + 0.125}] 0.3
hwire metal1 $yhead [expr {$xs(3) - 0.125}] [expr {$xs(4) + 0.125}] 0.3
hwire metal1 -$yhead [expr {$xs(2) - 0.125}] [expr {$xs(3) + 0.125}] 0.3
hwire metal1 -$yhead [expr {$xs(4) - 0.125}] [expr {$xs(5) + 0.125}] 0.3

# rep: rb's last segment and riso's lower head, down into the diode
set xdrain [expr {$xrep - 0.22}]
hwire metal1 -$yhead [expr {$xriso - 0.125}] [expr {$xs(1) + 0.125}] 0.3
vwire metal1 $xdrain -$yhead $yt 0.23
rect metal1 [expr {$xrep - 0.335}] [expr {$yt - 0.74}] [expr {$xrep - 0.105}] $yt
rect metal1 [expr {$xrep - 0.335}] [expr {$yt - 0.74}] [expr {$xrep + 0.145}] [expr {$yt - 0.51}]

# rept between the diode and the tail replica
hwire metal1 $yt [expr {$xrep + 0.22}] [expr {$xrept - 0.22}] 0.23

# vssa: tail replica source, both guard rings and the capacitor's bottom plate
vwire metal1 [expr {$xrept + 0.22}] $yt $yr 0.23
mcon 17.0 $yringriso
vwire metal1 17.0 $yringriso $yr 0.29
mcon 23.0 $yringrb
vwire metal1 23.0 $yringrb $yr 0.29
foreach x {-10.0 0.0 10.0} {
    vwire metal3 $x -15.0 $yr 0.5
    stack $x $yr
}

# vdda to the tail replica's gate
set ygate [expr {$yt + 0.485}]
via1 $xrept $ygate 1
hwire metal2 $ygate $xrept $xright

# vcm: riso's upper head up to the top plate
via1 $xriso $yhead
via2 $xriso $yhead
via3 $xriso $yhead
hwire metal4 $yhead 14.8 [expr {$xriso + 0.2}] 0.4

# vref on the upper head of rb's first segment, the outermost
rect metal1 [expr {$xs(5) - 0.125}] $yheadlow [expr {$xs(5) + 0.125}] $yheadhigh

foreach cut $cuts {
    lassign $cut layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# labels: ports in the schematic's order
proc tag {name layer x y} {
    box [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
}

set index 0
foreach {name layer x y} [list VCM metal2 $xriso $yhead VREF metal1 $xs(5) 15.3 \
        VDDA metal2 [expr {$xright - 0.1}] $ygate VSSA metal1 [expr {$xright - 0.1}] $yr] {
    tag $name $layer $x $y
    port make [incr index]
}

select top cell
cd $out
writeall force
gds write vcm_bias
quit -noprompt
