# ============================================================================
# common.tcl  -  the few procedures that the drawn subcells share
# ============================================================================
# Every length is in um and lands on the 5 nm grid. Metal layers are named by
# number (1 to 5) where a procedure takes a range of them.

# um X: a length in um, snapped to the 5 nm grid, as Magic reads it
proc um {x} {
    return [format %.3fum [expr {round($x * 200.0) / 200.0}]]
}

# rect LAYER X1 Y1 X2 Y2: paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# hwire LAYER Y X1 X2 W, vwire LAYER X Y1 Y2 W: a wire of width W whose
# centre line runs from one end point to the other
proc hwire {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# via X Y FROM TO ?W H?: a via stack from metal FROM up to metal TO, one cut
# per level on a pad of W by H on every metal it touches (0.4 by 0.4 keeps
# every end-cap and the minimum areas of Metal1 and Metal2). Metal 6 is
# TopMetal1: its TopVia1 cut is 0.42 on a Metal5 pad of 0.62 and a TopMetal1
# pad of 1.64, the least width of TopMetal1.
proc via {x y from to {w 0.4} {h 0.4}} {
    for {set m $from} {$m <= $to} {incr m} {
        set pw $w; set ph $h
        if {$m == 6} {set pw [expr {max($w, 1.64)}]; set ph [expr {max($h, 1.64)}]}
        if {$m == 5 && $to == 6} {set pw [expr {max($w, 0.62)}]; set ph [expr {max($h, 0.62)}]}
        rect m$m [expr {$x - $pw / 2.0}] [expr {$y - $ph / 2.0}] \
                 [expr {$x + $pw / 2.0}] [expr {$y + $ph / 2.0}]
    }
    for {set m $from} {$m < $to} {incr m} {
        set c [expr {$m == 5 ? 0.31 : 0.1}]
        rect via$m [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# cap NAME X Y W L: one cap_cmim of the kit's generator, centred at X Y. Its
# MIM is W by L; the TopMetal1 top plate lies 0.2 inside it and the Metal5
# bottom plate reaches 0.6 past it.
proc cap {name x y w l} {
    set g [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    select clear
    box 0 0 0 0
    getcell $g child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# dev NAME TYPE X Y PARAMS: one device of the kit's generator
# (sg13g2::TYPE_draw), its centre at X Y. PARAMS are the generator's: w is the width of one finger, nf the
# fingers. The centres of its diffusion strips land in ::P(NAME,0), ::P(NAME,1)
# ... from left to right (drain, source, drain ...); ::P(NAME,G) is the centre line of the (top) gate contacts. The
# generator's labels are read for the heights, then erased, so that the only
# labels in a cell are its ports.
proc dev {name type x y params} {
    set g [magic::gencell_makecell sg13g2::$type guard 0 viagate 0 \
               {*}$params doports 1]
    set top [cellname list self]
    load $g
    select top cell
    select area label
    set layers [setlabel layer]
    set boxes [setlabel box]
    if {[llength $boxes] == 2 * [llength $layers]} {   ;# Magic lists each box twice
        set boxes [lmap {b -} $boxes {set b}]
    }
    erase labels                        ;# the device's own port labels, read, go
    load $top
    # the strips lie one gate pitch apart, centred on the device; not every
    # one carries a label
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set pitch [expr {[dict get $params l] + 0.38}]
    foreach l $layers b $boxes {
        if {[string match *diffc $l]} {set ys [lindex $b 1]}
        if {$l eq "polycont"} {set yg [lindex $b 1]}
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set ::P($name,$i) [list [expr {$x + ($i - $nf / 2.0) * $pitch}] [expr {$y + $ys}]]
    }
    set ::P($name,G) [list $x [expr {$y + $yg}]]
    select clear
    box 0 0 0 0
    getcell $g child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# px NAME KEY, py NAME KEY: the coordinates of one contact of a device
proc px {name key} { return [lindex $::P($name,$key) 0] }
proc py {name key} { return [lindex $::P($name,$key) 1] }

# tapring TYPE X1 Y1 X2 Y2: a substrate (ptap) or well (ntap) tap ring whose
# diffusion, 0.3 wide, has its centre line on the given rectangle, contacted
# all round with Metal1 0.3 wide over it. An ntap ring gets its n-well, which
# reaches 0.31 past the ring (and so covers every device inside it).
proc tapring {type x1 y1 x2 y2} {
    if {$type eq "ptap"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
        rect nwell [expr {$x1 - 0.46}] [expr {$y1 - 0.46}] \
                   [expr {$x2 + 0.46}] [expr {$y2 + 0.46}]
    }
    foreach {layer h} [list $diff 0.15 m1 0.15 $cont 0.08] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

# pin NAME INDEX LAYER X1 Y1 X2 Y2: a port label over a piece of metal,
# numbered in the order of the schematic's subcircuit line
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# read_pins CELL: the port labels of a subcell that an earlier script wrote,
# as ::PIN(CELL,NAME) = x1 y1 x2 y2
proc read_pins {cell} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set scale 100.0
    if {[regexp {magscale (\d+) (\d+)} $text - a b]} { set scale [expr {100.0 * $b / $a}] }
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        set ::PIN($cell,$name) [list [expr {$x1 / $scale}] [expr {$y1 / $scale}] \
                                     [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
    }
}

# place INST CELL X Y ?ORIENT?: a subcell, its origin at X Y; orientation 270
# turns it a quarter counter-clockwise
proc place {inst cell x y {orient 0}} {
    select clear
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $inst
    select clear
    set ::T($inst) [list $cell $x $y $orient]
}

# at INST PIN ?SIDE?: the centre of a subcell's pin in this cell, or with
# SIDE (w e s n) the middle of that edge of it
proc at {inst pin {side c}} {
    lassign $::T($inst) cell x0 y0 orient
    lassign $::PIN($cell,$pin) x1 y1 x2 y2
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        switch $orient {
            0   { lappend points [expr {$x0 + $x}] [expr {$y0 + $y}] }
            270 { lappend points [expr {$x0 - $y}] [expr {$y0 + $x}] }
        }
    }
    lassign $points a b c d
    set xl [expr {min($a, $c)}]; set xh [expr {max($a, $c)}]
    set yl [expr {min($b, $d)}]; set yh [expr {max($b, $d)}]
    set xm [expr {($xl + $xh) / 2.0}]; set ym [expr {($yl + $yh) / 2.0}]
    switch $side {
        c { return [list $xm $ym] }
        w { return [list $xl $ym] }
        e { return [list $xh $ym] }
        s { return [list $xm $yl] }
        n { return [list $xm $yh] }
    }
}

# begin CELL, finish CELL ?ALONE?: open a new top cell; save it with its
# device cells (the cells above read them) and write its GDS. With ALONE set,
# only the top cell is saved, so that subcells read from GDS leave the files
# of their own scripts untouched.
proc begin {cell} {
    drc off
    cellname create $cell
    load $cell
    array unset ::P
}
proc finish {cell {alone 0}} {
    select top cell
    if {$alone} { save $cell } else { writeall force }
    gds write $cell
    quit -noprompt
}

# from_gds CELL: a drawn subcell as its own GDS wrote it. Magic saves the
# amplifier's .mag on its 10 nm grid, and cut again from that file its
# contacts end 5 nm short of their Metal2 ends; the GDS keeps them.
proc from_gds {cell} {
    gds readonly true
    gds read $cell.gds
    gds readonly false
}
