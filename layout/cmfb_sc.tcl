# ============================================================================
# cmfb_sc.tcl  -  switched-capacitor common-mode feedback
# ============================================================================
# Drawn as the schematic reads, the p half (outp, rtp, rbp) on the left and
# the n half mirrored on the right:
#
#     CSP  CSN       sense capacitors, bottom plates joined on cmc
#     CRP  CRN       reference capacitors
#     p1b, p2b       PMOS gate lines (Metal3)
#     PMOS row       in its well ring (vdd)
#     channel        one Metal3 track a net, reached by Metal2 from the rows
#     NMOS row       in its substrate ring (vss)
#     p1, p2         NMOS gate lines (Metal3)
#
# The capacitors come down to the channel on Metal4. Ports are the left
# (and for outn the right) ends of the Metal3 lines, and the two rings.
source [file join [file dirname [info script]] common.tcl]

# device    w (per finger)  l     nf  (capacitors: w l of the MIM)
set size {
    XCSP    {10   10}
    XCSN    {10   10}
    XCRP    {10   10}
    XCRN    {10   10}
    XMVPN   {1.0  0.2  1}
    XMVPP   {2.0  0.2  1}
    XMBP    {1.0  0.2  1}
    XMOPN   {1.0  0.2  1}
    XMOPP   {2.0  0.2  1}
    XMCP    {1.0  0.2  1}
    XMVNN   {1.0  0.2  1}
    XMVNP   {2.0  0.2  1}
    XMBN    {1.0  0.2  1}
    XMONN   {1.0  0.2  1}
    XMONP   {2.0  0.2  1}
    XMCN    {1.0  0.2  1}
}

# transistors: x of the p half (the n half mirrors it), left strip, gate,
# right strip, as nets of the p half
set fets {
    XMCP  sg13_lv_nmos -1.5 rb  p2  cmc
    XMOPN sg13_lv_nmos -3.5 rt  p2  out
    XMBP  sg13_lv_nmos -5.5 rb  p1  vbn
    XMVPN sg13_lv_nmos -7.5 rt  p1  vcm
    XMOPP sg13_lv_pmos -2.5 rt  p2b out
    XMVPP sg13_lv_pmos -6.5 rt  p1b vcm
}
set mirror {XMCP XMCN XMOPN XMONN XMBP XMBN XMVPN XMVNN XMOPP XMONP XMVPP XMVNP}

begin cmfb_sc

# rows and tracks (y of centre lines)
set yp 6.6                                   ;# PMOS row
set track {vbn 1.8 rb 2.4 cmc 3.0 rt 3.6 vcm 4.2 out 4.8 \
           p1 -2.5 p2 -3.1 p1b 9.6 p2b 10.2}
set split {rb rt out}                        ;# nets of one half: cut at x = 0
set xe 13.0                                  ;# cell edge, either side

# transistors, each half
foreach {d type x n0 g n1} $fets {
    lassign [dict get $size $d] w l nf
    set y [expr {$type eq "sg13_lv_nmos" ? 0 : $yp}]
    set gc [expr {$type eq "sg13_lv_nmos" ? "topc 0" : "botc 0"}]  ;# gate contact away from the channel
    foreach side {p n} {
        set dn [expr {$side eq "p" ? $d : [lindex $mirror [expr {[lsearch $mirror $d] + 1}]]}]
        set dx [expr {$side eq "p" ? $x : -$x}]
        lassign [dict get $size $dn] w l nf
        dev $dn $type $dx $y [list w $w l $l nf $nf {*}$gc]
        # strips to their tracks; the n half mirrors, so its strips swap
        set nets [expr {$side eq "p" ? [list $n0 $n1] : [list $n1 $n0]}]
        foreach i {0 1} net $nets {
            set yt [dict get $track $net]
            vwire m2 [px $dn $i] [py $dn $i] $yt 0.2
            via [px $dn $i] $yt 2 3 0.2 0.3
        }
        # gate: Metal1 away from the row, Metal2 on to its line
        set s [expr {$type eq "sg13_lv_nmos" ? -1 : 1}]
        set yv [expr {[py $dn G] + $s * 0.55}]
        vwire m1 $dx [py $dn G] $yv 0.26
        via $dx $yv 1 2
        vwire m2 $dx $yv [dict get $track $g] 0.2
        via $dx [dict get $track $g] 2 3 0.2 0.3
    }
}

# Metal3 lines; those of one half stop short of the centre
dict for {net yt} $track {
    if {$net in $split} {
        hwire m3 $yt -$xe -0.5 0.3
        hwire m3 $yt 0.5 $xe 0.3
    } else {
        hwire m3 $yt -$xe $xe 0.3
    }
}

# rings: substrate round the NMOS row, well round the PMOS row
tapring ptap -9.0 -1.85 9.0 1.2
tapring ntap -9.0 [expr {$yp - 1.8}] 9.0 [expr {$yp + 2.4}]

# capacitors: reference pair low, sense pair high
set xc 6.1                                   ;# centre of each column
set yr [expr {$yp + 11.2}]                   ;# CRP, CRN
set ys [expr {$yr + 12.0}]                   ;# CSP, CSN
foreach {c x y} [list XCRP -$xc $yr XCRN $xc $yr XCSP -$xc $ys XCSN $xc $ys] {
    cap $c $x $y {*}[dict get $size $c]
}
lassign [dict get $size XCRP] wr lr
lassign [dict get $size XCSP] wsc lsc
foreach side {-1 1} half {p n} {
    set x [expr {$side * $xc}]
    # reference top plate (rt): TopMetal1 down past the bottom plate, TopVia1
    set yv [expr {$yr - $lr / 2.0 - 1.6}]
    vwire m6 $x [expr {$yr - $lr / 2.0 + 0.5}] $yv 1.64
    via $x $yv 4 6
    vwire m4 $x $yv [dict get $track rt] 0.3
    via $x [dict get $track rt] 3 4 0.3 0.3
    # reference bottom plate (rb): Metal4 from under the plate's lower edge
    set xb [expr {$side * ($xc - 2.5)}]
    set yb [expr {$yr - $lr / 2.0 - 0.3}]
    via $xb $yb 4 5
    vwire m4 $xb $yb [dict get $track rb] 0.3
    via $xb [dict get $track rb] 3 4 0.3 0.3
    # sense top plate (out): TopMetal1 out past the outer side, Metal4 down the edge
    set xo [expr {$side * ($xc + $wsc / 2.0 + 1.6)}]
    hwire m6 $ys [expr {$side * ($xc + $wsc / 2.0 - 0.5)}] $xo 1.64
    via $xo $ys 4 6
    vwire m4 $xo $ys [dict get $track out] 0.3
    via $xo [dict get $track out] 3 4 0.3 0.3
}
# sense bottom plates (cmc): joined on Metal5 across the centre, Metal4 down
set yb [expr {$ys - $lsc / 2.0}]
rect m5 [expr {-$xc + $wsc / 2.0}] [expr {$yb - 0.6}] [expr {$xc - $wsc / 2.0}] [expr {$ys + $lsc / 2.0 + 0.6}]
via 0 $yb 4 5
vwire m4 0 $yb [dict get $track cmc] 0.3
via 0 [dict get $track cmc] 3 4 0.3 0.3

# ports, in the order of the subcircuit line
set i 0
foreach {name net x} [list outp out -$xe outn out $xe cmc cmc -$xe vcm vcm -$xe vbn vbn -$xe \
                          p1 p1 -$xe p1b p1b -$xe p2 p2 -$xe p2b p2b -$xe] {
    set yt [dict get $track $net]
    set x2 [expr {$x < 0 ? $x + 0.6 : $x - 0.6}]
    pin $name [incr i] m3 $x [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
}
pin vdd [incr i] m1 -0.5 [expr {$yp + 2.25}] 0.5 [expr {$yp + 2.55}]
pin vss [incr i] m1 -0.5 -2.0 0.5 -1.7
finish cmfb_sc
