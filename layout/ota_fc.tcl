# ============================================================================
# ota_fc.tcl  -  folded-cascode OTA with gain-boosted NMOS cascodes
# ============================================================================
# Rows from vdd at the top to vss at the bottom, as the schematic stacks them,
# the p half (foldp, topp, outp, gcp ...) on the left wherever a row is split:
#
#   vdd rail (Metal5)
#   R1   XMT tail                                  well ring, vdd
#   R2a  XMINP/XMINN, A BB AA BB AA ...            well ring, tail (guard)
#   R2b  XMINN/XMINP, the same with A and B swapped
#   R3   XMTP/XMTN interdigitated                  well ring, vdd
#   R4   XMPCP/XMPCN in units P N N P P N
#   R5   gain-boost PMOS: XMBTP XMBRP XMBFP | mirrored
#   R6   XMNCP/XMNCN in units P N N P P N          substrate ring, vss
#   R7   gain-boost NMOS: XMBOP XMBDP | mirrored
#   R8a  XMSP/XMSN interdigitated, R8b the same swapped
#   R9a  XMCP/XMCN interdigitated, R9b the same swapped
#   vss rail (Metal5)
#
# Every row is one or more of the kit's devices with a Metal3 line a net over
# its diffusion (Metal2 strips up to it), and its gates strapped on Metal1
# above (t) or below (b). Nets go from row to row on Metal4 trunks, one x a
# net; the ports are the trunks' ends at the top or bottom edge and the two
# rails. Dummies (one finger, every terminal on the row's rail) end each
# matched row.
source [file join [file dirname [info script]] common.tcl]

# Each n twin (XMINN, XMSN, XMCN, XMNCN, XMTN, XMPCN, XMB?N) is drawn from
# its p device's line. Matched rows split nf: the input pair's two rows take
# an odd nf, the sinks' two rows an even one, the cascodes' units a third.
# device    w (per finger)  l    nf
set size {
    XMT     {6.0            1.0  26}
    XMINP   {10.5           0.5  13}
    XMSP    {3.0            2.0  14}
    XMCP    {3.0            2.0  14}
    XMNCP   {3.0            1.0  15}
    XMTP    {6.0            1.0  15}
    XMPCP   {4.5            0.5  15}
    XMBTP   {6.0            1.0  2}
    XMBRP   {3.0            2.0  2}
    XMBFP   {3.0            2.0  2}
    XMBDP   {2.0            2.0  2}
    XMBOP   {2.0            2.0  2}
}
proc wl {d} { return [lrange [dict get $::size $d] 0 1] }
proc nf {d} { return [lindex [dict get $::size $d] 2] }

# Metal4 trunks: x of each net (the p net left, its n twin mirrored)
set trunk {
    tail  {0}      vbnc  {0}
    inp   {-1.4}   inn   {1.4}
    foldp {-2.8}   foldn {2.8}
    topp  {-4.2}   topn  {4.2}
    outp  {-5.6}   outn  {5.6}
    gcp   {-7.0}   gcn   {7.0}
    bdp   {-8.4}   bdn   {8.4}
    vbn   {-9.8}   cmc   {9.8}   vbpc {9.8}
    vbp   {-12.6 12.6}
}
set xv 26.5                      ;# vdd and vss trunks, the rings' sides
dict set trunk vdd [list -$xv $xv]
dict set trunk vss [list -$xv $xv]

# the n twin of a p net
proc twin {net} {
    foreach {p n} {foldp foldn gcp gcn bdp bdn btp btn outp outn topp topn} {
        if {$net eq $p} {return $n}
    }
    return $net
}

# ---------------------------------------------------------------------------
# Finger patterns
# ---------------------------------------------------------------------------
# pair N: owners (A or B) of the 2N fingers of two devices of N fingers each
# that share one diffusion and one source: drains shared by two fingers of
# one device in the order A BB AA BB ..., an odd count opening and closing
# on a single finger (A first, B last) so that both ends are drains.
proc pair {n} {
    set inner {}
    set d [expr {$n % 2 ? [list A {*}[lrange [lrepeat $n B A A B] 0 [expr {$n - 2}]] B] \
                         : [lrange [lrepeat $n A B B A] 0 [expr {$n - 1}]]}]
    set f {}
    foreach o $d {lappend f $o $o}
    return [expr {$n % 2 ? [lrange $f 1 end-1] : $f}]
}
# strips OWNERS START DA DB S: the strip nets under a row of fingers of the
# given owners, from a drain (START d) or a source (START s), drains DA or DB
proc strips {owners start da db s} {
    set kind $start
    set o [lindex $owners 0]
    set out [list [expr {$kind eq "s" ? $s : ($o eq "A" ? $da : $db)}]]
    foreach o $owners {
        set kind [expr {$kind eq "s" ? "d" : "s"}]
        lappend out [expr {$kind eq "s" ? $s : ($o eq "A" ? $da : $db)}]
    }
    return $out
}
proc start {n} { return [expr {$n % 2 ? "d" : "s"}] }   ;# what a pair's row opens on
proc gates {owners ga gb} { return [lmap o $owners {expr {$o eq "A" ? $ga : $gb}}] }

# ---------------------------------------------------------------------------
# row NAME TYPE Y UNITS SLOTS SIDES ?SPLIT?
# ---------------------------------------------------------------------------
# UNITS: {device w l strips gates} each, left to right (or, with SPLIT, the
# left half from the centre outwards; the right half mirrors it with the n
# twins). SLOTS: the Metal3 lines from the bottom up, each a list of the nets
# that share it. SIDES: the side (t or b) of each gate net's Metal1 strap.
set pts {}                        ;# trunk points: {net x} -> y list
proc point {net x y} { dict lappend ::pts [list $net $x] $y }

proc row {rname type y units slots sides {split 0}} {
    # place the units
    set placed {}
    if {$split} {
        set cx 0.3
        foreach u $units {
            lassign $u d w l st gs
            set span [expr {[llength $gs] * ($l + 0.38) + 0.3}]
            set x [expr {-($cx + $span / 2.0)}]
            lappend placed [list $d $x $w $l $st $gs]
            set dn [string map {P N} $d]
            lappend placed [list $dn [expr {-$x}] $w $l [lreverse [lmap n $st {twin $n}]] \
                                [lreverse [lmap n $gs {twin $n}]]]
            set cx [expr {$cx + $span + 0.4}]
        }
    } else {
        set total -0.4
        foreach u $units {
            set total [expr {$total + [llength [lindex $u 4]] * ([lindex $u 2] + 0.38) + 0.7}]
        }
        set cx [expr {-$total / 2.0}]
        foreach u $units {
            lassign $u d w l st gs
            set span [expr {[llength $gs] * ($l + 0.38) + 0.3}]
            lappend placed [list $d [expr {$cx + $span / 2.0}] $w $l $st $gs]
            set cx [expr {$cx + $span + 0.4}]
        }
    }
    # the Metal3 lines over the diffusion, as many as the narrowest allows
    set wmin [tcl::mathfunc::min {*}[lmap p $placed {lindex $p 2}]]
    set n [llength $slots]
    set pitch [expr {$n > 1 ? min(0.6, 2 * (0.4 * $wmin - 0.16) / ($n - 1)) : 0.6}]
    set bw [expr {min(0.3, $pitch - 0.24)}]
    set k 0
    foreach s $slots {
        foreach net $s {dict set ybus $net [expr {$y + ($k - ($n - 1) / 2.0) * $pitch}]}
        incr k
    }
    set bus {}; set line {}; set yline {}
    set i 0
    foreach p $placed {
        lassign $p d x w l st gs
        set u $rname.[incr i]
        dev $u sg13_lv_$type $x $y [list w $w l $l nf [llength $gs] viasrc 80 viadrn 80]
        set half [expr {$x < 0 ? "L" : "R"}]
        # strips up to their lines
        set j 0
        foreach net $st {
            set sx [px $u $j]
            via $sx [dict get $ybus $net] 2 3 0.2 0.3
            dict lappend bus $net $sx
            incr j
        }
        # gates: a pad on each contact, a stub to the strap of its net, or
        # for a dummy Metal2 down between its strips to the rail's line
        set yt [py $u G]
        set yb [expr {2 * $y - $yt}]
        set j 0
        foreach g $gs {
            set gx [expr {([px $u $j] + [px $u [expr {$j + 1}]]) / 2.0}]
            incr j
            rect m1 [expr {$gx - 0.15}] [expr {$yt - 0.18}] [expr {$gx + 0.15}] [expr {$yt + 0.18}]
            rect m1 [expr {$gx - 0.15}] [expr {$yb - 0.18}] [expr {$gx + 0.15}] [expr {$yb + 0.18}]
            if {[lsearch -exact $st $g] >= 0} {
                via $gx $yt 1 2 0.3 0.36
                vwire m2 $gx $yt [dict get $ybus $g] 0.2
                via $gx [dict get $ybus $g] 2 3 0.2 0.3
                dict lappend bus $g $gx
                continue
            }
            set side [dict get $sides $g]
            set yc [expr {$side eq "t" ? $yt : $yb}]
            set yl [expr {$side eq "t" ? $yt + 0.5 : $yb - 0.5}]
            vwire m1 $gx $yc $yl 0.26
            set key [list $g $side [expr {$split ? $half : "A"}]]
            dict lappend line $key $gx
            dict set yline $key $yl
        }
    }
    # gate straps, reaching to their trunks, each trunk stacked up to Metal4
    dict for {key xs} $line {
        lassign $key g side half
        set yl [dict get $yline $key]
        set ts [expr {[dict exists $::trunk $g] ? [dict get $::trunk $g] : {}}]
        if {$split} {
            set ts [lmap t $ts {expr {($half eq "L" ? $t <= 0 : $t >= 0) ? $t : [continue]}}]
        }
        set all [concat $xs $ts]
        hwire m1 $yl [expr {[tcl::mathfunc::min {*}$all] - 0.13}] \
                     [expr {[tcl::mathfunc::max {*}$all] + 0.13}] 0.26
        foreach t $ts {
            via $t $yl 1 2 0.4 0.26
            via $t $yl 2 4
            point $g $t $yl
        }
    }
    # Metal3 lines, reaching to their trunks
    dict for {net xs} $bus {
        set ts [expr {[dict exists $::trunk $net] ? [dict get $::trunk $net] : {}}]
        set all [concat $xs $ts]
        set yb [dict get $ybus $net]
        hwire m3 $yb [expr {[tcl::mathfunc::min {*}$all] - 0.2}] \
                     [expr {[tcl::mathfunc::max {*}$all] + 0.2}] $bw
        foreach t $ts {
            via $t $yb 3 4 0.3 0.3
            point $net $t $yb
        }
    }
}

# a dummy: one finger at the row's ends, every terminal on RAIL
proc dummy {w l rail} { return [list DUM $w $l [list $rail $rail] [list $rail]] }

begin ota_fc

# ---------------------------------------------------------------------------
# Rows, from the top down
# ---------------------------------------------------------------------------
proc hh {w} { return [expr {$w / 2.0 + 0.92}] }   ;# half height of a row with both straps
set ytop 0.0
set yr1 [expr {$ytop - 2.5}]                      ;# ring 1 top
set y $yr1

# R1: the tail, drains on tail between sources on vdd
lassign [wl XMT] w l
set y [expr {$y - 0.6 - [hh $w]}]
set o [lrepeat [nf XMT] A]
row R1 pmos $y [list [dummy $w $l vdd] [list XMT $w $l [strips $o s tail tail vdd] [gates $o vbp vbp]] \
                   [dummy $w $l vdd]] {vdd tail} {vbp t}
set yr1b [expr {$y - [hh $w] - 0.6}]              ;# ring 1 bottom

# R2a, R2b: the input pair, ABBA in two rows, in its own well on tail
lassign [wl XMINP] w l
set yr2 [expr {$yr1b - 3.2}]
set nin [nf XMINP]
set o [list A {*}[lrange [lrepeat $nin B B A A] 0 [expr {$nin - 2}]]]   ;# A BB AA BB ...
set y [expr {$yr2 - 0.6 - [hh $w]}]
set y2a $y
row R2a pmos $y [list [dummy $w $l tail] [list XMINP $w $l [strips $o d foldn foldp tail] [gates $o inp inn]] \
                    [dummy $w $l tail]] {tail foldn foldp} {inp t inn b}
set y [expr {$y - 2 * [hh $w] - 0.4}]
row R2b pmos $y [list [dummy $w $l tail] [list XMINP $w $l [strips $o d foldp foldn tail] [gates $o inn inp]] \
                    [dummy $w $l tail]] {tail foldn foldp} {inp t inn b}
set yr2b [expr {$y - [hh $w] - 0.6}]

# R3: the top current sources, interdigitated
lassign [wl XMTP] w l
set yr3 [expr {$yr2b - 3.2}]
set y [expr {$yr3 - 0.6 - [hh $w]}]
set o [pair [nf XMTP]]
row R3 pmos $y [list [dummy $w $l vdd] [list XMTP $w $l [strips $o [start [nf XMTP]] topp topn vdd] [gates $o vbp vbp]] \
                   [dummy $w $l vdd]] {vdd topp topn} {vbp t}
set yprev [hh $w]

# R4: the PMOS cascodes, in units (each its own diffusion, P N N P P N)
lassign [wl XMPCP] w l
set y [expr {$y - $yprev - [hh $w] - 0.4}]
set u [expr {[nf XMPCP] / 3}]
set o [lrepeat $u A]
set p [strips $o d outp outp topp]
set n [lreverse [strips $o d outn outn topn]]
set g [lrepeat $u vbpc]
set cells [list [dummy $w $l vdd]]
foreach k {P N N P P N} r {0 1 0 1 0 1} {
    set st [expr {$k eq "P" ? $p : $n}]
    if {$r} {set st [lreverse $st]}                 ;# every other unit turned: source sides even
    lappend cells [list XMPC$k $w $l $st $g]
}
lappend cells [dummy $w $l vdd]
row R4 pmos $y $cells {vdd topp topn outp outn} {vbpc t}
set yprev [hh $w]

# R5: the gain-boost amplifiers' PMOS, the p half left
lassign [wl XMBTP] w l
set y [expr {$y - $yprev - [hh $w] - 0.4}]
lassign [wl XMBFP] wf lf
lassign [wl XMBRP] wr lr
row R5 pmos $y [list [list XMBFP $wf $lf {gcp btp gcp} {foldp foldp}] \
                     [list XMBRP $wr $lr {bdp btp bdp} {vbnc vbnc}] \
                     [list XMBTP $w $l {btp vdd btp} {vbp vbp}]] \
    {vdd {btp btn} {bdp bdn} {gcp gcn}} {foldp b foldn b vbnc t vbp b} 1
set yr3b [expr {$y - [hh $w] - 0.6}]

# R6: the NMOS cascodes, in units
lassign [wl XMNCP] w l
set yr4 [expr {$yr3b - 1.6}]
set y [expr {$yr4 - 0.6 - [hh $w]}]
set u [expr {[nf XMNCP] / 3}]
set o [lrepeat $u A]
set p [strips $o d outp outp foldp]
set n [lreverse [strips $o d outn outn foldn]]
set cells [list [dummy $w $l vss]]
foreach k {P N N P P N} r {0 1 0 1 0 1} {
    set st [expr {$k eq "P" ? $p : $n}]
    if {$r} {set st [lreverse $st]}
    lappend cells [list XMNC$k $w $l $st [lrepeat $u [expr {$k eq "P" ? "gcp" : "gcn"}]]]
}
lappend cells [dummy $w $l vss]
row R6 nmos $y $cells {vss foldp foldn outp outn} {gcp t gcn b}
set yprev [hh $w]

# R7: the gain-boost amplifiers' NMOS, the p half left
lassign [wl XMBDP] w l
set y [expr {$y - $yprev - [hh $w] - 0.4}]
row R7 nmos $y [list [list XMBDP $w $l {bdp vss bdp} {bdp bdp}] \
                     [list XMBOP $w $l {gcp vss gcp} {bdp bdp}]] \
    {vss {bdp bdn} {gcp gcn}} {bdp t bdn t} 1
set yprev [hh $w]

# R8a to R9b: the folding and CMFB sinks, interdigitated, the b rows swapped
foreach {r d da db gate} {R8a XMSP foldp foldn vbn R8b XMSP foldn foldp vbn
                          R9a XMCP foldp foldn cmc R9b XMCP foldn foldp cmc} {
    lassign [wl $d] w l
    set y [expr {$y - $yprev - [hh $w] - 0.4}]
    set n [expr {[nf $d] / 2}]                      ;# half of each device in each row
    set o [pair $n]
    row $r nmos $y [list [dummy $w $l vss] [list $d $w $l [strips $o [start $n] $da $db vss] [gates $o $gate $gate]] \
                       [dummy $w $l vss]] {vss foldp foldn} [list $gate t]
    set yprev [hh $w]
}
set yr4b [expr {$y - $yprev - 0.6}]
set ybot [expr {$yr4b - 2.5}]

# ---------------------------------------------------------------------------
# Rings, rails and trunks
# ---------------------------------------------------------------------------
tapring ntap -$xv $yr1b $xv $yr1                  ;# R1's well, vdd
tapring ntap -8.6 $yr2b 8.6 $yr2                  ;# the input pair's well and guard ring, tail
tapring ntap -$xv $yr3b $xv $yr3                  ;# R3 to R5, vdd
tapring ptap -$xv $yr4b $xv $yr4                  ;# R6 to R9b, vss
via 0 $yr2 1 4                                     ;# the input pair's ring on the tail trunk
point tail 0 $yr2
dict for {key ys} $pts {                           ;# the vdd and vss lines meet the rings' sides
    lassign $key net x
    if {$net in {vdd vss}} { foreach yy $ys {via $x $yy 1 3} }
}
rect m5 [expr {-$xv - 0.5}] [expr {$ytop - 2.0}] [expr {$xv + 0.5}] $ytop   ;# vdd rail
rect m5 [expr {-$xv - 0.5}] $ybot [expr {$xv + 0.5}] [expr {$ybot + 2.0}]   ;# vss rail
foreach x [list -$xv $xv] {
    via $x [expr {$ytop - 1.0}] 4 5
    point vdd $x [expr {$ytop - 1.0}]
    via $x [expr {$ybot + 1.0}] 4 5
    point vss $x [expr {$ybot + 1.0}]
}
# ports on trunks run to an edge
set edge {inp top inn top vbp top vbpc top outp bot outn bot cmc bot vbnc bot vbn bot}
dict for {net where} $edge {
    set x [lindex [dict get $trunk $net] 0]
    point $net $x [expr {$where eq "top" ? $ytop : $ybot}]
}
dict for {key ys} $pts {
    lassign $key net x
    if {[llength $ys] > 1} {
        vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    }
}

set i 0
foreach net {inp inn outp outn cmc vbp vbpc vbnc vbn} {
    set x [lindex [dict get $trunk $net] 0]
    set ye [expr {[dict get $edge $net] eq "top" ? $ytop - 0.6 : $ybot}]
    pin $net [incr i] m4 [expr {$x - 0.15}] $ye [expr {$x + 0.15}] [expr {$ye + 0.6}]
}
pin vdd [incr i] m5 [expr {-$xv - 0.5}] [expr {$ytop - 2.0}] [expr {$xv + 0.5}] $ytop
pin vss [incr i] m5 [expr {-$xv - 0.5}] $ybot [expr {$xv + 0.5}] [expr {$ybot + 2.0}]
finish ota_fc
