* ============================================================================
* bias.sp  -  bias_casc levels, tail headroom and supply current
* ============================================================================

.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd_bias  vdd_b   0     {vdd}
vdd_ota   vdd_o   0     {vdd}
vdd_bench vdd     0     {vdd}

iref      vdd     iref  10u
rref      vdd     iref  1meg

vcm_src   vcm     0     {vdd/2}

xbias iref vbp vbpc vbnc vbn vcmi vdd_b 0 bias_casc

* ----------------------------------------------------------------------------
* One amplifier on the bias
* ----------------------------------------------------------------------------
* The virtual grounds return to vcmi through 1 Gohm, where the sampling
* switches hold them, and cmc through 1 Gohm to a servo at the level the
* clocked CMFB reaches (output common mode at vcm).

xota  vgp vgn outp outn cmc vbp vbpc vbnc vbn vdd_o 0 ota_fc
rgp   vgp   vcmi  1g
rgn   vgn   vcmi  1g
ecmc  cmc_s 0  vol='v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))'
rcmc  cmc_s cmc   1g

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit
op
let vbp_v           = v(vbp)
let vbpc_v          = v(vbpc)
let vbnc_v          = v(vbnc)
let vbn_v           = v(vbn)
let vcmi_v          = v(vcmi)
let tail_sd_v       = v(vdd_o) - v(xota.tail)
let tail_sd_rep_v   = v(vdd_b) - v(xbias.xe)
let top_sd_v        = v(vdd_o) - v(xota.topp)
let fold_v          = v(xota.foldp)
let cmc_less_vbn_mv = (v(cmc) - v(vbn))*1000
let bias_current_ua = (-i(vdd_bias) + 10u + (v(vdd)-v(iref))/1meg)*1e6
let ota_current_ua  = -i(vdd_ota)*1e6
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "vcmi_v = $&vcmi_v"
echo "tail_sd_v = $&tail_sd_v"
echo "tail_sd_replica_v = $&tail_sd_rep_v"
echo "top_sd_v = $&top_sd_v"
echo "fold_v = $&fold_v"
echo "cmc_less_vbn_mv = $&cmc_less_vbn_mv"
echo "bias_current_ua = $&bias_current_ua"
echo "ota_current_ua = $&ota_current_ua"
.endc

.end
