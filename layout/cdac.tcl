source [file join [file dirname [info script]] drawing.tcl]
begin cdac

# a kit transistor with its guard ring, the middle of its channel on x y. the
# ring's tap contacts are kept in ring(NAME) as x1 y1 x2 y2, because a side
# without gate contacts sits closer to the channel than one with them
proc fet {name model x y w nf top bottom} {
    set l [expr {[string match *lvt $model] ? 1 : 0.5}]
    lassign [place $name $model $x $y w $w l $l nf $nf guard 1 topc $top botc $bottom] dx dy

    load [instance list celldef $name]
    select top cell
    select clear
    select area [dict get {nfet_g5v0d10v5 mvpsubdiffcont pfet_g5v0d10v5 mvnsubdiffcont
        nfet_01v8_lvt psubdiffcont} $model]
    lassign [select bbox] t1 t2 t3 t4
    select clear
    load $::top
    set ::ring($name) [lmap v [list [expr {$t1 + $dx}] [expr {$t2 + $dy}] [expr {$t3 + $dx}] [expr {$t4 + $dy}]] {
        expr {$v / 200.0}
    }]
}

# middle of one side of a ring
proc side {name which} {
    lassign $::ring($name) x1 y1 x2 y2
    dict get [list left [expr {$x1 + 0.085}] bottom [expr {$y1 + 0.085}] \
        right [expr {$x2 - 0.085}] top [expr {$y2 - 0.085}]] $which
}

# x of diffusion column k, counted from the left, of a device with nf fingers
proc column {x nf k {pitch 0.79}} {
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

# metal1 onto a locali strip, such as a guard ring's side
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    lappend ::cuts [list mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
}

proc stack3 {x y} {
    via2 $x $y
    via3 $x $y
}

# one 2.6 um unit: capm and a top contact no wider than the line that joins
# the top plates, whose metal4 edges add to their parasitic; the bottom plate
# is drawn apart
proc capm {x y} {
    rect mimcap [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    rect mimcc [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# arrays: the p side left of the axis, the n side its mirror image. columns
# and rows are counted from the outer edge, 0 and 33 being the ring, and a
# column's x is its distance from the axis
set pitch 4.1
for {set k 0} {$k <= 33} {incr k} {
    set xcol($k) [expr {17.3 + (33 - $k) * $pitch}]
}

# rows come in pairs 1.5 um apart with 1.9 um between pairs. magic keeps
# metal3 of another plate 1.34 um from a capm edge and no via2 may sit under
# capm, so every bottom plate reaches 0.44 um into its pair's wider gap and
# takes its own via2 there. the top plates leave along the gap above row 32,
# level with the switches' top-plate straps
set ytop 0.9
set yrow(0) [expr {$ytop - 2.25 - 16 * 4.1 - 16 * 4.5}]
for {set r 1} {$r <= 32} {incr r} {
    set yrow($r) [expr {$yrow([expr {$r - 1}]) + ($r % 2 ? 4.5 : 4.1)}]
}

# the ring stands 1.5 um further off above, away from the top-plate line
set yrow(33) [expr {$yrow(32) + 6.0}]

# bit of the unit in array column a and row j: bits 9 to 6 take whole columns
# about the centre line, the two middle columns hold bit 5 in opposite halves
# and bits 4 to 0 with the dummy in the other halves, each group the image of
# itself turned a half about the array's centre
proc bit {a j} {
    if {$a != 15 && $a != 16} {
        set d [expr {$a < 16 ? 15 - $a : $a - 16}]
        return [expr {$d < 2 ? 6 : $d < 4 ? 7 : $d < 8 ? 8 : 9}]
    }
    set p [expr {$a == 15 ? 15 - $j : $j - 16}]
    if {$p < 0} { return 5 }
    if {$p == 0} { return [expr {$a == 15 ? 0 : 10}] }
    return [expr {$p < 2 ? 1 : $p < 4 ? 2 : $p < 8 ? 3 : 4}]
}

# where a unit meets its bit's strap, as an offset from the middle of its
# column. a column of one bit has one strap, on the side away from the array's
# centre line. in the two middle columns bits 5 and 4 lie next to the middle,
# bits 3 and 2 under the plates' edges, and bits 1 and 0 or the dummy on metal1
# in the gaps between the columns
set strap(15) {5 0.75 4 -0.75 3 1.25 2 -1.25 1 1.75 0 -1.75}
set strap(16) {5 -0.75 4 0.75 3 -1.25 2 1.25 1 -1.75 10 1.75}

# the columns beside the ring lose the fringe to a neighbour's plates that the
# others have. their strap is centred, 2.6 um wide, and their metal1 under the
# row gaps reaches across the column gaps, which makes it up
proc offset {a b} {
    global strap
    if {[info exists strap($a)]} {
        return [dict get $strap($a) $b]
    }
    if {$a == 0 || $a == 31} {
        return 0
    }
    expr {$a < 16 ? 1.0 : -1.0}
}

set order {9 8 7 6 5 4 3 2 1 0 10}
foreach b $order {
    set ybus($b) [expr {$yrow(0) - 3.25 - [lsearch $order $b]}]
}

# s is -1 for the p side and 1 for the n side
proc plates {s} {
    global xcol yrow strap ybus

    # units
    for {set a 0} {$a < 32} {incr a} {
        set x [expr {$s * $xcol([expr {$a + 1}])}]
        for {set j 0} {$j < 32} {incr j} {
            set r [expr {$j + 1}]
            set y $yrow($r)
            set b [bit $a $j]
            set offset [offset $a $b]
            set xstrap [expr {$x + $s * $offset}]
            set down [expr {$r % 2}]
            set yvia [expr {$down ? $y - 1.57 : $y + 1.57}]

            rect metal3 [expr {$x - 1.44}] [expr {$down ? $y - 1.74 : $y - 1.44}] \
                [expr {$x + 1.44}] [expr {$down ? $y + 1.44 : $y + 1.74}]
            capm $x $y
            rect metal4 [expr {$x - 0.3}] [expr {$y - 0.365}] [expr {$x + 0.3}] [expr {$y + 0.365}]
            via2 $x $yvia

            # the unit's own metal2 under it and under half of each row gap
            # beside it, and its own metal1 across the column under the same
            # half gaps. the top-plate line's crossings of the gaps then couple
            # to every unit's own bit alike, and less to the substrate
            set y1 [expr {$down ? $y - 2.18 : $y - 1.98}]
            set y2 [expr {$down ? $y + 1.98 : $y + 2.18}]
            rect metal2 [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2
            set half [expr {$a == 0 || $a == 31 ? 1.9 : 1.46}]
            foreach {g1 g2} [list $y1 [expr {$y - 1.3}] [expr {$y + 1.3}] $y2] {
                rect metal1 [expr {$x - $half}] $g1 [expr {$x + $half}] $g2
                via1 $x [expr {($g1 + $g2) / 2}]
            }

            # over to the strap, past nearer straps on metal1
            if {abs($offset) > 1.1} {
                set xjog [expr {$x + ($xstrap > $x ? 0.25 : -0.25)}]
                via1 $xjog $y
                hwire metal1 $y $xjog $xstrap 0.23
                if {abs($offset) < 1.5} {
                    via1 $xstrap $y
                }
            } elseif {$offset != 0} {
                rect metal2 $x [expr {$y - 0.15}] $xstrap [expr {$y + 0.15}]
            }

            set key $a,$b
            if {![info exists top($key)] || $y > $top($key)} {
                set top($key) $y
            }
            set at($key) $xstrap
        }
    }

    # straps down to the buses. a metal1 strap between the columns has a
    # grounded metal2 cover, because the capm edges above would otherwise add
    # to its small bit
    foreach key [array names top] {
        lassign [split $key ,] a b
        set offset [offset $a $b]
        if {abs($offset) > 1.5} {
            vwire metal1 $at($key) $ybus($b) [expr {$top($key) + 0.115}] 0.3
            stack $at($key) $ybus($b)
            vwire metal2 $at($key) $yrow(0) [expr {$top($key) + 2.0}] 0.3
            via2 $at($key) $yrow(0)
        } else {
            set width [expr {$offset == 0 ? 2.6 : [info exists strap($a)] ? 0.3 : 0.8}]
            vwire metal2 $at($key) $ybus($b) [expr {$top($key) + 0.15}] $width
            via2 $at($key) $ybus($b)
        }
    }
    foreach b [array names ybus] {
        hwire metal3 $ybus($b) [expr {$s * ($xcol(1) + 1.5)}] [expr {$s * ($xcol(32) - 1.5)}] 0.6
    }

    # top plates: a line down every column, joined along the gap above row 32
    # and out between the ring's two upper units on the inner side
    for {set a 1} {$a <= 32} {incr a} {
        vwire metal4 [expr {$s * $xcol($a)}] $yrow(1) $::ytop 0.6
    }
    hwire metal4 $::ytop [expr {$s * $xcol(1)}] [expr {$s * 13.6}] 0.8
    stack3 [expr {$s * 14}] $::ytop

    # ring of units with both plates on vssa, its metal4 broken where the
    # top plates leave
    set x0 [expr {$s * $xcol(0)}]
    set x33 [expr {$s * $xcol(33)}]
    foreach x [list $x0 $x33] {
        rect metal3 [expr {$x - 1.44}] [expr {$yrow(0) - 1.44}] [expr {$x + 1.44}] [expr {$yrow(33) + 1.44}]
    }
    foreach r {0 33} {
        rect metal3 [expr {$x0 + $s * 1.44}] [expr {$yrow($r) - 1.44}] \
            [expr {$x33 - $s * 1.44}] [expr {$yrow($r) + 1.44}]
        hwire metal4 $yrow($r) $x0 $x33 1.0
    }
    vwire metal4 $x0 $yrow(0) $yrow(33) 1.0
    vwire metal4 $x33 $yrow(0) $yrow(32) 1.0

    set places {}
    for {set k 0} {$k <= 33} {incr k} {
        lappend places [expr {$s * $xcol($k)}] $yrow(0) [expr {$s * $xcol($k)}] $yrow(33)
    }
    for {set r 1} {$r <= 32} {incr r} {
        lappend places $x0 $yrow($r) $x33 $yrow($r)
    }
    foreach {x y} $places {
        capm $x $y
        rect metal4 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    }
    for {set k 0} {$k < 33} {incr k} {
        set x [expr {$s * ($xcol($k) - $::pitch / 2)}]
        via3 $x $yrow(0)
        via3 $x $yrow(33)
    }
    for {set r 0} {$r < 33} {incr r} {
        set y [expr {($yrow($r) + $yrow([expr {$r + 1}])) / 2}]
        via3 $x0 $y
        if {$r != 32} {
            via3 $x33 $y
        }
    }

    # vssa in from the ring
    hwire metal4 [side MTP top] $x33 [expr {$s * 14}] 0.8
}

# top-plate switches on the axis, gates contacted below. mts is drawn as two
# halves turned against each other, so that topp and topn get the same drains
set xs 6.2
set xh 1.8
fet MTP nfet_g5v0d10v5 -$xs 0 6 4 0 1
fet MTSP nfet_g5v0d10v5 -$xh 0 6 2 0 1
fet MTSN nfet_g5v0d10v5 $xh 0 6 2 0 1
fet MTN nfet_g5v0d10v5 $xs 0 6 4 0 1

# keepers beside them, thin oxide
set xk 11.0
set yk -1.0
fet MKP nfet_01v8_lvt -$xk $yk 1 1 0 1
fet MKN nfet_01v8_lvt $xk $yk 1 1 0 1

plates -1
plates 1

set ylow -0.9

# topp over mtp's drains and three columns of mts
hwire metal2 $ytop -14 $xh 0.3
foreach k {1 3} {
    via1 [column -$xs 4 $k] $ytop
}
foreach x [list [column -$xh 2 0] [column -$xh 2 2] $xh] {
    via1 $x $ytop
}

# topn over mtn's drains, then down to the other three columns of mts
set xjog 3.6
hwire metal2 $ytop $xjog 14 0.3
vwire metal2 $xjog $ylow $ytop 0.3
hwire metal2 $ylow -$xh $xjog 0.3
foreach k {1 3} {
    via1 [column $xs 4 $k] $ytop
}
foreach x [list -$xh [column $xh 2 0] [column $xh 2 2]] {
    via1 $x $ylow
}

# vcm on the sources of each switch and keeper, joined under the row
hwire metal2 $ylow [column -$xk 1 1 1.29] [column -$xs 4 4] 0.3
hwire metal2 $ylow [column $xs 4 0] [column $xk 1 0 1.29] 0.3
foreach k {0 2 4} {
    via1 [column -$xs 4 $k] $ylow
    via1 [column $xs 4 $k] $ylow
}
via1 [column -$xk 1 1 1.29] $ylow
via1 [column $xk 1 0 1.29] $ylow
set yvcm -6
vwire metal2 -$xs $yvcm $ylow 0.3
vwire metal2 $xs $yvcm $ylow 0.3
hwire metal2 $yvcm -$xs $xs 0.3

# keepers' drains up to the top-plate straps
foreach x [list [column -$xk 1 0 1.29] [column $xk 1 1 1.29]] {
    via1 $x $yk
    vwire metal2 $x $yk $ytop 0.3
}

# tg under the switches' gates
rect metal1 [expr {-$xs - 1.415}] -3.7 [expr {$xs + 1.415}] -3.16
stack 0 -3.5

# vssa over the rings' upper sides, out to both arrays' rings
set yring [side MTP top]
hwire metal1 $yring -14 14 0.3
foreach x [list -$xs $xs] {
    foreach dx {-1.2 -0.4 0.4 1.2} {
        mcon [expr {$x + $dx}] $yring
    }
}
foreach x [list -$xh $xh] {
    foreach dx {-0.4 0.4} {
        mcon [expr {$x + $dx}] $yring
    }
}
foreach x [list -$xk $xk] {
    mcon $x [side MKP top]
    vwire metal1 $x [side MKP top] $yring 0.29
}
foreach x {-14 14} {
    stack $x $yring
    via3 $x $yring
}

# doubler: the pmos share one ct well above their nmos; m8 and mg share tg,
# m4 and m7 share pg
set yp -12
set yn -20
set xa -5
fet M4 pfet_g5v0d10v5 $xa $yp 1 1 1 0
fet M8 pfet_g5v0d10v5 0 $yp 4 2 0 1
fet MC pfet_g5v0d10v5 [expr {-$xa}] $yp 4 1 1 0
fet M7 nfet_g5v0d10v5 $xa $yn 4 1 0 1
fet MG nfet_g5v0d10v5 0 $yn 4 2 0 1
rect nwell -6.54 [expr {$yp - 3.49}] 6.54 [expr {$yp + 3.49}]

# tg down the axis to mg and m8, and across above the pmos to m4 and mc
set ytg -8.3
vwire metal3 0 -19.5 -3.5 0.4
foreach y [list $ytg -10.6 -19.5] {
    stack 0 $y
}
hwire metal1 $ytg -5.23 5.23 0.3
rect metal1 [expr {$xa - 0.23}] [expr {$yp + 0.705}] [expr {$xa + 0.23}] $ytg
rect metal1 [expr {-$xa - 0.23}] [expr {$yp + 2.205}] [expr {-$xa + 0.23}] $ytg

# pg from m4 and m7 to the lower gates of m8
set xpg [column $xa 1 1]
set ypg -14.32
vwire metal3 $xpg -19.5 -11.75 0.4
foreach y [list -11.75 $ypg -19.5] {
    stack $xpg $y
}
hwire metal1 $ypg $xpg 0.625 0.23

# ct: sources of m8 and m4, drain of mc, the three rings, and up to cd
set yct -12.25
hwire metal2 $yct [column $xa 1 0] [column [expr {-$xa}] 1 0] 0.3
foreach x [list [column $xa 1 0] -0.79 0.79 [column [expr {-$xa}] 1 0]] {
    via1 $x $yct
}
foreach x [list [side M4 right] [side M8 left] [side MC left]] {
    mcon $x $yct
    via1 $x $yct
}
set xct 2.5
stack3 $xct $yct

# vdda to mc's source
set xvdd 13.8
set yvddmc -11.0
via1 [column [expr {-$xa}] 1 1] $yvddmc
hwire metal2 $yvddmc [column [expr {-$xa}] 1 1] $xvdd 0.3
via1 $xvdd $yvddmc

# vssa over the nmos rings, sources up to it
set yvss1 [side MG top]
set xvss -13.8
hwire metal1 $yvss1 $xvss 1.6 0.3
foreach x [list [column $xa 1 0] -0.79 0.79] {
    mcon $x $yvss1
    vwire metal1 $x [expr {$yn + 2}] $yvss1 0.23
}

# gates of mg and m7, reached from below
set ygate [expr {$yn - 2.45}]
rect metal1 -0.625 [expr {$yn - 2.6}] 0.625 [expr {$yn - 2.16}]
rect metal1 [expr {$xa - 0.23}] [expr {$yn - 2.6}] [expr {$xa + 0.23}] [expr {$yn - 2.16}]
via1 0 $ygate
via1 $xa $ygate

# tps buffer: nmos hang from the vssa rail and pmos stand on the vdda rail,
# by their ring sides without gate contacts, 0.655 um past the channel
set yvss2 -25.5
set yvdd2 -40.6
set ymid -31.5
set stages {
    MT0 -10 1 1 2
    MT1 -5 2 2 4
    MT2 0 2 3 6
    MT3 6 4 3 6
}
set previous {}
foreach {tag x nf wn wp} $stages {
    set yns [expr {$yvss2 - 0.655 - $wn / 2.0}]
    set yps [expr {$yvdd2 + 0.655 + $wp / 2.0}]
    fet ${tag}N nfet_g5v0d10v5 $x $yns $wn $nf 0 1
    fet ${tag}P pfet_g5v0d10v5 $x $yps $wp $nf 1 0

    # sources to the rails
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xc [column $x $nf $k]
        vwire metal1 $xc [expr {$yns + $wn / 2.0}] $yvss2 0.23
        vwire metal1 $xc $yvdd2 [expr {$yps - $wp / 2.0}] 0.23
        mcon $xc [side ${tag}N top]
        mcon $xc [side ${tag}P bottom]
    }

    # gates, joined left of the fingers where the input lands
    set half [expr {($nf - 1) * 0.395 + 0.23}]
    set xin [expr {$x - $half - 0.45}]
    set ygn [expr {$yns - $wn / 2.0 - 0.275}]
    set ygp [expr {$yps + $wp / 2.0 + 0.32}]
    hwire metal1 $ygn [expr {$xin - 0.15}] [expr {$x + $half}] 0.23
    hwire metal1 $ygp [expr {$xin - 0.15}] [expr {$x + $half}] 0.23
    vwire metal1 $xin $ygp $ygn 0.3
    via1 $xin $ymid

    # drains
    set drains {}
    for {set k 1} {$k <= $nf} {incr k 2} {
        set xc [column $x $nf $k]
        lappend drains $xc
        via1 $xc $yns
        via1 $xc $yps
        vwire metal2 $xc $yps $yns 0.26
    }
    if {$previous ne ""} {
        hwire metal2 $ymid $previous $xin 0.26
    }
    set previous [lindex $drains 0]
    set output($tag) $drains
}
hwire metal1 $yvss2 $xvss 8.4 0.3
hwire metal1 $yvdd2 -11.3 $xvdd 0.3
rect nwell -11.54 [expr {$yvdd2 - 0.475}] 8.725 [expr {$yvdd2 + 8.145}]

# tps in from the left
hwire metal2 $ymid -14.5 [expr {-10 - 0.68}] 0.26

# tb up to m7 and across to both keepers
set ytb -24.3
vwire metal2 -5 $ygate [expr {$yvss2 - 2}] 0.26
via2 -5 $ytb
hwire metal3 $ytb -12.7 12.7 0.4
foreach s {-1 1} {
    set x [expr {$s * 12.5}]
    vwire metal3 $x $ytb [expr {$yk - 0.775}] 0.4
    stack $x [expr {$yk - 0.775}]
    hwire metal1 [expr {$yk - 0.775}] $x [expr {$s * $xk}] 0.23
}

# tn2 up to mg
vwire metal2 0 $ygate [expr {$yvss2 - 2}] 0.26

# bot down to cd's bottom plate
set ybot -42.73
foreach x $output(MT3) {
    vwire metal2 $x $ybot [expr {$yvss2 - 2}] 0.26
    via2 $x $ybot
}
hwire metal2 $ybot {*}$output(MT3) 0.26

# cd, 25 um square, its plate widened above for bot's contacts
rect metal3 -12.64 -68.14 12.64 -42.5
rect mimcap -12.5 -68 12.5 -43
rect mimcc -12.3 -67.8 12.3 -43.2
rect metal4 -12.4 -67.8 12.4 -43.2
vwire metal4 $xct -43.2 $yct 1.2

# supplies along the sides of the drive
vwire metal1 $xvss $yvss2 $yring 0.5
vwire metal1 $xvdd $yvdd2 $yvddmc 0.5

paint_cuts

# labels: ports in the schematic's order, then the inner nets that the benches probe
set ports [list TOPP metal2 -13 $ytop TOPN metal2 13 $ytop]
foreach s {-1 1} side {P N} {
    foreach b {10 9 8 7 6 5 4 3 2 1 0} {
        lappend ports BP${side}\[$b\] metal3 [expr {$s * 149.7}] $ybus($b)
    }
}
lappend ports TPS metal2 -14.3 $ymid VCM metal2 -2.5 $yvcm \
    VDDA metal1 $xvdd -30 VSSA metal1 $xvss -10
set index 0
foreach {name layer x y} $ports {
    tag $name $layer $x $y
    port make [incr index]
}

tag TG metal3 0 -7

finish
