# ============================================================================
# capbank1.tcl  -  common-centroid capacitor array of integrator 1
# ============================================================================
# Units sit on a 10 um grid, columns c = -6..-1, 1..6 and rows k = -9..9,
# with one ring of dummies on c = +-6 and k = +-9. The rows above the band
# are given below; every unit has a partner of the same capacitor and half
# at (-c, -k), half a turn about the array's centre, so each capacitor of
# either half has its centroid at the centre.
#
# Top-plate tracks on TopMetal2 enter every row from the west, so a track
# runs over every unit west of its net's eastmost piece, and in the turned
# row over every unit east of its westmost piece. A virtual-ground track
# over a moving bottom plate takes charge into the virtual ground while the
# integrator holds (design notes, section 3), so a row that holds an
# integrating capacitor holds only that half's integrating units and test
# units, whose plates rest on vcmi and vcm in normal operation. Each branch
# capacitor has a row of its own, p half west and n half east, so that an
# integrating row next to it faces both halves' bottom plates alike, and
# the charges of the two halves cancel.
# Bottom plates are routed on Metal3 under the Metal5 plates, which shield
# them from the top plates.
#
# The dummies form one net of shorted devices that floats here. integ1 must
# tie it to vss, for example from Metal4 through Via4 onto the ring's Metal5.

set here [file dirname [file normalize [info script]]]

set pitch 10.0
set caps {ci1 cin ct1 c21 cf1 ctest}

# Rows k = 2..8, west to east over c = -5..-1 and 1..5. A name ending in ^
# is a unit joined on both plates to its neighbour toward the band, one
# ending in v to its neighbour away from it; a joined unit has no track.
#
# Row 2 faces the band's tracks: its west part lies along the p half's
# virtual-ground track there, and its east part, turned, along the n
# half's. Row 3 holds the termination, its test units joined to rows 2 and
# 4 so that the row needs two tracks; rows 2 and 4 put three integrating
# units over each half's termination. Rows 5 and 7 are whole integrating
# rows of the two halves, each between branch rows that hold both halves.
set upper_rows {
    2 {ci1_p   ci1_p   ci1_p   ctest_p ctest_p   ctest_p  ci1_p   ci1_p   ci1_p   ctest_p}
    3 {ct1_p   ct1_p   ct1_p   ct1_p   ctest_p^  ctest_nv ct1_n   ct1_n   ct1_n   ct1_n}
    4 {ctest_n ci1_n   ci1_n   ci1_n   ctest_n   ctest_n  ctest_n ci1_n   ci1_n   ci1_n}
    5 {ci1_n   ci1_n   ci1_n   ci1_n   ci1_n     ci1_n    ci1_n   ci1_n   ci1_n   ci1_n}
    6 {cin_p   cin_p   cin_p   cin_p   cin_p     cin_n    cin_n   cin_n   cin_n   cin_n}
    7 {ci1_p   ci1_p   ci1_p   ci1_p   ci1_p     ci1_p    ci1_p   ci1_p   ci1_p   ci1_p}
    8 {c21_p   c21_p   c21_p   c21_p   c21_p     c21_n    c21_n   c21_n   c21_n   c21_n}
}

# Band k = -1..1: each piece of the p half, its column or centre x and its
# height in rows, the n half's lying turned through half a turn. The
# feedthrough's unit and rectangle lie on opposite sides of the centre at
# distances in the inverse ratio of their areas (35 um and 20.03 um), so
# that each half of it has its centroid at the array's centre.
set band_pieces {
    ci1 rect -5.0
    ct1 rect -12.5
    cf1 rect 20.03
    cf1 unit -35.0
}
set band_dummies {{-4 1} {-4 -1} {-5 1} {-5 0} {-5 -1}}

# Band tracks from the top down. xn's two lie above the centre and xp's
# below it, 8.2 um apart at the nearest. The feedthrough's units are the
# smallest pieces, so they take the inner tracks on both metals. A track
# that needs a spur onto its rectangle must have no other track passing it.
set band_order        {ci1_p ct1_p cf1_p cf1_n ci1_n ct1_n}
set band_bottom_order {ct1_p ci1_p cf1_p cf1_n ci1_n ct1_n}

# TopMetal2 track heights and Metal4 track pitch, in a row and in the band
set row_top  {2.05 -2.05}
set band_top {12.3 8.2 4.1 -4.1 -8.2 -12.3}
set row_m4   3.0
set band_m4  3.0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {x} {
    return [format %.3fum [expr {round($x * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_at {layer x y w h} {
    paint_box $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                     [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# TopVia2 onto a top plate, TopVia1 onto Metal5, Via4 and Via3
proc via_tm2 {x y} { paint_at via6 $x $y 1.9 1.9 }
proc via_tm1 {x y} { paint_at m6 $x $y 1.26 1.26; paint_at via5 $x $y 0.62 0.62 }
proc via_m4  {x y} { paint_at via4 $x $y 0.3 0.3 }
proc via_m3  {x y} { paint_at via3 $x $y 0.3 0.3 }

proc column_x {c} {
    return [expr {$::pitch * $c - 0.5 * $::pitch * ($c > 0 ? 1 : -1)}]
}

# ----------------------------------------------------------------------------
# Units and rectangles from the synthesis
# ----------------------------------------------------------------------------

set units {}
set fh [open [file join $here capunits.csv]]
foreach line [split [read $fh] \n] {
    if {$line eq "" || [string index $line 0] eq "#" || [string match cap,* $line]} continue
    lassign [split $line ,] cap count side rect_w rect_l
    dict set units $cap [list $count $side $rect_w $rect_l]
}
close $fh
if {[dict keys $units] ne $caps} {
    error "capunits.csv holds [dict keys $units], not $caps"
}

drc off
cellname create capbank1
load capbank1

proc make_cap {name w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    cellname rename $cell $name
    load capbank1
    return $name
}

set side [lindex [dict get $units ci1] 1]
set unit_cell [make_cap capbank1_unit $side $side]
set half_unit [expr {$side / 2.0 + 0.6}]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Each device: cap side c k cell half-width half-height joined-to x; a band
# rectangle has no column

set devices {}
proc place {cap half c k cell hw hh {join ""} {x ""}} {
    if {$x eq ""} { set x [column_x $c] }
    lappend ::devices [list $cap $half $c $k $cell $hw $hh $join $x]
}

foreach {k row} $upper_rows {
    if {[llength $row] != 10} { error "row $k has [llength $row] units, not 10" }
    foreach name $row c {-5 -4 -3 -2 -1 1 2 3 4 5} {
        set step [expr {[string match *^ $name] ? -1 : ([string match *v $name] ? 1 : 0)}]
        lassign [split [string trimright $name ^v] _] cap half
        foreach {cc kk} [list $c $k [expr {-$c}] [expr {-$k}]] {
            set join [expr {$step ? [list $cc [expr {$kk + $step * ($kk > 0 ? 1 : -1)}]] : ""}]
            place $cap $half $cc $kk $unit_cell $half_unit $half_unit $join
        }
    }
}

foreach cap $caps {
    if {$cap ni $band_pieces} continue
    lassign [dict get $units $cap] count side rect_w rect_l
    if {$rect_w > 0} { set rect_cell($cap) [make_cap capbank1_rect_$cap $rect_w $rect_l] }
}
foreach {cap kind x} $band_pieces {
    if {$kind eq "unit"} {
        set c [expr {round(($x + ($x < 0 ? -5.0 : 5.0)) / $pitch)}]
        place $cap p $c 0 $unit_cell $half_unit $half_unit "" $x
        place $cap n [expr {-$c}] 0 $unit_cell $half_unit $half_unit "" [expr {-$x}]
    } else {
        lassign [dict get $units $cap] count side rect_w rect_l
        set hw [expr {$rect_w / 2.0 + 0.6}]
        set hh [expr {$rect_l / 2.0 + 0.6}]
        place $cap p "" 0 $rect_cell($cap) $hw $hh "" $x
        place $cap n "" 0 $rect_cell($cap) $hw $hh "" [expr {-$x}]
    }
}

set dummies $band_dummies
foreach d $band_dummies { lappend dummies [list [expr {-[lindex $d 0]}] [lindex $d 1]] }
for {set k -9} {$k <= 9} {incr k} { lappend dummies [list -6 $k] [list 6 $k] }
foreach c {-5 -4 -3 -2 -1 1 2 3 4 5} { lappend dummies [list $c -9] [list $c 9] }
foreach d $dummies { place dummy - {*}$d $unit_cell $half_unit $half_unit }

# counts against the synthesis
foreach cap $caps {
    lassign [dict get $units $cap] count
    foreach half {p n} {
        set placed 0
        foreach d $devices {
            if {[lindex $d 0] eq $cap && [lindex $d 1] eq $half && [lindex $d 4] eq $unit_cell} { incr placed }
        }
        if {$placed != $count} { error "$cap $half: $placed units placed, $count in capunits.csv" }
    }
}

foreach d $devices {
    lassign $d cap half c k cell hw hh join x
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$pitch * $k}]]
}

# ----------------------------------------------------------------------------
# Joints between neighbours on one net
# ----------------------------------------------------------------------------
# A joint fills the gap on Metal5 and TopMetal1. Dummy joints also short top
# to bottom through TopVia1 in the gap, so every dummy is one shorted device.

proc device_at {c k} {
    foreach d $::devices {
        if {[lindex $d 2] == $c && [lindex $d 3] == $k} { return $d }
    }
    error "no device at column $c, row $k"
}

# Each piece overlaps 0.4 um into both top plates, which stop 0.8 um inside
# the Metal5 plate.
proc joint {c1 k1 c2 k2 short} {
    lassign [device_at $c1 $k1] - - - - - hw1 hh1
    lassign [device_at $c2 $k2] - - - - - hw2 hh2
    set x1 [column_x $c1]; set y1 [expr {$::pitch * $k1}]
    set x2 [column_x $c2]; set y2 [expr {$::pitch * $k2}]
    if {$x1 > $x2 || $y1 > $y2} {
        lassign [list $x2 $y2 $hw2 $hh2 $x1 $y1 $hw1 $hh1] x1 y1 hw1 hh1 x2 y2 hw2 hh2
    }
    if {$k1 == $k2} {
        set a [expr {$x1 + $hw1 - 1.2}]; set b [expr {$x2 - $hw2 + 1.2}]
        set box [list $a [expr {$y1 - 1.5}] $b [expr {$y1 + 1.5}]]
        set mid [list [expr {($x1 + $hw1 + $x2 - $hw2) / 2.0}] $y1]
    } else {
        set a [expr {$y1 + $hh1 - 1.2}]; set b [expr {$y2 - $hh2 + 1.2}]
        set box [list [expr {$x1 - 1.5}] $a [expr {$x1 + 1.5}] $b]
        set mid [list $x1 [expr {($y1 + $hh1 + $y2 - $hh2) / 2.0}]]
    }
    paint_box m5 {*}$box
    paint_box m6 {*}$box
    if {$short} { paint_at via5 {*}$mid 0.62 0.62 }
}

foreach d $devices {
    lassign $d cap half c k cell hw hh join
    if {$join ne ""} { joint $c $k {*}$join 0 }
}
foreach d $dummies {
    lassign $d c k
    foreach n [list [list [expr {$c == -1 ? 1 : $c + 1}] $k] [list $c [expr {$k + 1}]]] {
        if {$n in $dummies} { joint $c $k {*}$n 1 }
    }
}

# ----------------------------------------------------------------------------
# Bus lines
# ----------------------------------------------------------------------------
# West: top plates on Metal5, the virtual-ground lines outermost. East:
# bottom plates on Metal3. The shields span the array's height.
#
# The four virtual-ground lines lie in two pairs, xn and xp, each between
# two shield lines on the dummy net, so that both halves have the same
# neighbours: a difference of their capacitance to quiet nodes turns the
# virtual grounds' common-mode move between the phases into a differential
# charge. The shield between the pairs also keeps the capacitance across
# the virtual grounds, which counts twice in the feedback factor, low. For
# the same reason the two integrating capacitors' bottom-plate lines, the
# outputs, lie at the two ends of the east bus.

set y_top [expr {9 * $pitch + $half_unit}]
set west_order {cin_p cin_n ct1_p ct1_n c21_p c21_n ctest_p ctest_n shield_in cf1_p ci1_p shield_mid cf1_n ci1_n shield_out}
set east_order {ci1_p cin_p cin_n ct1_p ct1_n c21_p c21_n ctest_p ctest_n cf1_p cf1_n ci1_n}
set x_ring [expr {6 * $pitch - 0.5 * $pitch + $half_unit}]
foreach net $west_order {
    dict set west_x $net [expr {-$x_ring - 3.35 - 1.6 * [lsearch $west_order $net]}]
}
foreach net $east_order {
    dict set east_x $net [expr {$x_ring + 1.35 + 1.2 * [lsearch $east_order $net]}]
}

# shields: the array's height on Metal5, tied on TopMetal1 to the dummy
# units at the ends of the west dummy column
foreach net {shield_in shield_mid shield_out} {
    set xs [dict get $west_x $net]
    paint_box m5 [expr {$xs - 0.4}] -$y_top [expr {$xs + 0.4}] $y_top
    foreach k {-9 9} {
        via_tm1 $xs [expr {$pitch * $k}]
    }
}
foreach k {-9 9} {
    set y [expr {$pitch * $k}]
    paint_box m6 [expr {[dict get $west_x shield_out] - 0.63}] [expr {$y - 1.0}] [column_x -6] [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# The virtual grounds' tracks all start at the westmost of their lines, so
# that both halves' tracks are as long and cross the same lines.
proc top_track {net y x_east} {
    dict lappend ::reach_top $net $y
    set xl [expr {[dict get $::west_x $net] + 1.3}]
    set xw [expr {$xl - 0.95}]
    if {$net in {ci1_p ci1_n cf1_p cf1_n}} {
        set xw [expr {[dict get $::west_x ci1_n] + 0.35}]
    }
    paint_box m7 $xw [expr {$y - 1.0}] [expr {$x_east + 0.95}] [expr {$y + 1.0}]
    via_tm2 $xl $y
    paint_box m6 [expr {$xl - 1.93}] [expr {$y - 0.95}] [expr {$xl + 0.95}] [expr {$y + 0.95}]
    via_tm1 [expr {$xl - 1.3}] $y
}

# Bottom-plate tracks run on Metal3 under the array, so that a track that
# passes under the other half's plates stays 1 um further from them, and
# change to Metal4 just outside the dummy ring to cross the bus lines.
proc bottom_track {net y x_west} {
    dict lappend ::reach_bottom $net $y
    set xl [dict get $::east_x $net]
    set xj [expr {$::x_ring + 0.45}]
    paint_box m3 [expr {$x_west - 0.3}] [expr {$y - 0.3}] [expr {$xj + 0.3}] [expr {$y + 0.3}]
    via_m3 $xj $y
    paint_box m4 [expr {$xj - 0.3}] [expr {$y - 0.3}] [expr {$xl + 0.3}] [expr {$y + 0.3}]
    via_m3 $xl $y
}

# a plate's drop from its Metal3 track: Via3, a Metal4 pad, Via4
proc bottom_drop {x y} {
    via_m3 $x $y
    paint_at m4 $x $y 0.6 0.6
    via_m4 $x $y
}

# A track too far from a piece's centre for TopVia2 to land inside its top
# plate reaches it through a TopMetal2 spur toward the centre.
proc top_drop {x y0 dy hh} {
    set reach [expr {$hh - 0.8 - 0.95}]
    if {abs($dy) <= $reach} {
        via_tm2 $x [expr {$y0 + $dy}]
        return
    }
    set sign [expr {$dy > 0 ? 1 : -1}]
    set yv [expr {$y0 + $sign * $reach}]
    paint_box m7 [expr {$x - 1.0}] [expr {$yv - $sign * 0.95}] [expr {$x + 1.0}] [expr {$y0 + $dy}]
    via_tm2 $x $yv
}

# routing rows: the band (k = 0) and every other row; in a row the nets
# in the order of their westmost piece, in the band in its own orders
foreach k {-8 -7 -6 -5 -4 -3 -2 0 2 3 4 5 6 7 8} {
    set y0 [expr {$pitch * $k}]
    set routed {}
    foreach d $devices {
        lassign $d cap half c k2 cell hw hh join x
        if {$k2 != $k || $cap eq "dummy" || $join ne ""} continue
        dict lappend routed ${cap}_$half [list $x $hw $hh]
    }
    if {$k == 0} {
        set nets $band_order
        set bottom_nets $band_bottom_order
        set heights $band_top
    } else {
        set order {}
        dict for {net pieces} $routed {
            lappend order [list $net [tcl::mathfunc::min {*}[lmap p $pieces {lindex $p 0}]]]
        }
        set nets [lmap n [lsort -real -index 1 $order] {lindex $n 0}]
        set bottom_nets $nets
        set heights [expr {$k < 0 ? [lreverse $row_top] : $row_top}]
    }
    if {[lsort [dict keys $routed]] ne [lsort $nets]} { error "row $k routes [dict keys $routed], not $nets" }
    if {[llength $nets] > [llength $heights]} { error "row $k needs [llength $nets] top tracks" }
    set spacing [expr {$k == 0 ? $band_m4 : $row_m4}]

    # The rows below the band take their heights mirrored, so that the
    # tracks that run side by side across a row gap pair the same nets of
    # opposite halves above and below the band. Every track ends at its
    # net's eastmost piece.
    foreach net $nets dy [lrange $heights 0 [expr {[llength $nets] - 1}]] {
        set pieces [lsort -real -index 0 [dict get $routed $net]]
        top_track $net [expr {$y0 + $dy}] [lindex $pieces end 0]
        foreach p $pieces {
            lassign $p x hw hh
            top_drop $x $y0 $dy $hh
        }
    }
    set i 0
    foreach net $bottom_nets {
        set y [expr {$y0 + ((([llength $nets] - 1) / 2.0) - $i) * $spacing}]
        set pieces [lsort -real -index 0 [dict get $routed $net]]
        lassign [lindex $pieces 0] x_first hw_first
        bottom_track $net $y [expr {$x_first - $hw_first + 0.3}]
        foreach p $pieces {
            lassign $p x hw
            bottom_drop [expr {$x - $hw + 0.3}] $y
        }
        incr i
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Numbered in the order of the subcircuit line: ci1_pt ci1_pb ci1_nt ...
# Each bus line runs from its lowest track up to the top edge, since every
# micron of a virtual-ground or output line slows integrator 1. The four
# virtual-ground lines all reach the lowest of their tracks, because the
# two halves' integrating capacitors lie in different rows and the two
# virtual grounds must see the same capacitance to vss.

set vg_low [tcl::mathfunc::min {*}[concat {*}[lmap net {ci1_p ci1_n} {dict get $reach_top $net}]]]
set index 1
foreach cap $caps {
    foreach half {p n} {
        set net ${cap}_$half
        set xw [dict get $west_x $net]
        set xe [dict get $east_x $net]
        set yw [expr {[tcl::mathfunc::min {*}[dict get $reach_top $net]] - 1.0}]
        if {$net in {ci1_p ci1_n}} { set yw [expr {$vg_low - 1.0}] }
        set ye [expr {[tcl::mathfunc::min {*}[dict get $reach_bottom $net]] - 0.5}]
        paint_box m5 [expr {$xw - 0.4}] $yw [expr {$xw + 0.4}] $y_top
        paint_box m3 [expr {$xe - 0.3}] $ye [expr {$xe + 0.3}] $y_top
        paint_box m5 [expr {$xw - 0.4}] [expr {$y_top - 1.0}] [expr {$xw + 0.4}] $y_top
        label ${cap}_${half}t c m5
        port make $index
        incr index
        paint_box m3 [expr {$xe - 0.3}] [expr {$y_top - 1.0}] [expr {$xe + 0.3}] $y_top
        label ${cap}_${half}b c m3
        port make $index
        incr index
    }
}

select top cell
writeall force capbank1 capbank1_unit capbank1_rect_ci1 capbank1_rect_ct1 capbank1_rect_cf1
gds write capbank1
quit -noprompt
