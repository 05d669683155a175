* ============================================================================
* model_ota.sp  -  OTA of integrator 1 in its integrating-phase load
* ============================================================================
* The OTA runs open loop about vcmi, or in unity feedback with loop=1. The
* model bench adds its capacitors from the netlist's banks: the integrating
* capacitors return to the drive ahead of the current probes, so vmp and vmn
* carry the gate current alone.

* supplies and bias
vdd_ota   vdd_o  0  {vdd}
vdd_bias  vdd_b  0  {vdd}
vdd_bench vdd    0  {vdd}
iref      vdd    iref  10u
rref      iref   0     100meg
vcm_src   vcm_s  0     {vdd/2}
rcm       vcm_s  vcm   200
xbias     iref vbp vbpc vbnc vbn vcmi vdd_b 0 bias_casc

* phase 1 held
vhigh     high   0     {vdd}
vlow      low    0     0
rp1       high   p1    50
rp1b      low    p1b   50
rp2       low    p2    50
rp2b      high   p2b   50

* differential drive; loop=1 feeds the output back for the offset runs
vd        vd     vfb   dc 0 ac 1
efb       vfb    0     outn outp {loop}
einp      gp_s   vcmi  vd 0  0.5
einn      gn_s   vcmi  vd 0 -0.5
vmp       gp_s   gp    0
vmn       gn_s   gn    0

* The servo holds cmc where the clocked CMFB settles (output common mode at vcm).
ecmc      cmc_s  0     vol='v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))'
rcmc      cmc_s  cmc   1g

xota      gp gn outp outn cmc vbp vbpc vbnc vbn vdd_o 0 ota_fc
xcmfb     outp outn cmc vcm vbn p1 p1b p2 p2b vdd_o 0 cmfb_sc

.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
