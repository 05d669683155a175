# ============================================================================
# sw_tg.tcl  -  bottom-plate transmission gate: XM1 (n, on) and XM2 (p, onb)
# ============================================================================
# The NMOS sits at the bottom in its substrate ring with its gate contact
# facing down, the PMOS above it in its well ring with its gate facing up,
# so each gate port lies at its own edge. a and b run up on Metal4.
source [file join [file dirname [info script]] common.tcl]

# device   w (per finger)  l     nf
set size {
    XM1    {3.0            0.4   1}
    XM2    {3.0            0.25  2}
}
lassign [dict get $size XM1] wn ln nfn
lassign [dict get $size XM2] wp lp nfp

begin sw_tg
set yp [expr {$wn / 2.0 + $wp / 2.0 + 2.45}]                     ;# PMOS centre, above both rings
dev XM1 sg13_lv_nmos 0 0   [list w $wn l $ln nf $nfn topc 0]    ;# drain a left, source b right
dev XM2 sg13_lv_pmos 0 $yp [list w $wp l $lp nf $nfp botc 0 conn_gates 1]  ;# drains a outside, source b inside

# a and b: one Metal3 bar each across every device, Metal4 up the sides
set xa [expr {-max(abs([px XM2 0]), abs([px XM1 0])) - 0.8}]
set xb [expr {-$xa}]
foreach {d y0} [list XM1 0 XM2 $yp] {
    set ya [expr {$y0 + 0.5}]                                   ;# a above the centre line
    set yb [expr {$y0 - 0.5}]                                   ;# b below it
    hwire m3 $ya $xa [expr {$xb - 0.6}] 0.3
    hwire m3 $yb [expr {$xa + 0.6}] $xb 0.3
    via $xa $ya 3 4
    via $xb $yb 3 4
}
foreach {d label bar} {XM1 0 a XM1 1 b XM2 0 a XM2 2 a XM2 1 b} {
    set y [expr {[py $d $label] + ($bar eq "a" ? 0.5 : -0.5)}]
    via [px $d $label] $y 2 3 0.2 0.4
}

# gates: a Metal1 stub away from the devices to a Metal2 pad
set ygn [expr {[py XM1 G] - 0.6}]
vwire m1 [px XM1 G] [py XM1 G] $ygn 0.26
via [px XM1 G] $ygn 1 2
set ygp [expr {[py XM2 G] + 0.6}]
vwire m1 [px XM2 G] [py XM2 G] $ygp 0.26
via [px XM2 G] $ygp 1 2

# rings: substrate around the NMOS (vss), well around the PMOS (vdd)
set xr [expr {$xb + 0.2}]
set yn [expr {$ygn - 0.6}]
set ymid [expr {$wn / 2.0 + 0.8}]
set ynw [expr {$yp - $wp / 2.0 - 0.75}]
set ytop [expr {$ygp + 0.6}]
tapring ptap -$xr $yn $xr $ymid
tapring ntap -$xr $ynw $xr $ytop

pin a   1 m4 [expr {$xa - 0.2}] [expr {-0.5}] [expr {$xa + 0.2}] [expr {$yp + 0.5}]
pin b   2 m4 [expr {$xb - 0.2}] [expr {-0.5}] [expr {$xb + 0.2}] [expr {$yp - 0.5}]
pin on  3 m2 -0.2 [expr {$ygn - 0.2}] 0.2 [expr {$ygn + 0.2}]
pin onb 4 m2 -0.2 [expr {$ygp - 0.2}] 0.2 [expr {$ygp + 0.2}]
pin vdd 5 m1 -0.5 [expr {$ytop - 0.15}] 0.5 [expr {$ytop + 0.15}]
pin vss 6 m1 -0.5 [expr {$yn - 0.15}] 0.5 [expr {$yn + 0.15}]
finish sw_tg
