# the cells are written to build/layout under the directory magic starts in,
# which must be the project root
set out [file join [pwd] build layout]
file mkdir $out
units internal

# the top cell; magic's start-up cell goes, or writeall would try to save it
proc begin {cell} {
    load $cell
    set ::top $cell
    cellname delete "(UNNAMED)"
}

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

# the enclosures reach further along y, or along x where a gate contact sits
# close to the device's own diffusion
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

# one single-finger device with its channel centred on x y; gate contact above
# (top 1) or below (bottom 1); turn 1 rotates it a quarter clockwise
proc device {name model w l x y top bottom {turn 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf 1 guard 0 topc $top botc $bottom
    set cell [instance list celldef $name]

    load $cell
    select top cell
    lassign [box values] lx ly ux uy
    select clear
    select area [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt
        pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $model]
    lassign [select bbox] c1 c2 c3 c4
    select clear
    load $::top

    set cx [expr {($c1 + $c3) / 2}]
    set cy [expr {($c2 + $c4) / 2}]
    select cell $name
    if {$turn} {
        clockwise 90
        move to [expr {[grid $x] - ($cy - $ly)}] [expr {[grid $y] - ($ux - $cx)}]
    } else {
        move to [expr {[grid $x] - ($cx - $lx)}] [expr {[grid $y] - ($cy - $ly)}]
    }
    select clear
}

# substrate (p) or well (n) tap from x1 to x2 centred on y, contacted up to metal1
proc tap_strip {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    lappend ::cuts [list ${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]]
    lappend ::cuts [list mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]]
}

# channel layer of each kit device, whose middle places it
set channel {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt
    nfet_g5v0d10v5 mvnmos pfet_g5v0d10v5 mvpmos}

# a kit device made with the generator's arguments and moved so that the middle of its
# channel lies on x y; returns the move in internal units
proc place {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args

    load [instance list celldef $name]
    select top cell
    lassign [box values] lx ly
    select clear
    select area [dict get $::channel $model]
    lassign [select bbox] c1 c2 c3 c4
    select clear
    load $::top

    set dx [expr {[grid $x] - ($c1 + $c3) / 2}]
    set dy [expr {[grid $y] - ($c2 + $c4) / 2}]
    select cell $name
    move to [expr {$lx + $dx}] [expr {$ly + $dy}]
    select clear
    return [list $dx $dy]
}

proc paint_cuts {} {
    foreach cut $::cuts {
        lassign $cut layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc tag {name layer x y} {
    box [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
}

proc finish {} {
    select top cell
    cd $::out
    writeall force
    gds write $::top
    quit -noprompt
}
