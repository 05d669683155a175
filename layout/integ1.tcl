# ============================================================================
# integ1.tcl  -  integrator 1: amplifier, switches and capacitor array
# ============================================================================
# The capacitor array sits at the bottom with its bus lines at its top edge,
# top plates to the west and bottom plates to the east. Above it, from the
# bottom up:
#
#     channel 1     Metal3 tracks, one a net and three for vcmi: virtual
#                   grounds, top and bottom plates, inputs, vcm, and the
#                   clocks of the lower gates
#     switch row    west: reset short of the virtual grounds and the sixteen
#                   top-plate switches; east: bottom-plate and reference
#                   switches, the output reset short in the middle
#     channel 2     Metal3 tracks of the upper gates' clocks
#     rails         vss and vdd on TopMetal1
#     amplifier     turned so that its inputs face west and its outputs east,
#                   then the CMFB
#
# Pins drop to their tracks at right angles: Metal2 from the gates and the
# top-plate switches, Metal4 from the transmission gates and the bottom-plate
# buses, Metal5 from the top-plate buses. The two virtual grounds rise on
# Metal4 beside the switch row to pads next to the amplifier's inputs, where
# integ1_top strap them; no clock track runs along them, and only the two
# reset lines, which are still while the filter runs, cross them.
source [file join [file dirname [info script]] common.tcl]

foreach cell {sw_n sw_tg cmfb_sc ota_fc capbank1} { read_pins $cell }
from_gds ota_fc
begin integ1

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set pitch   0.8                          ;# track pitch, both channels
set y_c1    96.0                         ;# lowest track of channel 1
set y_row   121.8                        ;# NMOS centre line of the switch row
set y_c2    131.7                        ;# lowest track of channel 2
set y_vss   137.1                        ;# TopMetal1 rails
set y_vdd   140.8
set x0_ota  -38.0                        ;# amplifier's west edge
set y0_ota  170.1                        ;# amplifier's centre line
set x_west  -78.0                        ;# reset short of the virtual grounds
set x_east  -32.0                        ;# first switch of the east row

# channel 1: west nets and east nets share levels, their spans never meet;
# levels 2 and 4 are vcmi shields, so that xn and xp each run between two
# vcmi tracks
set c1 {
    vcmi 0  xn 1  xp 3  tin_p 5  tin_n 6  tt1_p 7  tt1_n 8  t21_p 9  t21_n 10
    tst_p 11  tst_n 12
    bin_p 0  bin_n 1  bt1_p 2  bt1_n 3  b21_p 4  b21_n 5  bst_p 6  bst_n 7
    inp 8  inn 9  outn 10  outp 11  v2p 12  v2n 13  trefn 14  trefp 15  vcm 16
    vrefp 17  vrefn 18  v3p 19  v3n 20
    p1 21  p2 22  step 23  stepb 24  rst 25  t1 26  t2 27
}
set c2 {
    p1e 0  p2e 1  t1e 2  t2e 3
    p1b 0  p2b 1  step 2  stepb 3  rstb 4  t1b 5  t2b 6
}

proc track_y {channel net} {
    set base [expr {$channel == 1 ? $::y_c1 : $::y_c2}]
    set levels [expr {$channel == 1 ? $::c1 : $::c2}]
    return [expr {$base + $::pitch * [dict get $levels $net]}]
}

# ----------------------------------------------------------------------------
# Wiring procedures
# ----------------------------------------------------------------------------
# Every drop onto a track is recorded, and each track is drawn at the end
# from its westmost to its eastmost drop, as wide as the via pads on it so
# that pads close together leave no notch.

proc reach {channel net x} {
    dict lappend ::span "$channel $net" $x
}

# drop CHANNEL NET X Y LAYER: a vertical wire from a pin at X Y to the net's
# track, with its via onto the track
proc drop {channel net x y layer} {
    set ty [track_y $channel $net]
    set w [expr {$layer == 2 ? 0.2 : ($layer == 4 ? 0.3 : 0.8)}]
    vwire m$layer $x $y $ty $w
    if {$layer < 3} { via $x $ty $layer 3 } else { via $x $ty 3 $layer }
    reach $channel $net $x
}

# branch CHANNEL NET XV X Y LAYER ?XOUT?: from the track up a Metal2 line at
# XV to the height of a pin at X Y, then Metal3 across to it; with XOUT the
# pin is first carried out to XOUT on its own layer
proc branch {channel net xv x y layer {xout ""}} {
    set ty [track_y $channel $net]
    vwire m2 $xv $ty $y 0.2
    via $xv $ty 2 3
    via $xv $y 2 3
    set xe [expr {$xout eq "" ? $x : $xout}]
    hwire m3 $y $xv $xe 0.3
    if {$xout ne ""} { hwire m$layer $y $x $xout 0.3 }
    if {$layer != 3} { via $xe $y 3 $layer }
    reach $channel $net $xv
}

# rings_to_rails X: the substrate and well rings of the transmission gate
# centred at X carried west on Metal1 and up on Metal5 to the rails
proc rings_to_rails {x} {
    foreach {net dy x_via} [list vss -0.26 -3.0 vdd 5.7 -4.5] {
        set yv [expr {$::y_row + $dy}]
        set xv [expr {$x + $x_via}]
        hwire m1 $yv $xv [expr {$x - 1.63}] 0.3
        via $xv $yv 1 5
        vwire m5 $xv $yv [set ::y_$net] 1.0
        via $xv [set ::y_$net] 5 6 1.0 1.0
    }
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Its bus lines end at its top edge. Top plates rise on Metal5, bottom plates
# change to Metal4 at the edge and rise on it.

place xcap capbank1 0 0
set bus {
    ci1_pt xn  ci1_pb outp  ci1_nt xp  ci1_nb outn
    cin_pt tin_p  cin_pb bin_p  cin_nt tin_n  cin_nb bin_n
    ct1_pt tt1_p  ct1_pb bt1_p  ct1_nt tt1_n  ct1_nb bt1_n
    c21_pt t21_p  c21_pb b21_p  c21_nt t21_n  c21_nb b21_n
    cf1_pt xn  cf1_pb v3n  cf1_nt xp  cf1_nb v3p
    ctest_pt tst_p  ctest_pb bst_p  ctest_nt tst_n  ctest_nb bst_n
}
dict for {pin net} $bus {
    lassign [at xcap $pin n] x y
    if {[string match *t $pin]} {
        drop 1 $net $x [expr {$y - 0.5}] 5
    } else {
        via $x [expr {$y - 0.3}] 3 4
        drop 1 $net $x [expr {$y - 0.3}] 4
    }
}

# dummies to vss: Metal5 up from one dummy of the top row to the vss rail
set x_dummy 15.0
vwire m5 $x_dummy [expr {[lindex [at xcap ci1_pt n] 1] - 1.0}] $y_vss 1.0
via $x_dummy $y_vss 5 6 1.0 1.0

# ----------------------------------------------------------------------------
# Switch row, west: reset short, then the top-plate switches
# ----------------------------------------------------------------------------
# The p branches, then the n branches mirrored; each branch's pair is its
# switch to vcmi and its switch to the virtual ground.

place xrsx sw_tg $x_west $y_row
drop 1 xp  {*}[at xrsx a] 4
drop 1 xn  {*}[at xrsx b] 4
drop 1 rst {*}[at xrsx on] 2
drop 2 rstb {*}[at xrsx onb] 2

set top_switches {
    tst_p xn tc  tst_p xn tv  t21_p xn tc  t21_p xn tv
    tt1_p xn tc  tt1_p xn tv  tin_p xn tc  tin_p xn tv
    tin_n xp tv  tin_n xp tc  tt1_n xp tv  tt1_n xp tc
    t21_n xp tv  t21_n xp tc  tst_n xp tv  tst_n xp tc
}
set test_phases {tc t2e tv t1e}
set x [expr {$x_west + 4.0}]
set i 0
foreach {top vg kind} $top_switches {
    set inst xsn[incr i]
    place $inst sw_n $x $y_row
    drop 1 $top {*}[at $inst a] 2
    set phase [expr {$kind eq "tc" ? "p2e" : "p1e"}]
    if {[string match tst_* $top]} { set phase [dict get $test_phases $kind] }
    drop 1 [expr {$kind eq "tc" ? "vcmi" : $vg}] {*}[at $inst b] 2
    drop 2 $phase {*}[at $inst on] 2
    set x_last_n $x
    set x [expr {$x + 2.0}]                       ;# rings coincide
}

# substrate of the row joined to the reset short's ring, both to vss; the
# short's well to vdd
set y_ring [expr {$y_row - 1.0}]
hwire m1 $y_ring [expr {$x_west + 1.63}] [expr {$x_west + 3.0}] 0.3
rings_to_rails $x_west

# ----------------------------------------------------------------------------
# Switch row, east: transmission gates
# ----------------------------------------------------------------------------
# Each entry: instance, a, b, on, onb. The output reset short is in the
# middle; the p half lies west of it and the n half mirrors it.

set gates {
    xrfp  vrefp trefp step  stepb
    xrcp  vcm   trefp stepb step
    xstp1 trefn bst_p t1    t1b
    xstp2 vcm   bst_p t2    t2b
    x21p1 v2p   b21_p p1    p1b
    x21p2 vcm   b21_p p2    p2b
    xt1p1 outn  bt1_p p2    p2b
    xt1p2 vcm   bt1_p p1    p1b
    xinp1 inp   bin_p p2    p2b
    xinp2 vcm   bin_p p1    p1b
    xrso  outp  outn  rst   rstb
    xinn2 vcm   bin_n p1    p1b
    xinn1 inn   bin_n p2    p2b
    xt1n2 vcm   bt1_n p1    p1b
    xt1n1 outp  bt1_n p2    p2b
    x21n2 vcm   b21_n p2    p2b
    x21n1 v2n   b21_n p1    p1b
    xstn2 vcm   bst_n t2    t2b
    xstn1 trefp bst_n t1    t1b
    xrcn  vcm   trefn stepb step
    xrfn  vrefn trefn step  stepb
}
set x $x_east
foreach {inst a b on onb} $gates {
    place $inst sw_tg $x $y_row
    drop 1 $a {*}[at $inst a] 4
    drop 1 $b {*}[at $inst b] 4
    drop 1 $on {*}[at $inst on] 2
    drop 2 $onb {*}[at $inst onb] 2
    set x_last $x
    set x [expr {$x + 3.88}]                      ;# wells merge
}

# step and stepb reach both channels: joined past the row's east end
foreach net {step stepb} dx {2.6 3.4} {
    set xj [expr {$x_last + $dx}]
    vwire m2 $xj [track_y 1 $net] [track_y 2 $net] 0.2
    via $xj [track_y 1 $net] 2 3
    via $xj [track_y 2 $net] 2 3
    reach 1 $net $xj
    reach 2 $net $xj
}

# rings of the row to the rails, at its west end
rings_to_rails $x_east

# ----------------------------------------------------------------------------
# Amplifier and CMFB
# ----------------------------------------------------------------------------
# The amplifier is turned so that its inputs face the virtual grounds and
# its outputs the CMFB. Its rails run north-south on Metal5 and reach down
# to the TopMetal1 rails.

place xota ota_fc $x0_ota $y0_ota 270
set x1_ota [expr {$x0_ota + 103.58}]
set yb_ota [expr {$y0_ota - 27.0}]
rect m5 $x0_ota $y_vdd [expr {$x0_ota + 2.0}] [expr {$yb_ota + 1.0}]
via [expr {$x0_ota + 1.0}] $y_vdd 5 6 1.0 1.0
rect m5 [expr {$x1_ota - 2.0}] $y_vss $x1_ota [expr {$yb_ota + 1.0}]
via [expr {$x1_ota - 1.0}] $y_vss 5 6 1.0 1.0

# virtual grounds: Metal4 up beside the switch row to pads at the inputs
foreach {net pin dx} {xp inp 1.5 xn inn 3.5} {
    set xv [expr {$x0_ota - $dx}]
    set yp [lindex [at xota $pin] 1]
    set ty [track_y 1 $net]
    vwire m4 $xv $ty $yp 0.3
    via $xv $ty 3 4
    reach 1 $net $xv
    set pad($net) [list [expr {$xv - 0.2}] [expr {$yp - 0.2}] [expr {$xv + 0.2}] [expr {$yp + 0.2}]]
}

# Both virtual-ground tracks span the same length, each between two vcmi
# tracks joined at the west end, and their Metal4 risers run between vcmi
# shields, one of them between the two, so that xn and xp see equal
# capacitance to every quiet net and little to each other.
# A difference turns the common-mode step of the virtual grounds between
# the phases into a differential charge on the integrating capacitors.
set vg_xs [lsort -real [concat [dict get $span "1 xn"] [dict get $span "1 xp"]]]
set vg_west [lindex $vg_xs 0]
set vg_east [lindex $vg_xs end]
foreach net {xn xp} { reach 1 $net $vg_west; reach 1 $net $vg_east }
set x_join [expr {$vg_west - 1.0}]
reach 1 vcmi $x_join
reach 1 vcmi $vg_east
set x_shield_east [expr {$x0_ota - 0.5}]
foreach level {2 4} {
    set y_shield [expr {$y_c1 + $level * $pitch}]
    hwire m3 $y_shield [expr {$x_join - 0.2}] [expr {$x_shield_east + 0.2}] 0.4
    via $x_join $y_shield 2 3
}
vwire m2 $x_join [track_y 1 vcmi] $y_shield 0.2
via $x_join [track_y 1 vcmi] 2 3
set y_shield_top [expr {min([lindex $pad(xp) 1], [lindex $pad(xn) 1]) - 1.0}]
foreach dx {0.5 2.5 4.5} {
    set xs [expr {$x0_ota - $dx}]
    vwire m4 $xs $y_shield $y_shield_top 0.3
    via $xs $y_shield 3 4
}

# CMFB east of the outputs, its cmc line level with the amplifier's cmc
set yc [expr {[lindex [at xota cmc] 1] - 3.0}]
set xc [expr {$x1_ota + 21.5}]
place xcmfb cmfb_sc $xc $yc

# outputs, clocks and vcm from their tracks, each on its own line
set xv [expr {$x1_ota + 0.9}]
foreach {channel net inst pin layer out} [list \
        1 outp  xota  outp 4 1 \
        1 outn  xota  outn 4 1 \
        1 vcm   xcmfb vcm  3 0 \
        1 p1    xcmfb p1   3 0 \
        1 p2    xcmfb p2   3 0 \
        2 p1b   xcmfb p1b  3 0 \
        2 p2b   xcmfb p2b  3 0] {
    lassign [at $inst $pin] x y
    set xout [expr {$out ? "[expr {$x + 0.9}]" : ""}]
    branch $channel $net $xv $x $y $layer $xout
    if {$net eq "outp"} {
        lassign [at xcmfb outp] x y
        branch 1 outp $xv $x $y 3
    }
    set xv [expr {$xv + 0.8}]
}
lassign [at xcmfb outn] x y
branch 1 outn [expr {$x + 1.8}] $x $y 3

# vbn: amplifier to CMFB on its own line
lassign [at xota vbn] xa ya
lassign [at xcmfb vbn] xb yb
set xv_vbn $xv
hwire m4 $ya $xa [expr {$xa + 0.9}] 0.3
via [expr {$xa + 0.9}] $ya 3 4
hwire m3 $ya [expr {$xa + 0.9}] $xv_vbn 0.3
via $xv_vbn $ya 2 3
vwire m2 $xv_vbn $ya $yb 0.2
via $xv_vbn $yb 2 3
hwire m3 $yb $xv_vbn $xb 0.3

# CMFB supplies: substrate ring west edge to vss, well ring east edge to vdd
foreach {net x dy} [list vss [expr {$xc - 9.0}] -0.3 vdd [expr {$xc + 9.0}] 6.9] {
    set yv [expr {$yc + $dy}]
    via $x $yv 1 5
    vwire m5 $x $yv [set ::y_$net] 1.0
    via $x [set ::y_$net] 5 6 1.0 1.0
}

# ----------------------------------------------------------------------------
# Tracks and rails
# ----------------------------------------------------------------------------

dict for {key xs} $span {
    lassign $key channel net
    set xs [lsort -real $xs]
    hwire m3 [track_y $channel $net] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.4
}
set x_min [expr {$x_west - 5.5}]
set x_max [expr {$xc + 14.0}]
hwire m6 $y_vss $x_min $x_max 2.0
hwire m6 $y_vdd $x_min $x_max 2.0

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit line
# ----------------------------------------------------------------------------
# A port on a track sits at the track's west end; the others cover the
# subcell's pin or the pad drawn for it.

proc track_pin {name index channel net} {
    set xs [lsort -real [dict get $::span "$channel $net"]]
    set x [lindex $xs 0]
    set y [track_y $channel $net]
    pin $name $index m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}
proc cell_pin {name index inst pin layer} {
    lassign [at $inst $pin] x y
    pin $name $index $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set i 0
foreach net {inp inn v2p v2n v3p v3n vrefp vrefn outp outn vcm vcmi} {
    track_pin $net [incr i] 1 $net
}
cell_pin vbp  [incr i] xota vbp  m4
cell_pin vbpc [incr i] xota vbpc m4
cell_pin vbnc [incr i] xota vbnc m4
pin vbn [incr i] m2 [expr {$xv_vbn - 0.1}] [expr {$ya - 0.1}] [expr {$xv_vbn + 0.1}] [expr {$ya + 0.1}]
track_pin p1   [incr i] 1 p1
track_pin p1b  [incr i] 2 p1b
track_pin p2   [incr i] 1 p2
track_pin p2b  [incr i] 2 p2b
track_pin p1e  [incr i] 2 p1e
track_pin p2e  [incr i] 2 p2e
track_pin t1   [incr i] 1 t1
track_pin t1b  [incr i] 2 t1b
track_pin t2   [incr i] 1 t2
track_pin t2b  [incr i] 2 t2b
track_pin t1e  [incr i] 2 t1e
track_pin t2e  [incr i] 2 t2e
track_pin rst  [incr i] 1 rst
track_pin rstb [incr i] 2 rstb
track_pin step [incr i] 1 step
track_pin stepb [incr i] 1 stepb
pin xp [incr i] m4 {*}$pad(xp)
pin xn [incr i] m4 {*}$pad(xn)
cell_pin xpo [incr i] xota inp m4
cell_pin xno [incr i] xota inn m4
cell_pin cmf [incr i] xcmfb cmc m3
cell_pin cmo [incr i] xota cmc m4
pin vdd [incr i] m6 $x_min [expr {$y_vdd - 1.0}] [expr {$x_min + 2.0}] [expr {$y_vdd + 1.0}]
pin vss [incr i] m6 $x_min [expr {$y_vss - 1.0}] [expr {$x_min + 2.0}] [expr {$y_vss + 1.0}]

finish integ1 1
