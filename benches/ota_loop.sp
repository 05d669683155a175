* ============================================================================
* ota_loop.sp  -  loop gain of the integrator 1 amplifier
* ============================================================================
* Copy 1 carries the integrating-phase load (phase 1), copy 2 the hold-phase
* load (phase 2). Both copies share one bias_casc, as the three integrators do.

.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd_ota1  vdd_o1  0  {vdd}
vdd_ota2  vdd_o2  0  {vdd}
vdd_bias  vdd_b   0  {vdd}
vdd_bench vdd     0  {vdd}

iref      vdd     iref  10u
rref      vdd     iref  1meg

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
* 1 Gohm to a servo that places it where the clocked CMFB settles (output
* common mode at vcm); the gain of 100 makes the leakage at cmc through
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

ecmc1     cmc1_s  0  vol='v(vbn) + 100*((v(outp1)+v(outn1))/2 - v(vcm))'
rcmc1     cmc1_s  cmc1  1g
ecmc2     cmc2_s  0  vol='v(vbn) + 100*((v(outp2)+v(outn2))/2 - v(vcm))'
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

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Operating point and supply
* ----------------------------------------------------------------------------

op
let ota_current_ua  = -i(vdd_ota1)*1e6
let bias_current_ua = (-i(vdd_bias) + 10u + (v(vdd)-v(iref))/1meg)*1e6
let vcmi_v          = v(vcmi)
let outcm_err_mv    = ((v(outp1)+v(outn1))/2 - v(vcm))*1000
let tail_sd_v       = v(vdd_o1) - v(xota1.tail)
echo "ota_current_ua = $&ota_current_ua"
echo "bias_current_ua = $&bias_current_ua"
echo "vcmi_v = $&vcmi_v"
echo "outcm_err_mv = $&outcm_err_mv"
echo "tail_sd_v = $&tail_sd_v"
let op_nodes = vector(9)
let op_nodes[0] = v(outp1)
let op_nodes[1] = v(outn1)
let op_nodes[2] = v(vgp1)
let op_nodes[3] = v(vgn1)
let op_nodes[4] = v(cmc1)
let op_nodes[5] = v(outp2)
let op_nodes[6] = v(outn2)
let op_nodes[7] = v(cmc2)
let op_nodes[8] = v(xota1.tail)
set op_plot = $curplot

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
alter @izp1[acmag] = 0
alter @izn1[acmag] = 0
alter @izp2[acmag] = 0
alter @izn2[acmag] = 0

* unity crossing, margin and 1 kHz gain of each
let lf = log10(real(frequency))
let n  = length(lf)
let k1k = 0
let k = 0
while k < n
  if lf[k] <= 3
    let k1k = k
  end
  let k = k + 1
end
foreach t tdm1 tdm2 aol1
  let mag = db({$t})
  let ph  = cph({$t})*180/pi
  let idx = 0
  let k = 1
  while k < n
    if idx = 0 & mag[k-1] >= 0 & mag[k] < 0
      let idx = k
    end
    let k = k + 1
  end
  if idx > 0
    let frac = mag[idx-1]/(mag[idx-1] - mag[idx])
    let fx_{$t} = 10^(lf[idx-1] + frac*(lf[idx] - lf[idx-1]))
    let pm_{$t} = 180 + ph[idx-1] + frac*(ph[idx] - ph[idx-1])
  else
    let fx_{$t} = -1
    let pm_{$t} = -1e3
  end
  let g1k_{$t} = mag[k1k]
end
let a_lin = 10^(g1k_aol1/20)
set a_lin = "$&a_lin"
if fx_tdm1 > 0 & fx_tdm2 > 0 & fx_aol1 > 0
  echo "pm_phase1_deg = $&pm_tdm1"
  echo "pm_phase2_deg = $&pm_tdm2"
  echo "crossover_phase1_hz = $&fx_tdm1"
  echo "crossover_phase2_hz = $&fx_tdm2"
  echo "ugf_hz = $&fx_aol1"
  echo "dc_gain_db = $&g1k_aol1"
else
  echo "differential loop has no crossover in the sweep"
end

* ----------------------------------------------------------------------------
* Common-mode loop, each phase on its own
* ----------------------------------------------------------------------------

set cm_pm = 1e3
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
  let mag = db(tcm)
  let ph  = cph(tcm)*180/pi
  let lf  = log10(real(frequency))
  let n   = length(lf)
  let idx = 0
  let k = 1
  while k < n
    if idx = 0 & mag[k-1] >= 0 & mag[k] < 0
      let idx = k
    end
    let k = k + 1
  end
  if idx > 0
    let frac = mag[idx-1]/(mag[idx-1] - mag[idx])
    let fcm  = 10^(lf[idx-1] + frac*(lf[idx] - lf[idx-1]))
    let pmcm = 180 + ph[idx-1] + frac*(ph[idx] - ph[idx-1])
    echo "cm_pm_phase{$p}_deg = $&pmcm"
    echo "cm_crossover_phase{$p}_hz = $&fcm"
    if pmcm < $cm_pm
      set cm_pm = "$&pmcm"
    end
  else
    echo "common-mode loop of phase $p has no crossover in the sweep"
    set cm_pm = -1e3
  end
end
if $cm_pm > -1e3
  echo "cm_pm_deg = $cm_pm"
end

* ----------------------------------------------------------------------------
* DC gain at the ends of the output range
* ----------------------------------------------------------------------------
* Secant steps over operating points find the input that puts the
* differential output at each end of plus and minus 0.36 V, starting from
* the 1 kHz gain, so every step stays inside the range; a DC sweep through
* the rails needed the transient fallback to converge. A search stops once
* the output is within 0.1 mV of its end, so the range end is an input
* that was solved and not an extrapolation. A 1 kHz AC point at each end
* then reads the gain.

set vd_hi = 1
set vd_lo = 1
foreach end 1 -1
  alter vdiff dc = 0
  op
  let va = v(drvp1) - v(drvn1)
  set va = "$&va"
  set xa = 0
  let xb = 0.36*$end/$a_lin
  set xb = "$&xb"
  repeat 10
    alter vdiff dc = $xb
    op
    let vb = v(drvp1) - v(drvn1)
    let miss = abs(vb - 0.36*$end)
    if miss < 1e-4
      echo "range end found at $xb V in, $&vb V out"
      if $end > 0
        set vd_hi = "$xb"
      else
        set vd_lo = "$xb"
      end
      break
    end
    let xn = $xb + (0.36*$end - vb)*($xb - $xa)/(vb - $va)
    set xa = "$xb"
    set va = "$&vb"
    set xb = "$&xn"
  end
end
let vd_hi = $vd_hi
let vd_lo = $vd_lo
if abs(vd_hi) < 1.99e-3 & abs(vd_lo) < 1.99e-3
  set gain_min = 1e3
  set margin_min = 1e3
  alter @vdiff[acmag] = 1
  foreach vd $vd_hi $vd_lo
    alter vdiff dc = $vd
    ac lin 1 1e3 1e3
    let margin = 1e3
    foreach dev xmsp xmsn xmcp xmcn xmncp xmncn
      let m = @n.xota1.{$dev}.nsg13_lv_nmos[vds] - @n.xota1.{$dev}.nsg13_lv_nmos[vdss]
      if m < margin
        let margin = m
      end
    end
    foreach dev xmtp xmtn xmpcp xmpcn
      let m = abs(@n.xota1.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xota1.{$dev}.nsg13_lv_pmos[vdss])
      if m < margin
        let margin = m
      end
    end
    let g = real(db((v(drvp1)-v(drvn1))/(v(vgp1)-v(vgn1))))
    let margin_mv = margin*1000
    echo "range end at $vd V in: gain $&g dB, saturation margin $&margin_mv mV"
    if g < $gain_min
      set gain_min = "$&g"
    end
    if margin_mv < $margin_min
      set margin_min = "$&margin_mv"
    end
  end
  echo "gain_min_db = $gain_min"
  echo "sat_margin_min_mv = $margin_min"
else
  echo "range search does not reach 0.36 V within 0.1 mV"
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
let tran_nodes = vector(9)
let last = length(time) - 1
let tran_nodes[0] = v(outp1)[last]
let tran_nodes[1] = v(outn1)[last]
let tran_nodes[2] = v(vgp1)[last]
let tran_nodes[3] = v(vgn1)[last]
let tran_nodes[4] = v(cmc1)[last]
let tran_nodes[5] = v(outp2)[last]
let tran_nodes[6] = v(outn2)[last]
let tran_nodes[7] = v(cmc2)[last]
let tran_nodes[8] = v(xota1.tail)[last]
let op_tran_diff_mv = 1000*vecmax(abs(tran_nodes - {$op_plot}.op_nodes))
echo "op_tran_diff_mv = $&op_tran_diff_mv"

.endc

.end
