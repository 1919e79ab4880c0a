source [file join [file dirname [info script]] drawing.tcl]
begin drivers

# rows, top to bottom, about the plate collector at y = 0
set ytop 15.1
set ytrack 9.55
set yvddtop 8.65
set yvref 6.95
set yp 0.85
set ygate 0.53
set yn -0.85
set yvss -4.95
set upper2 -5.75
set upper1 -6.17
set ynpre -9.12
set level1 -9.45
set level2 -9.89
set yppre -10.22
set ystack -10.8
set lower1 -13.17
set lower2 -13.59
set yvdd -14.39
set ybottom -15.0

# tallest finger per row
set rowp 4.8
set rown 3.2
set rowpre 2.67
set rowswitch 2.0

# strap levels of the twin shorts
set bankup1 3.15
set bankup2 3.57
set bankdown1 -3.15
set bankdown2 -3.57

# slices are drawn in u, which runs outward from a slice's inner edge, so that
# the N half comes out as the mirror image of the P half
set origin 0
set sense 1
proc x {u} { expr {$::origin + $::sense * $u} }
proc shape {layer ua ya ub yb} { rect $layer [x $ua] $ya [x $ub] $yb }
proc cut {layer ua ya ub yb} { lappend ::cuts [list $layer [x $ua] $ya [x $ub] $yb] }
proc via1at {u y {across 1}} { via1 [x $u] $y $across }

# via2 onto a 0.28 um strap
proc via2at {u y} {
    set c [x $u]
    rect metal2 [expr {$c - 0.185}] [expr {$y - 0.14}] [expr {$c + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$c - 0.17}] [expr {$y - 0.17}] [expr {$c + 0.17}] [expr {$y + 0.17}]
    lappend ::cuts [list via2 [expr {$c - 0.14}] [expr {$y - 0.14}] [expr {$c + 0.14}] [expr {$y + 0.14}]]
}

proc stackat {u y} { stack [x $u] $y }
proc strap {y ua ub} { shape metal2 [expr {min($ua, $ub) - 0.185}] [expr {$y - 0.14}] [expr {max($ua, $ub) + 0.185}] [expr {$y + 0.14}] }
proc riser {u ya yb} { shape metal3 [expr {$u - 0.17}] $ya [expr {$u + 0.17}] $yb }
proc strip {u ya yb} { shape metal1 [expr {$u - 0.115}] $ya [expr {$u + 0.115}] $yb }

proc snap {v} { expr {round($v * 200.0) / 200.0} }
proc count {w h} { expr {int(ceil($w / $h - 1e-6))} }

# contact columns and gates at 0.48 um pitch
proc column {u0 j} { expr {$u0 + 0.145 + 0.48 * $j} }
proc gate {u0 k} { expr {$u0 + 0.385 + 0.48 * $k} }
proc span {n} { expr {0.48 * $n + 0.29} }

# fingers with contacted columns
proc fingers {kind u0 y1 y2 n} {
    shape ${kind}diff $u0 $y1 [expr {$u0 + [span $n]}] $y2
    for {set j 0} {$j <= $n} {incr j} {
        set c [column $u0 $j]
        shape locali [expr {$c - 0.085}] [expr {$y1 - 0.02}] [expr {$c + 0.085}] [expr {$y2 + 0.02}]
        strip $c $y1 $y2
        cut ${kind}dc [expr {$c - 0.085}] [expr {$y1 + 0.06}] [expr {$c + 0.085}] [expr {$y2 - 0.06}]
        cut mcon [expr {$c - 0.085}] [expr {$y1 + 0.06}] [expr {$c + 0.085}] [expr {$y2 - 0.06}]
    }
}

# gate bar on the drain side, up to its strap
proc bar {u0 n tip y} {
    for {set k 0} {$k < $n} {incr k} {
        set g [gate $u0 $k]
        shape poly [expr {$g - 0.075}] $tip [expr {$g + 0.075}] $y
    }
    set first [column $u0 0]
    set last [column $u0 $n]
    shape poly [expr {$first - 0.165}] [expr {$y - 0.165}] [expr {$last + 0.165}] [expr {$y + 0.165}]
    shape locali [expr {$first - 0.165}] [expr {$y - 0.085}] [expr {$last + 0.165}] [expr {$y + 0.085}]
    cut pc [expr {$first - 0.085}] [expr {$y - 0.085}] [expr {$last + 0.085}] [expr {$y + 0.085}]
    for {set j 0} {$j <= $n} {incr j 2} {
        set c [column $u0 $j]
        cut mcon [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
        via1at $c $y
    }
    strap $y $first [column $u0 [expr {$n - $n % 2}]]
}

# output device, drains to the plate collector
proc output {kind u0 w n} {
    set f [snap [expr {$w / $n}]]
    if {$kind eq "p"} {
        set y1 $::yp
        set y2 [expr {$::yp + $f}]
        fingers p $u0 $y1 $y2 $n
        bar $u0 $n [expr {$y2 + 0.13}] $::ygate
        set inner $y1
        set rail [expr {$::yvref - 1.0}]
    } else {
        set y1 [expr {$::yn - $f}]
        set y2 $::yn
        fingers n $u0 $y1 $y2 $n
        bar $u0 $n [expr {$y1 - 0.13}] [expr {-$::ygate}]
        set inner $y2
        set rail [expr {$::yvss + 0.5}]
    }
    for {set j 0} {$j <= $n} {incr j} {
        set c [column $u0 $j]
        if {$j % 2} {
            strip $c 0 $inner
            via1at $c 0 0
        } else {
            strip $c [expr {$kind eq "p" ? $y2 : $y1}] $rail
        }
    }
}

# nmos over the enable buses and pmos under them on shared gates. levels gives
# each gate's contact row, above and below give each column's strap, or 0 for
# its rail
proc block {u0 g fn fp levels above below} {
    set top [expr {$::ynpre + $fn}]
    set bottom [expr {$::yppre - $fp}]
    fingers n $u0 $::ynpre $top $g
    fingers p $u0 $bottom $::yppre $g

    # gates and contact rows
    for {set k 0} {$k < $g} {incr k} {
        set c [gate $u0 $k]
        set y [lindex $levels $k]
        shape poly [expr {$c - 0.075}] [expr {$bottom - 0.13}] [expr {$c + 0.075}] [expr {$top + 0.13}]
        shape poly [expr {$c - 0.135}] [expr {$y - 0.165}] [expr {$c + 0.135}] [expr {$y + 0.165}]
        cut pc [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
        if {$k + 1 < $g && [lindex $levels [expr {$k + 1}]] == $y} {
            shape poly $c [expr {$y - 0.165}] [expr {$c + 0.48}] [expr {$y + 0.165}]
        }
        lappend row($y) $c
    }
    foreach y [array names row] {
        set first [tcl::mathfunc::min {*}$row($y)]
        set last [tcl::mathfunc::max {*}$row($y)]
        shape locali [expr {$first - 0.165}] [expr {$y - 0.085}] [expr {$last + 0.165}] [expr {$y + 0.085}]
    }

    # strips to rails and straps
    for {set j 0} {$j <= $g} {incr j} {
        set c [column $u0 $j]
        set y [lindex $above $j]
        if {$y == 0} {
            strip $c $top [expr {$::yvss - 0.5}]
        } else {
            strip $c $top $y
            via1at $c $y
            lappend up($y) $c
        }
        set y [lindex $below $j]
        if {$y == 0} {
            strip $c [expr {$::yvdd + 0.5}] $bottom
        } else {
            strip $c $y $bottom
            via1at $c $y
            lappend down($y) $c
        }
    }
    foreach y [concat [array names up] [array names down]] {
        set list [expr {[info exists up($y)] ? $up($y) : $down($y)}]
        strap $y [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]
    }
}

# contact on a contact row, up to its bus if asked
proc tap {u y {bus 0}} {
    cut mcon [expr {$u - 0.085}] [expr {$y - 0.085}] [expr {$u + 0.085}] [expr {$y + 0.085}]
    if {$bus} {
        via1at $u $y
    } else {
        shape metal1 [expr {$u - 0.16}] [expr {$y - 0.13}] [expr {$u + 0.16}] [expr {$y + 0.13}]
    }
}

# from a contact row down to metal3
proc drop {u y} {
    shape metal1 [expr {$u - 0.13}] $::ystack [expr {$u + 0.13}] $y
    stackat $u $::ystack
}

proc li {ua ub y} { shape locali [expr {min($ua, $ub) - 0.085}] [expr {$y - 0.085}] [expr {max($ua, $ub) + 0.085}] [expr {$y + 0.085}] }

proc units {bit} { expr {$bit == 10 ? 1 : 1 << $bit} }
proc size {w floor} { expr {max($floor, round($w * 100.0) / 100.0)} }

# one slice. the widths and fingers repeat those of design/drivers_slices.py,
# and the two must be changed together
proc slice {side bit} {
    set units [units $bit]
    set wn [size [expr {32.0 * $units / 512}] 0.42]
    set wp [size [expr {96.0 * $units / 512}] 0.42]
    set nandn [size [expr {$wp / 12}] 0.84]
    set nandp [size [expr {$wp / 24}] 0.84]
    set norn [size [expr {$wn / 12}] 0.42]
    set norp [size [expr {$wn / 3}] 1.68]
    set outp [count $wp $::rowp]
    set outn [count $wn $::rown]
    set nand [count [expr {max($nandn, $nandp)}] $::rowpre]
    set nor [count [expr {max($norn, $norp)}] $::rowpre]

    set unand 0.4
    set unor [expr {$unand + [span [expr {2 * $nand}]] + 1.2}]
    set ugp [expr {$unand + [span [expr {2 * $nand}]] / 2}]
    set ugap [expr {$unor - 0.6}]
    set ugn [expr {$unor + [span [expr {2 * $nor}]] / 2}]

    # nand to gp
    for {set k 0} {$k < 2 * $nand} {incr k} {
        lappend levels [expr {$k % 4 == 0 || $k % 4 == 3 ? $::level1 : $::level2}]
    }
    for {set j 0} {$j <= 2 * $nand} {incr j} {
        lappend above [lindex [list 0 $::upper1 $::upper2 $::upper1] [expr {$j % 4}]]
        lappend below [expr {$j % 2 ? $::lower1 : 0}]
    }
    block $unand [expr {2 * $nand}] [snap [expr {$nandn / $nand}]] [snap [expr {$nandp / $nand}]] $levels $above $below
    strap $::upper2 $ugp [column $unand 2]
    strap $::lower1 $ugp [column $unand 1]
    tap [gate $unand 1] $::level2 1
    li [gate $unand 0] [expr {$ugap - 0.3}] $::level1

    # nor to gn
    set levels {}
    set above {}
    set below {}
    for {set k 0} {$k < 2 * $nor} {incr k} {
        lappend levels [expr {$k % 4 == 0 || $k % 4 == 3 ? $::level1 : $::level2}]
    }
    for {set j 0} {$j <= 2 * $nor} {incr j} {
        lappend above [expr {$j % 2 ? $::upper1 : 0}]
        lappend below [lindex [list 0 $::lower1 $::lower2 $::lower1] [expr {$j % 4}]]
    }
    block $unor [expr {2 * $nor}] [snap [expr {$norn / $nor}]] [snap [expr {$norp / $nor}]] $levels $above $below
    strap $::upper1 $ugn [column $unor 1]
    strap $::lower2 $ugn [column $unor 2]
    tap [gate $unor 0] $::level1 1
    li [gate $unor 1] [expr {$ugap + 0.3}] $::level2

    # data input
    tap [expr {$ugap - 0.3}] $::level1
    tap [expr {$ugap + 0.3}] $::level2
    shape metal1 [expr {$ugap - 0.46}] [expr {$::level2 - 0.13}] [expr {$ugap + 0.46}] [expr {$::level1 + 0.13}]
    drop $ugap $::level2
    riser $ugap $::ybottom $::ystack

    # output pair and risers
    output p $unand $wp $outp
    output n $unand $wn $outn
    strap $::ygate [column $unand 0] $ugp
    strap [expr {-$::ygate}] [column $unand 0] $ugn
    set udrain [column $unand [expr {$outp - 1 + $outp % 2}]]
    shape metal2 [expr {[column $unand 1] - 0.13}] -0.25 [expr {max($udrain + 0.13, $ugap + 0.185)}] 0.25
    riser $ugp $::lower1 $::ygate
    foreach y [list $::lower1 $::upper2 $::ygate] { via2at $ugp $y }
    riser $ugn $::lower2 [expr {-$::ygate}]
    foreach y [list $::lower2 $::upper1 [expr {-$::ygate}]] { via2at $ugn $y }
    set k [lsearch {9 8 7 6 5 4 3 2 1 0 10} $bit]
    set track [expr {$::ytrack + 0.5 * $k}]
    riser $ugap 0 $::ytop
    via2at $ugap 0
    via2at $ugap $track

    set ::plate($side$bit) [x $ugap]
    set ::gp($side$bit) [x $ugp]
    set ::gn($side$bit) [x $ugn]
    set ::data($side$bit) [x $ugap]
    set ::track($bit) $track
    expr {max($unor + [span [expr {2 * $nor}]], $unand + [span $outp], $unand + [span $outn]) + $unand}
}

# twin short, BPP on the even columns and BPN on the odd
proc short {bit u0} {
    set units [units $bit]
    set wn [size [expr {4.0 * $units / 512}] 0.42]
    set wp [size [expr {8.0 * $units / 512}] 0.42]
    set np [count $wp $::rowswitch]
    set nn [count $wn $::rowswitch]
    set fp [snap [expr {$wp / $np}]]
    set fn [snap [expr {$wn / $nn}]]
    set width [span [expr {max($np, $nn)}]]
    set ubpp [expr {$u0 - 0.17}]
    set ubpn [expr {$u0 + $width + 0.17}]

    fingers p $u0 $::yp [expr {$::yp + $fp}] $np
    bar $u0 $np [expr {$::yp + $fp + 0.13}] $::ygate
    fingers n $u0 [expr {$::yn - $fn}] $::yn $nn
    bar $u0 $nn [expr {$::yn - $fn - 0.13}] [expr {-$::ygate}]
    for {set j 0} {$j <= $np} {incr j} {
        set c [column $u0 $j]
        set y [expr {$j % 2 ? $::bankup2 : $::bankup1}]
        strip $c [expr {$::yp + $fp}] $y
        via1at $c $y
    }
    for {set j 0} {$j <= $nn} {incr j} {
        set c [column $u0 $j]
        set y [expr {$j % 2 ? $::bankdown2 : $::bankdown1}]
        strip $c $y [expr {$::yn - $fn}]
        via1at $c $y
    }
    strap $::bankup1 $ubpp [column $u0 [expr {$np - $np % 2}]]
    strap $::bankdown1 $ubpp [column $u0 [expr {$nn - $nn % 2}]]
    strap $::bankup2 $ubpn [column $u0 1]
    strap $::bankdown2 $ubpn [column $u0 1]

    riser $ubpp $::bankdown1 $::track($bit)
    riser $ubpn $::bankdown2 $::track($bit)
    foreach y [list $::bankup1 $::bankdown1 $::track($bit)] { via2at $ubpp $y }
    foreach y [list $::bankup2 $::bankdown2 $::track($bit)] { via2at $ubpn $y }
    set ::switchp($bit) $ubpp
    set ::switchn($bit) $ubpn
    expr {$width + 0.98}
}

# centre inverter
proc inverter {u0 g fn fp level} {
    for {set k 0} {$k < $g} {incr k} { lappend levels $level }
    for {set j 0} {$j <= $g} {incr j} {
        lappend above [expr {$j % 2 ? $::upper1 : 0}]
        lappend below [expr {$j % 2 ? $::lower1 : 0}]
    }
    block $u0 $g $fn $fp $levels $above $below
}

# slices, P half to the left
set centre 13.0
foreach side {P N} sense {-1 1} {
    set edge $centre
    foreach bit {10 0 1 2 3 4 5 6 7 8 9} {
        set origin [expr {$sense * $edge}]
        set edge [expr {$edge + [slice $side $bit]}]
    }
    set end($side) [expr {$sense * $edge}]
}
set origin 0
set sense 1
set left [expr {$end(P) - 0.8}]
set right [expr {$end(N) + 0.8}]

# enable buffer, ENB straight from EN
set xen -8.63
set xenx -6.18
inverter -11.44 4 1.0 2.0 $level1
inverter -8.03 2 1.0 2.0 $level1
inverter -5.58 4 1.0 2.0 $level1
li [gate -11.44 3] [gate -8.03 0] $level1
tap $xen $level1
drop $xen $level1
riser $xen $ybottom $ystack
set xenb [column -11.44 2]
riser $xenb $lower1 $upper1
foreach y [list $lower1 $level1 $upper1] { via2at $xenb $y }
strap $upper1 [column -8.03 1] $xenx
strap $lower1 [column -8.03 1] $xenx
riser $xenx $lower1 $upper1
via2at $xenx $lower1
via2at $xenx $upper1
tap $xenx $level1
drop $xenx $level1
li [gate -5.58 0] $xenx $level1
set xeni [column -5.58 2]
riser $xeni $lower1 $upper1
foreach y [list $lower1 $level2 $upper1] { via2at $xeni $y }

# twin short buffer
set xbps -2.77
set xbsb -0.32
set xbsi 0.32
inverter -2.17 2 1.0 2.0 $level1
inverter 0.28 2 1.0 2.0 $level1
tap $xbps $level1
drop $xbps $level1
li [gate -2.17 0] $xbps $level1
riser $xbps $ybottom $ystack
strap $upper1 [column -2.17 1] $xbsb
strap $lower1 [column -2.17 1] $xbsb
riser $xbsb $lower1 $ygate
foreach y [list $lower1 $upper1 $ygate] { via2at $xbsb $y }
tap $xbsb $level1
drop $xbsb $level1
li [gate 0.28 0] $xbsb $level1
strap $upper1 [column 0.28 1] $xbsi
strap $lower1 [column 0.28 1] $xbsi
riser $xbsi $lower1 [expr {-$ygate}]
foreach y [list $lower1 $upper1 [expr {-$ygate}]] { via2at $xbsi $y }

# twin shorts about the BSB and BSI risers
set u -0.96
foreach bit {9 7 5 3 1 10} {
    set units [units $bit]
    set width [span [expr {max([count [size [expr {8.0 * $units / 512}] 0.42] $rowswitch], \
        [count [size [expr {4.0 * $units / 512}] 0.42] $rowswitch])}]]
    set u [expr {$u - 0.17 - $width}]
    short $bit $u
    set u [expr {$u - 0.81}]
}
set bankleft [expr {$u + 0.64}]
set u 1.13
foreach bit {8 6 4 2 0} {
    set u [expr {$u + [short $bit $u]}]
}
set bankright [expr {$u - 0.64}]
strap $ygate $bankleft $bankright
strap [expr {-$ygate}] $bankleft $bankright

# plate tracks
foreach bit {10 0 1 2 3 4 5 6 7 8 9} {
    hwire metal2 $track($bit) $plate(P$bit) $switchp($bit) 0.28
    hwire metal2 $track($bit) $switchn($bit) $plate(N$bit) 0.28
}

# rails
proc rail {kind x1 x2 y half {strap 1}} {
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {$strap} {
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        lappend ::cuts [list via1 [expr {$x1 + 0.2}] [expr {$y - $half + 0.1}] [expr {$x2 - 0.2}] [expr {$y + $half - 0.1}]]
    }
    if {$kind eq ""} return
    tap_strip $kind [expr {$x1 + 0.25}] [expr {$x2 - 0.25}] $y
}

rect nwell $left 0.67 $right 9.05
rect nwell $left -14.8 $right -10.04
rail "" $left $right $yvref 1.0
rail n $left $right $yvddtop 0.3 0
rail p $left $right $yvss 0.5
rail n $left $right $yvdd 0.5

# enable buses
hwire metal2 $level1 $left $right 0.28
hwire metal2 $level2 $left $right 0.28

# vdda joined at both ends
foreach xv [list [expr {$left + 0.4}] [expr {$right - 0.4}]] {
    vwire metal3 $xv $yvdd $yvddtop 0.34
    stack $xv $yvddtop
    stack $xv $yvdd
}

paint_cuts

# ports in the schematic's order
set index 0
foreach side {P N} {
    foreach bit {10 9 8 7 6 5 4 3 2 1 0} {
        tag D$side\[$bit\] metal3 $data($side$bit) [expr {$ybottom + 0.1}]
        port make [incr index]
    }
}
tag EN metal3 $xen [expr {$ybottom + 0.1}]
port make [incr index]
tag BPS metal3 $xbps [expr {$ybottom + 0.1}]
port make [incr index]
foreach side {P N} {
    foreach bit {10 9 8 7 6 5 4 3 2 1 0} {
        tag BP$side\[$bit\] metal3 $plate($side$bit) [expr {$ytop - 0.1}]
        port make [incr index]
    }
}
# rail labels stand past the via arrays, where magic would move them onto via1
foreach {name layer y} [list VREF metal2 $yvref VDDA metal1 $yvdd VSSA metal1 $yvss] {
    tag $name $layer [expr {$left + 0.1}] $y
    port make [incr index]
}

# gate nets of the MSB slices
foreach side {P N} {
    tag gp${side}9 metal3 $gp(${side}9) $ygate
    tag gn${side}9 metal3 $gn(${side}9) [expr {-$ygate}]
}

finish
