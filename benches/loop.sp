* loop: AC loop gains of the integrators with the switches held
* ============================================================================
* loop.sp  -  differential and common-mode loop gain, each phase
* ============================================================================
* The three integrators are connected as in the ladder, with their clock
* lines held at the levels of one phase, or all low with the hold damping
* closed (phase 0). Each loop is broken at its break ports by Tian's probe (a
* series voltage source and a shunt current source, two runs), differential
* at the amplifier's inputs and common-mode at its CMFB input. In the hold
* the test multiplexer can route the probed integrator to the test pins,
* which carry the tester's 10 pF and 10 Mohm.
*
* With the switches held, the virtual grounds and the CMFB nodes have no DC
* path. Behavioural sources reach them through 1 Gohm to set the operating
* point a clocked run would settle to: the virtual grounds at vcmi with unity
* DC feedback, the CMFB node at vbn plus the output common-mode error. They
* act below about 100 Hz; the sweep starts at 10 kHz.

.include $ROOT/spice/levels.sp

.param phase = 1 sel = 1 mode = 0 run = 1 pins = 0
.param on1 = {phase == 1 ? vdd : 0} on2 = {phase == 2 ? vdd : 0}
.param onh = {phase == 0 ? vdd : 0}

* supply, references, bias
vdd   vdd   0     {vdd}
vss   vss   0     0
vcms  vcms  vss   {vdd/2}
rvcm  vcms  vcm   200
iref  vdd   iref  10u
rref  iref  vss   100meg
vrps  vrps  vss   {vdd/2 + 0.2}
vrns  vrns  vss   {vdd/2 - 0.2}
rrp   vrps  vrefp 200
rrn   vrns  vrefn 200
rip   vcms  inp   500
rin   vcms  inn   500
xbias iref vbp vbpc vbnc vbn vcmi vdd vss                       bias_casc

* held clock lines
vp1   p1    vss   {on1}
vp1b  p1b   vss   {vdd - on1}
vp2   p2    vss   {on2}
vp2b  p2b   vss   {vdd - on2}
vrst  rst   vss   0
vrstb rstb  vss   {vdd}
vstp  step  vss   0
vstpb stepb vss   {vdd}
vhd   hd    vss   {onh}
vhdb  hdb   vss   {vdd - onh}

* test multiplexer, the probed integrator selected
vmen  men   vss   {pins * vdd}
vms0  ms0   vss   {sel == 2 ? 0 : vdd}
vms1  ms1   vss   {sel == 1 ? 0 : vdd}

* integrators as in the ladder
xi1   inp inn v2p v2n v3p v3n vrefp vrefn v1p v1n vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1 p2 vss vdd hdb hd vss hdb rst rstb step stepb
+     x1p x1n x1po x1no cm1f cm1o vdd vss integ1
xi2   v1p v1n v3p v3n v2p v2n vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1 p2 rst rstb
+     x2p x2n x2po x2no cm2f cm2o vdd vss integ2
xi3   v2p v2n v1p v1n v3p v3n vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1 p2 rst rstb
+     x3p x3n x3po x3no cm3f cm3o vdd vss integ3
colp  v3p   vss   0.5p
coln  v3n   vss   0.5p

* hold damping and test pins as in the ladder
xd1   v1p v1n vcm hd hdb vdd vss                                hold_damp
xd2   v2p v2n vcm hd hdb vdd vss                                hold_damp
xd3   v3p v3n vcm hd hdb vdd vss                                hold_damp
xmux  men ms0 ms1 v1p v1n v2p v2n v3p v3n vcm atp atn vdd vss   testmux
catp  atp   vss   10p
catn  atn   vss   10p
ratp  atp   vss   10meg
ratn  atn   vss   10meg

* Tian probes and DC paths, one set per integrator
.subckt probe xp xn xpo xno cmf cmo outp outn vcmi vbn vcm vss k=1
.param vd = {sel == k && mode == 0 && run == 1 ? 1 : 0}
.param id = {sel == k && mode == 0 && run == 2 ? 1 : 0}
.param vc = {sel == k && mode == 1 && run == 1 ? 1 : 0}
.param ic = {sel == k && mode == 1 && run == 2 ? 1 : 0}
vdp   xpo   xp    dc 0 ac {vd}
vdn   xno   xn    dc 0 ac {vd} 180
idp   vss   xpo   dc 0 ac {id}
idn   vss   xno   dc 0 ac {id} 180
vcp   cmo   cmf   dc 0 ac {vc}
icp   vss   cmo   dc 0 ac {ic}
bgp   gp    vss   v = v(vcmi) - (v(outp) - v(outn)) / 2
bgn   gn    vss   v = v(vcmi) + (v(outp) - v(outn)) / 2
bgc   gc    vss   v = v(vbn) + (v(outp) + v(outn)) / 2 - v(vcm)
rgp   gp    xp    1g
rgn   gn    xn    1g
rgc   gc    cmf   1g
.ends probe
xq1   x1p x1n x1po x1no cm1f cm1o v1p v1n vcmi vbn vcm vss probe k=1
xq2   x2p x2n x2po x2no cm2f cm2o v2p v2n vcmi vbn vcm vss probe k=2
xq3   x3p x3n x3po x3no cm3f cm3o v3p v3n vcmi vbn vcm vss probe k=3

* In the hold every plate between two open switches floats, and the
* operating point fails over to a transient one without a path. 1 Tohm to
* ground is 1e4 times a 1 pF plate's impedance at 10 kHz.
.options num_threads=1 rshunt=1e12
.control

* clocked phases
foreach ph 1 2
  foreach k 1 2 3
    foreach m 0 1
      foreach r 1 2
        alterparam phase = $ph
        alterparam sel = $k
        alterparam mode = $m
        alterparam run = $r
        reset
        ac dec 20 10k 1g
        if $m = 0
          wrdata loop_{$ph}_{$k}_{$m}_{$r}.txt (v(x{$k}po)-v(x{$k}no))/2 (i(v.xq{$k}.vdp)-i(v.xq{$k}.vdn))/2
        else
          wrdata loop_{$ph}_{$k}_{$m}_{$r}.txt v(cm{$k}o) i(v.xq{$k}.vcp)
        end
      end
    end
  end
end

* hold, test pins apart and routed
foreach tp 0 1
  foreach k 1 2 3
    foreach m 0 1
      foreach r 1 2
        alterparam phase = 0
        alterparam pins = $tp
        alterparam sel = $k
        alterparam mode = $m
        alterparam run = $r
        reset
        ac dec 20 10k 1g
        if $m = 0
          wrdata loop_h{$tp}_{$k}_{$m}_{$r}.txt (v(x{$k}po)-v(x{$k}no))/2 (i(v.xq{$k}.vdp)-i(v.xq{$k}.vdn))/2
        else
          wrdata loop_h{$tp}_{$k}_{$m}_{$r}.txt v(cm{$k}o) i(v.xq{$k}.vcp)
        end
      end
    end
  end
end

shell python3 $ROOT/benches/cpu_time.py
.endc
.end
