# ============================================================================
# sw_n.tcl  -  top-plate NMOS switch: XM1 a on b vss
# ============================================================================
source [file join [file dirname [info script]] common.tcl]

# device   w (per finger)  l    nf
set size {
    XM1    {2.2            0.3  1}
}
lassign [dict get $size XM1] w l nf

begin sw_n
dev XM1 sg13_lv_nmos 0 0 [list w $w l $l nf $nf botc 0]  ;# drain a left, source b right; gate contact on top only
set yg [expr {[py XM1 G] + 0.6}]                      ;# gate via clears the drain and source Metal2
vwire m1 0 [py XM1 G] $yg 0.26
via 0 $yg 1 2
set ytop [expr {$yg + 0.6}]
set ybot [expr {-$ytop}]
set xr [expr {[px XM1 1] + 0.66}]
tapring ptap -$xr $ybot $xr $ytop                     ;# substrate ring, vss

pin a   1 m2 [expr {[px XM1 0] - 0.1}] -0.5 [expr {[px XM1 0] + 0.1}] 0.5
pin b   2 m2 [expr {[px XM1 1] - 0.1}] -0.5 [expr {[px XM1 1] + 0.1}] 0.5
pin on  3 m2 -0.2 [expr {$yg - 0.2}] 0.2 [expr {$yg + 0.2}]
pin vss 4 m1 -0.5 [expr {$ybot - 0.15}] 0.5 [expr {$ybot + 0.15}]
finish sw_n
