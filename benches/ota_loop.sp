* ============================================================================
* ota_loop.sp  -  loop gain of the integrator 1 amplifier
* ============================================================================
* Copy 1 carries the integrating-phase load (phase 1), copy 2 the hold-phase
* load (phase 2). Both copies share one bias_casc, as the three integrators do.
* Copy 3 runs clocked, with a bias_casc of its own, to find the output
* common mode that the switched loop settles to at the corner; the servo of
* copies 1 and 2 then holds that level rather than vcm itself.

.options num_threads=1

.include $ROOT/spice/branch_sw.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd_ota1  vdd_o1  0  {vdd}
vdd_ota2  vdd_o2  0  {vdd}
vdd_bias  vdd_b   0  {vdd}
vdd_bench vdd     0  {vdd}

iref      vdd     iref  10u
rref      iref    0     100meg

vcm_src   vcm_s   0     {vdd/2}
rcm       vcm_s   vcm   200

xbias iref vbp vbpc vbnc vbn vcmi vdd_b 0 bias_casc

* held phases
vhigh     high    0     {vdd}
vlow      low     0     0
rp1_1     high    p1_1  50
rp1b_1    low     p1b_1 50
rp2_1     low     p2_1  50
rp2b_1    high    p2b_1 50
rp1_2     low     p1_2  50
rp1b_2    high    p1b_2 50
rp2_2     high    p2_2  50
rp2b_2    low     p2b_2 50

* ----------------------------------------------------------------------------
* DC paths for the switched-capacitor nodes
* ----------------------------------------------------------------------------
* With the switches held, the virtual grounds and cmc are purely capacitive at
* DC. Each virtual ground returns to vcmi, where the sampling switches put it,
* through a 1 TH choke, which is a short at DC and above 1 Hz an open. A
* 1 Gohm return turned the input pair's gate leakage into 11 mV of offset on
* each gate and up to 21 uV of differential error at the range ends, and the
* operating points there no longer converged reliably. cmc returns through
* 1 Gohm to a servo that places it where the clocked CMFB settles (the
* output common mode that copy 3 reaches, vcmt); the gain of 100 makes the leakage at cmc through
* 1 Gohm negligible. vdiff offsets the inputs only for the range search.

vdiff     vd      0     0
einp1     vgp1_s  vcmi  vd 0  0.5
einn1     vgn1_s  vcmi  vd 0 -0.5
lgp1      vgp1_s  vgp1  1e12
lgn1      vgn1_s  vgn1  1e12
einp2     vgp2_s  vcmi  vd 0  0.5
einn2     vgn2_s  vcmi  vd 0 -0.5
lgp2      vgp2_s  vgp2  1e12
lgn2      vgn2_s  vgn2  1e12

vshift    vcmt    vcm   0
ecmc1     cmc1_s  0  vol='v(vbn) + 100*((v(outp1)+v(outn1))/2 - v(vcmt))'
rcmc1     cmc1_s  cmc1  1g
ecmc2     cmc2_s  0  vol='v(vbn) + 100*((v(outp2)+v(outn2))/2 - v(vcmt))'
rcmc2     cmc2_s  cmc2  1g

* Node sets at the levels the clocked loop settles to, so that Newton starts
* near the answer.
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(outp2)={vdd/2} v(outn2)={vdd/2}
+        v(drvp1)={vdd/2} v(drvn1)={vdd/2} v(drvp2)={vdd/2} v(drvn2)={vdd/2}

* ----------------------------------------------------------------------------
* Copy 1, integrating phase
* ----------------------------------------------------------------------------

xota1  vgp1 vgn1 drvp1 drvn1 cmc1 vbp vbpc vbnc vbn vdd_o1 0 ota_fc
xcmfb1 outp1 outn1 cmc1 vcm vbn p1_1 p1b_1 p2_1 p2b_1 vdd_o1 0 cmfb_sc

* loop break, Tian double injection
vzp1   outp1  drvp1  dc 0 ac 0
vzn1   outn1  drvn1  dc 0 ac 0
izp1   0      outp1  dc 0 ac 0
izn1   0      outn1  dc 0 ac 0

* integrating capacitors, crossed
xcip1  outp1  vgn1  cap_cmim w=47.56u l=47.56u m=1
xcin1  outn1  vgp1  cap_cmim w=47.56u l=47.56u m=1

* virtual ground loads: 3 x 1 pF, feedthrough, parasitic
xsap1  vgp1  0  cap_cmim w=25.77u l=25.77u m=1
xsbp1  vgp1  0  cap_cmim w=25.77u l=25.77u m=1
xscp1  vgp1  0  cap_cmim w=25.77u l=25.77u m=1
xftp1  vgp1  0  cap_cmim w=13.61u l=13.61u m=1
cpap1  vgp1  0  0.3p
xsan1  vgn1  0  cap_cmim w=25.77u l=25.77u m=1
xsbn1  vgn1  0  cap_cmim w=25.77u l=25.77u m=1
xscn1  vgn1  0  cap_cmim w=25.77u l=25.77u m=1
xftn1  vgn1  0  cap_cmim w=13.61u l=13.61u m=1
cpan1  vgn1  0  0.3p

* next stage and wiring
xlp1   outp1  0  cap_cmim w=31.57u l=31.57u m=1
xln1   outn1  0  cap_cmim w=31.57u l=31.57u m=1

* ----------------------------------------------------------------------------
* Copy 2, hold phase
* ----------------------------------------------------------------------------

xota2  vgp2 vgn2 drvp2 drvn2 cmc2 vbp vbpc vbnc vbn vdd_o2 0 ota_fc
xcmfb2 outp2 outn2 cmc2 vcm vbn p1_2 p1b_2 p2_2 p2b_2 vdd_o2 0 cmfb_sc

vzp2   outp2  drvp2  dc 0 ac 0
vzn2   outn2  drvn2  dc 0 ac 0
izp2   0      outp2  dc 0 ac 0
izn2   0      outn2  dc 0 ac 0

xcip2  outp2  vgn2  cap_cmim w=47.56u l=47.56u m=1
xcin2  outn2  vgp2  cap_cmim w=47.56u l=47.56u m=1

xftp2  vgp2  0  cap_cmim w=13.61u l=13.61u m=1
cpap2  vgp2  0  0.3p
xftn2  vgn2  0  cap_cmim w=13.61u l=13.61u m=1
cpan2  vgn2  0  0.3p

* next stage samples in this phase; with the CMFB caps about 2 pF in all
xlp2   outp2  0  cap_cmim w=31.57u l=31.57u m=1
xln2   outn2  0  cap_cmim w=31.57u l=31.57u m=1

* ----------------------------------------------------------------------------
* Copy 3, clocked common-mode loop
* ----------------------------------------------------------------------------
* The amplifier runs with its CMFB clocked and two sampling branches on each
* output, one sampling in each phase as the next stages and the termination
* do, so that their switches' charge and the CMFB's set the output common
* mode as in the ladder. The differential loop is closed by an ideal unity
* feedback so that clock feedthrough cannot rail the outputs; the inputs'
* common mode stays at vcmi. Phase 2 is high at the start, so every
* capacitor node has a DC path in the operating point.

vdd_ota3  vdd_o3  0  {vdd}
vdd_bias3 vdd_b3  0  {vdd}
iref3     vdd_b3  iref3 10u
rref3     iref3   0     100meg
xbias3 iref3 vbp3 vbpc3 vbnc3 vbn3 vcmi3 vdd_b3 0 bias_casc

vcm3_src  vcm3_s  0  {vdd/2}
rcm3      vcm3_s  vcm3  200

* early phases fall 2.5 ns ahead of their phases
vq1    q1   0  pulse(0 {vdd} 10n 1n 1n 112n 250n)
vq1b   q1b  0  pulse({vdd} 0 10n 1n 1n 112n 250n)
vq1e   q1e  0  pulse(0 {vdd} 10n 1n 1n 109.5n 250n)
vq2    q2   0  pulse({vdd} 0 3n 1n 1n 136n 250n)
vq2b   q2b  0  pulse(0 {vdd} 3n 1n 1n 136n 250n)
vq2e   q2e  0  pulse({vdd} 0 0.5n 1n 1n 141n 250n)

* 100 ohm into each gate, so that the ideal feedback is not an algebraic
* loop at the clock edges (timestep too small at ff 1.08 V 85 C without it)
egp3   vgp3s vcmi3  vol='0.5*(v(outn3)-v(outp3))'
egn3   vgn3s vcmi3  vol='0.5*(v(outp3)-v(outn3))'
rgp3   vgp3s vgp3   100
rgn3   vgn3s vgn3   100

xota3  vgp3 vgn3 outp3 outn3 cmc3 vbp3 vbpc3 vbnc3 vbn3 vdd_o3 0 ota_fc
xcmfb3 outp3 outn3 cmc3 vcm3 vbn3 q1 q1b q2 q2b vdd_o3 0 cmfb_sc

* sampling branches of 1 pF, into ideal virtual grounds at vcmi
xsap3  outp3 bap3 tap3 vcmi3 vcm3 vcmi3 q2 q2b q1 q1b q1e q2e vdd_o3 0 branch_sw
xsan3  outn3 ban3 tan3 vcmi3 vcm3 vcmi3 q2 q2b q1 q1b q1e q2e vdd_o3 0 branch_sw
xcap3  tap3  bap3 cap_cmim w=25.77u l=25.77u m=1
xcan3  tan3  ban3 cap_cmim w=25.77u l=25.77u m=1
xsbp3  outp3 bbp3 tbp3 vcmi3 vcm3 vcmi3 q1 q1b q2 q2b q2e q1e vdd_o3 0 branch_sw
xsbn3  outn3 bbn3 tbn3 vcmi3 vcm3 vcmi3 q1 q1b q2 q2b q2e q1e vdd_o3 0 branch_sw
xcbp3  tbp3  bbp3 cap_cmim w=25.77u l=25.77u m=1
xcbn3  tbn3  bbn3 cap_cmim w=25.77u l=25.77u m=1

xlp3   outp3  0  cap_cmim w=31.57u l=31.57u m=1
xln3   outn3  0  cap_cmim w=31.57u l=31.57u m=1

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Output common mode of the clocked loop
* ----------------------------------------------------------------------------
* The chokes become 1 nH wires for every transient (see the operating-point
* check below). The common mode is averaged over the last 2 us, 8
* periods, after 4 us in which the CMFB has halved its error 16 times.

foreach choke lgp1 lgn1 lgp2 lgn2
  alter $choke = 1e-9
end
tran 1n 6u 0 1n
meas tran cmp_clocked avg v(outp3) from=4u to=6u
meas tran cmn_clocked avg v(outn3) from=4u to=6u
let cm_shift = (cmp_clocked + cmn_clocked)/2 - v(vcm3)[length(time) - 1]
wrdata ota_loop_cm.txt (v(outp3)+v(outn3))/2 v(vcm3)
echo "raw cm_shift $&cm_shift"
alter vshift dc = $&cm_shift
foreach choke lgp1 lgn1 lgp2 lgn2
  alter $choke = 1e12
end

* ----------------------------------------------------------------------------
* Operating point and supply
* ----------------------------------------------------------------------------

op
let ota_current_ua  = -i(vdd_ota1)*1e6
let bias_current_ua = (-i(vdd_bias) + 10u - v(iref)/100meg)*1e6
let vcmi_v          = v(vcmi)
let outcm_err_mv    = ((v(outp1)+v(outn1))/2 - v(vcm))*1000
let tail_sd_v       = v(vdd_o1) - v(xota1.tail)
echo "ota_current_ua = $&ota_current_ua"
echo "bias_current_ua = $&bias_current_ua"
echo "vcmi_v = $&vcmi_v"
echo "outcm_err_mv = $&outcm_err_mv"
echo "tail_sd_v = $&tail_sd_v"
set op_nodes = ( outp1 outn1 vgp1 vgn1 cmc1 outp2 outn2 cmc2 xota1.tail )
foreach node $op_nodes
  let level = v($node)
  echo "raw op $node $&level"
end

* ----------------------------------------------------------------------------
* Differential loop, Tian double injection
* ----------------------------------------------------------------------------

* voltage injection
alter @vzp1[acmag] = 0.5
alter @vzn1[acmag] = -0.5
alter @vzp2[acmag] = 0.5
alter @vzn2[acmag] = -0.5
ac dec 20 10 2g
let tv1   = -(v(drvp1)-v(drvn1))/(v(outp1)-v(outn1))
let tv2   = -(v(drvp2)-v(drvn2))/(v(outp2)-v(outn2))
let beta1 = -(v(vgp1)-v(vgn1))/(v(outp1)-v(outn1))
set dmv = $curplot
alter @vzp1[acmag] = 0
alter @vzn1[acmag] = 0
alter @vzp2[acmag] = 0
alter @vzn2[acmag] = 0

* current injection
alter @izp1[acmag] = 0.5
alter @izn1[acmag] = -0.5
alter @izp2[acmag] = 0.5
alter @izn2[acmag] = -0.5
ac dec 20 10 2g
let id1  = i(vzp1) - i(vzn1)
let id2  = i(vzp2) - i(vzn2)
let ti1  = id1/(1 - id1)
let ti2  = id2/(1 - id2)
let tv1  = {$dmv}.tv1
let tv2  = {$dmv}.tv2
let tdm1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tdm2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let aol1 = tdm1/{$dmv}.beta1
wrdata ota_loop_dm.txt tdm1 tdm2 aol1
alter @izp1[acmag] = 0
alter @izn1[acmag] = 0
alter @izp2[acmag] = 0
alter @izn2[acmag] = 0

* open-loop gain at the lowest point seeds the range search
let a_lin = abs(aol1[0])
set a_lin = "$&a_lin"

* ----------------------------------------------------------------------------
* Common-mode loop, each phase on its own
* ----------------------------------------------------------------------------

foreach p 1 2
  alter @vzp{$p}[acmag] = 0.5
  alter @vzn{$p}[acmag] = 0.5
  ac dec 20 10 2g
  let tv = -(v(drvp{$p})+v(drvn{$p}))/(v(outp{$p})+v(outn{$p}))
  set cmv = $curplot
  alter @vzp{$p}[acmag] = 0
  alter @vzn{$p}[acmag] = 0
  alter @izp{$p}[acmag] = 0.5
  alter @izn{$p}[acmag] = 0.5
  ac dec 20 10 2g
  let ic = i(vzp{$p}) + i(vzn{$p})
  alter @izp{$p}[acmag] = 0
  alter @izn{$p}[acmag] = 0
  let ti  = ic/(1 - ic)
  let tv  = {$cmv}.tv
  let tcm = (tv*ti - 1)/(tv + ti + 2)
  wrdata ota_loop_cm{$p}.txt tcm
end

* ----------------------------------------------------------------------------
* DC gain at the ends of the output range
* ----------------------------------------------------------------------------
* Secant steps over operating points find the input that puts the
* differential output at each end of plus and minus 0.36 V, starting from
* the low-frequency gain, so every step stays inside the range; a DC sweep
* through the rails needed the transient fallback to converge. A search
* stops once the output is within 0.1 mV of its end, so the range end is an
* input that was solved and not an extrapolation. A 1 kHz AC point at each
* end then gives the gain, and every device of the output stack its Vds and
* Vdsat, which the post script turns into figures.

alter @vdiff[acmag] = 1
foreach end 1 -1
  alter vdiff dc = 0
  op
  let va = v(drvp1) - v(drvn1)
  set va = "$&va"
  set xa = 0
  let xb = 0.36*$end/$a_lin
  set xb = "$&xb"
  set found = 0
  repeat 10
    alter vdiff dc = $xb
    op
    let vb = v(drvp1) - v(drvn1)
    let miss = abs(vb - 0.36*$end)
    if miss < 1e-4
      set found = 1
      break
    end
    let xn = $xb + (0.36*$end - vb)*($xb - $xa)/(vb - $va)
    set xa = "$xb"
    set va = "$&vb"
    set xb = "$&xn"
  end
  if $found = 0
    echo "range search does not reach 0.36 V within 0.1 mV"
  else
    ac lin 1 1e3 1e3
    let out_ac = v(drvp1)-v(drvn1)
    let in_ac  = v(vgp1)-v(vgn1)
    let out_re = real(out_ac)
    let out_im = imag(out_ac)
    let in_re  = real(in_ac)
    let in_im  = imag(in_ac)
    echo "raw end $end $xb $&out_re $&out_im $&in_re $&in_im"
    foreach dev xmsp xmsn xmcp xmcn xmncp xmncn
      let vds  = @n.xota1.{$dev}.nsg13_lv_nmos[vds]
      let vdss = @n.xota1.{$dev}.nsg13_lv_nmos[vdss]
      echo "raw device $end $dev nmos $&vds $&vdss"
    end
    foreach dev xmtp xmtn xmpcp xmpcn
      let vds  = @n.xota1.{$dev}.nsg13_lv_pmos[vds]
      let vdss = @n.xota1.{$dev}.nsg13_lv_pmos[vdss]
      echo "raw device $end $dev pmos $&vds $&vdss"
    end
  end
end

* ----------------------------------------------------------------------------
* Operating point against a settled transient
* ----------------------------------------------------------------------------
* The transient starts from the operating point and runs 20 us; a true
* operating point leaves every node that the figures use where it was.

* The chokes become 1 nH wires for the transient. At 1 TH, and even at
* 1 MH, the L/dt term of the first femtosecond steps swamps the matrix, and
* the run either kicks the virtual grounds by 20 mV or stops on a timestep
* too small. The inductance does not enter the operating point, and a true
* one still leaves every node where it was with the inputs held.

alter vdiff dc = 0
foreach choke lgp1 lgn1 lgp2 lgn2
  alter $choke = 1e-9
end
tran 10n 20u
let last = length(time) - 1
foreach node $op_nodes
  let level = v($node)[last]
  echo "raw tran $node $&level"
end

.endc

.end
