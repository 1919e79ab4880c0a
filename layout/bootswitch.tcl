source [file join [file dirname [info script]] drawing.tcl]
begin bootswitch

# a thick-oxide device with upright fingers and its channel centred on x y
proc transistor {name model w l nf x y top bottom} {
    place $name $model $x $y w $w l $l nf $nf guard 0 topc $top botc $bottom
    set ::size($name) [list $x $y $w $l $nf $model]
}

# source and drain strips count from the left, and so do fingers
proc strip {name i} {
    lassign $::size($name) x y w l nf
    expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}
}

proc finger {name k} {
    lassign $::size($name) x y w l nf
    expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

proc left {name} { expr {[strip $name 0] - 0.145} }
proc right {name} { expr {[strip $name [lindex $::size($name) 4]] + 0.145} }
proc top {name} { lassign $::size($name) x y w; expr {$y + $w / 2.0} }
proc bottom {name} { lassign $::size($name) x y w; expr {$y - $w / 2.0} }

# centre of the gate contact row above the device; the pmos rows stand further off
proc pad {name} {
    expr {[top $name] + ([string match p* [lindex $::size($name) 5]] ? 0.32 : 0.275)}
}

# thick-oxide tap with its contacts and a metal1 strip, along the longer side
proc tap {kind x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect mv${kind}sd [expr {$x1 + 0.25}] $y1 [expr {$x2 - 0.25}] $y2
        rect locali [expr {$x1 + 0.29}] [expr {$y - 0.085}] [expr {$x2 - 0.29}] [expr {$y + 0.085}]
        set cut [list [expr {$x1 + 0.37}] [expr {$y - 0.085}] [expr {$x2 - 0.37}] [expr {$y + 0.085}]]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        rect mv${kind}sd $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
        rect locali [expr {$x - 0.085}] [expr {$y1 + 0.09}] [expr {$x + 0.085}] [expr {$y2 - 0.09}]
        set cut [list [expr {$x - 0.085}] [expr {$y1 + 0.17}] [expr {$x + 0.085}] [expr {$y2 - 0.17}]]
    }
    lappend ::cuts [list mv${kind}sc {*}$cut]
    lappend ::cuts [list mcon {*}$cut]
}

proc stack4 {x y} {
    stack $x $y
    via3 $x $y
}

# via1 on a strip, and metal2 across to a column beside the device
proc jog {name i y column} {
    via1 [strip $name $i] $y
    hwire metal2 $y $column [strip $name $i]
}

# a gate contact taken up in metal2 to its track
proc rise {x y1 y2} {
    via1 $x $y1 1
    vwire metal2 $x $y1 $y2
    via2 $x $y2
}

set xright 31.0

# segment row: the input device and the eleven sampling segments on one gate line

set yt 14.5
set yspine [expr {$yt + 0.275}]
set ybp 3.2
set yvin {6.25 7.5 8.75}
set ycb 12

# the segments stand close enough for their thick-oxide markers to merge;
# wider gaps leave slivers of marker spacing beside the short segments
set gap 0.34

set cursor 0.8
foreach {name w nf l} {MIN 10 2 0.5 MS10 0.42 1 0.6 MS9 12 8 0.5 MS8 12 4 0.5 MS7 12 2 0.5
        MS6 12 1 0.5 MS5 6 1 0.5 MS4 3 1 0.5 MS3 2 1 0.5 MS2 1 1 0.5 MS1 0.42 1 0.5
        MS0 0.42 1 0.6} {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    transistor $name nfet_g5v0d10v5 $w $l $nf [expr {$cursor + $half}] [expr {$yt - $w / 2.0}] 1 0
    set cursor [expr {$cursor + 2 * $half + $gap}]
    lappend segments $name
}

# g
rect metal1 [expr {[finger MIN 0] - 0.23}] [expr {$yt + 0.16}] [expr {[finger MS0 0] + 0.28}] [expr {$yt + 0.39}]

# sources onto the input band; the short segments reach it on metal1
foreach name $segments {
    set nf [lindex $::size($name) 4]
    for {set i 1} {$i <= $nf} {incr i 2} {
        set xs [strip $name $i]
        if {[bottom $name] > [lindex $yvin 0]} {
            vwire metal1 $xs [expr {[lindex $yvin end] - 0.16}] [bottom $name] 0.23
            stack $xs [lindex $yvin end]
        } else {
            foreach y $yvin {
                stack $xs $y
            }
        }
    }
}
hwire metal3 [lindex $yvin 1] 0 [expr {[strip MS0 1] + 0.4}] 3.2

# drains onto a strap for each segment, and down to the bottom edge
foreach name [lrange $segments 1 end] {
    set nf [lindex $::size($name) 4]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set xd [strip $name $i]
        vwire metal1 $xd [expr {$ybp - 0.16}] [bottom $name] 0.23
        via1 $xd $ybp
    }
    hwire metal2 $ybp [strip $name 0] [strip $name $nf]
    vwire metal2 [strip $name 0] 0 $ybp
}

# input device drains to cb
set xcb 0.5
foreach i {0 2} {
    via1 [strip MIN $i] $ycb
}
hwire metal2 $ycb $xcb [strip MIN 2]

# vssa and the substrate tap under the segments
tap p 0.15 0.81 $xright 1.19

# device row: nmos on a substrate tap, the charge devices in their own well
# on ct, and the buffer pmos in a vdda well

set yd 16.8
set yrail 15.65

set cursor 0.8
foreach {name w} {MC1 4 M7 4 MI2N 6 MI1N 4 MI0N 1 MG 8} {
    transistor $name nfet_g5v0d10v5 $w 0.5 1 [expr {$cursor + 0.54}] [expr {$yd + $w / 2.0}] 1 0
    set cursor [expr {$cursor + 1.68}]
}
tap p 0.15 [expr {$yrail - 0.19}] [expr {[strip MG 0] + 0.3}] [expr {$yrail + 0.19}]
vwire metal1 0.3 0.81 [expr {$yrail + 0.25}] 0.3

set xwell 10.9
transistor M4 pfet_g5v0d10v5 1 0.5 1 [expr {$xwell + 1.04}] [expr {$yd + 0.5}] 0 1
transistor M8 pfet_g5v0d10v5 8 0.5 2 [expr {$xwell + 2.98}] [expr {$yd + 4}] 1 0
transistor MC2 pfet_g5v0d10v5 4 0.5 1 [expr {$xwell + 5.19}] [expr {$yd + 2}] 0 1
set xtap [expr {[right MC2] + 0.58}]
tap n [expr {$xtap - 0.21}] [expr {$yd + 0.2}] [expr {$xtap + 0.21}] [expr {$yd + 7.2}]
rect nwell $xwell [expr {$yd - 0.6}] [expr {$xtap + 0.6}] [expr {$yd + 8.5}]

set xvdd 20.4
transistor MI0P pfet_g5v0d10v5 2 0.5 1 [expr {$xvdd + 1.04}] [expr {$yd + 1}] 1 0
transistor MI1P pfet_g5v0d10v5 8 0.5 1 [expr {$xvdd + 2.72}] [expr {$yd + 4}] 1 0
transistor MI2P pfet_g5v0d10v5 6 0.5 2 [expr {$xvdd + 4.795}] [expr {$yd + 3}] 1 0
tap n $xvdd [expr {$yrail - 0.19}] $xright [expr {$yrail + 0.19}]
rect nwell [expr {$xvdd - 0.3}] 15.1 [expr {$xright + 0.2}] [expr {$yd + 8.5}]

# g: drains of m8 and mg, gates of m4 and mc2
foreach x [list [strip MG 1] [strip M8 0] [strip M8 2]] {
    vwire metal1 $x $yspine $yd 0.23
}
foreach name {M4 MC2} {
    vwire metal1 [finger $name 0] $yspine [expr {$yd - 0.3}] 0.23
}

# sources down to their rails
foreach {name i} {MC1 1 M7 1 MI2N 1 MI1N 1 MI0N 1 MG 0 MI0P 0 MI1P 0 MI2P 1} {
    vwire metal1 [strip $name $i] $yrail $yd 0.23
}

# tracks over the row in metal3, which keeps 1.34 um below the capacitor
array set ytrack {P 25.9 SN 26.6 SB 27.3 SX 28.0 SAMPLE 28.7}

# outputs
set yjog [expr {$yd + 0.5}]
foreach {name i net side} {M7 0 P -1 MI2N 0 SN -1 MI1N 0 SB -1 MI0N 0 SX -1
        MI0P 1 SX 1 MI1P 1 SB 1 MI2P 2 SN 1} {
    if {$side < 0} {
        set column [expr {[left $name] - 0.3}]
    } else {
        set column [expr {[right $name] + 0.3}]
    }
    jog $name $i $yjog $column
    vwire metal2 $column $yjog $ytrack($net)
    via2 $column $ytrack($net)
    lappend reach($net) $column
}
jog MI2P 0 $yjog [strip MI2P 2]

# gates
foreach {name net} {MC1 SN M7 SB MI2N SB MI1N SX MI0N SAMPLE MG SN MI0P SAMPLE MI1P SX} {
    rise [finger $name 0] [pad $name] $ytrack($net)
    lappend reach($net) [finger $name 0]
}
foreach {name net} {MI2P SB M8 P} {
    hwire metal1 [pad $name] [finger $name 0] [finger $name 1] 0.23
    rise [strip $name 1] [pad $name] $ytrack($net)
    lappend reach($net) [strip $name 1]
}

# p from m4
via1 [strip M4 0] $yjog
vwire metal2 [strip M4 0] $yjog $ytrack(P)
via2 [strip M4 0] $ytrack(P)
lappend reach(P) [strip M4 0]

# vdda of mc2 across to the buffer well
jog MC2 1 $yjog [strip MI0P 0]
via1 [strip MI0P 0] $yjog

# cb from mc1
jog MC1 0 $yjog $xcb

lappend reach(SAMPLE) $xright
foreach net {P SN SB SX SAMPLE} {
    hwire metal3 $ytrack($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] 0.3
}

# bootstrap capacitor: ct on the top plate, cb on the bottom plate

set xcap 0.5
set ycap 30.3
set xcap2 [expr {$xcap + 30}]
set ycap2 [expr {$ycap + 66}]
rect mimcap $xcap $ycap $xcap2 $ycap2
rect mimcapcontact [expr {$xcap + 0.2}] [expr {$ycap + 0.2}] [expr {$xcap2 - 0.2}] [expr {$ycap2 - 0.2}]
rect metal4 [expr {$xcap + 0.195}] [expr {$ycap + 0.195}] [expr {$xcap2 - 0.195}] [expr {$ycap2 - 0.195}]

# the kit's klayout deck takes a narrow wire leaving a plate 3 um or wider
# for one too close to it (m3.3ab, m4.5ab), so cb's via sits inside the bottom
# plate, which reaches 0.9 um below the mim layer, and ct leaves as a wide tab
rect metal3 [expr {$xcap - 0.2}] [expr {$ycap - 0.9}] [expr {$xcap2 + 0.2}] [expr {$ycap2 + 0.2}]
vwire metal2 $xcb $ycb [expr {$ycap - 0.6}]
via2 $xcb [expr {$ycap - 0.6}]

# ct: the charge devices and their well tap up to the top plate
foreach {x y} [list [strip M4 1] $yjog [strip M8 1] [expr {$yd + 4}] \
        [strip MC2 0] [expr {$yd + 2}] $xtap [expr {$yd + 3.7}]] {
    stack4 $x $y
}
rect metal4 [expr {[strip M4 1] - 0.3}] [expr {$yjog - 0.3}] [expr {$xtap + 0.3}] [expr {$ycap + 0.5}]

paint_cuts

# labels: ports in the schematic's order, then g
set ports [list VIN metal3 0.2 [lindex $yvin 1]]
foreach name [lrange $segments 1 end] {
    lappend ports BP\[[string range $name 2 end]\] metal2 [strip $name 0] 0.15
}
lappend ports SAMPLE metal3 [expr {$xright - 0.2}] $ytrack(SAMPLE) \
    VDDA metal1 [expr {$xright - 0.2}] $yrail VSSA metal1 [expr {$xright - 0.2}] 1.0

set index 0
foreach {name layer x y} $ports {
    tag $name $layer $x $y
    port make [incr index]
}

tag G metal1 [finger MS9 3] $yspine

finish
