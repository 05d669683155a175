# ============================================================================
# integ1_top.tcl  -  integrator 1 with its three loop straps
# ============================================================================
# integ1 keeps the loop-break pairs apart; here each pair is joined, and the
# other ports are labelled again over integ1's own.
source [file join [file dirname [info script]] common.tcl]

read_pins integ1
from_gds integ1
begin integ1_top
place xi integ1 0 0

# virtual grounds: Metal4 from each pad east onto the amplifier's input
foreach {vg input} {xp xpo xn xno} {
    lassign [at xi $vg] x1 y
    lassign [at xi $input] x2
    hwire m4 $y $x1 $x2 0.3
}

# common mode: Metal4 out of the amplifier's cmc, Metal3 to the CMFB's
lassign [at xi cmo] x1 y
lassign [at xi cmf] x2
hwire m4 $y $x1 [expr {$x1 + 0.9}] 0.3
via [expr {$x1 + 0.9}] $y 3 4
hwire m3 $y [expr {$x1 + 0.9}] $x2 0.3

# ports, in the order of the subcircuit line
set layers {
    inp m3 inn m3 v2p m3 v2n m3 v3p m3 v3n m3 vrefp m3 vrefn m3 outp m3 outn m3
    vcm m3 vcmi m3 vbp m4 vbpc m4 vbnc m4 vbn m2 p1 m3 p1b m3 p2 m3 p2b m3
    p1e m3 p2e m3 t1 m3 t1b m3 t2 m3 t2b m3 t1e m3 t2e m3 rst m3 rstb m3 step m3 stepb m3 vdd m6 vss m6
}
set i 0
foreach {name layer} $layers {
    pin $name [incr i] $layer {*}$::PIN(integ1,$name)
}
finish integ1_top 1
