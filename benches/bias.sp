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

iref      vdd     iref_b 10u
rref      iref_b  0     100meg
viref     iref_b  iref  0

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
* Servo loop
* ----------------------------------------------------------------------------
* The servo runs on a copy of bias_casc whose MPB gate (gpb) is apart from
* the amplifier's output gp, so that Tian's probe can break the loop there.
* The copy must match the schematic device for device, which a test checks.
* Its loads are three amplifiers' bias inputs and, on vcmi, the twelve
* top-plate switches with 1 pF plates that phase 2 closes.

.param srun = 1
.param sv = {srun == 1 ? 1 : 0} si = {srun == 2 ? 1 : 0}

.subckt bias_casc_open iref vbp vbpc vbnc vbn vcmi gp gpb vdd vss
XMN0 iref iref vss vss sg13_lv_nmos w=12u l=2u ng=4 m=1
XMPA pa vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMPCA vbp vbpc pa vdd sg13_lv_pmos w=4.5u l=0.5u ng=1 m=1
XMNA vbp iref vss vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XMPB st gpb vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1
XMPDB vbpc vbpc st vdd sg13_lv_pmos w=4.5u l=0.5u ng=1 m=1
XMNB vbpc iref vss vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XMPC pc vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMPCC gcas vbpc pc vdd sg13_lv_pmos w=4.5u l=0.5u ng=1 m=1
XMDC gcas gcas cs vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XRC cs vss vss rppd w=0.5u l=124u m=1 b=0
XMTE xe vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMIE vbn vcmi xe xe sg13_lv_pmos w=10.5u l=0.5u ng=1 m=1
XMCE vbn gcas ye vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XMSE ye vbn vss vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XRD vdd hd vss rppd w=0.5u l=205u m=1 b=0
XMIRD vci vci hd hd sg13_lv_pmos w=10.5u l=0.5u ng=1 m=1
XMND vci iref vss vss sg13_lv_nmos w=6u l=2u ng=2 m=1
XMPF pf vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMPCF vgf vbpc pf vdd sg13_lv_pmos w=4.5u l=0.5u ng=1 m=1
XMLS vgf vgf vci vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XMF vdd vgf vcmi vss sg13_lv_nmos w=12u l=2u ng=4 m=1
XMNF vcmi iref vss vss sg13_lv_nmos w=12u l=2u ng=4 m=1
XCD0 vcmi vss cap_cmim w=31.6u l=31.6u m=1
XCD1 vcmi vss cap_cmim w=31.6u l=31.6u m=1
XRT vdd vt vss rppd w=0.5u l=366u m=1 b=0
XRM vt vbnc vss rppd w=0.5u l=1328u m=1 b=0
XRN vbnc vss vss rppd w=0.5u l=389u m=1 b=0
XMLA1 da da vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMA1 da st ta vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XMLA2 gp gp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMA2 gp vt ta vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XMNT ta iref vss vss sg13_lv_nmos w=3u l=2u ng=1 m=1
.ends bias_casc_open

* An amplifier in its integrating phase. Left open, its outputs float and
* the cascode gates' Miller capacitance gives vbpc a resonant load that no
* closed integrator shows.
.subckt amp_load vbp vbpc vbnc vbn vcmi vcm vdd vss
xota  vgp vgn outp outn cmc vbp vbpc vbnc vbn vdd vss ota_fc
rgp   vgp   vcmi  1g
rgn   vgn   vcmi  1g
ecmc  cmc_s 0  vol='v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))'
rcmc  cmc_s cmc   1g
* integrating capacitors, about 3.4 pF, crossed
xcip  outp  vgn   cap_cmim w=47.56u l=47.56u
xcin  outn  vgp   cap_cmim w=47.56u l=47.56u
* three 1 pF branches on each virtual ground
xvgp  vgp   vss   cap_cmim w=44.6u l=44.6u
xvgn  vgn   vss   cap_cmim w=44.6u l=44.6u
* next stage, about 1.5 pF
xlp   outp  vss   cap_cmim w=31.57u l=31.57u
xln   outn  vss   cap_cmim w=31.57u l=31.57u
.ends amp_load

.subckt plate_load vcmi vdd vss
xsw   vcmi  top   vdd   vss                                     sw_n
xcap  top   vss   cap_cmim w=25.82u l=25.82u
.ends plate_load

vdd_servo vdd_s   0     {vdd}
iref_s    vdd_s   iref_s 10u
rref_s    iref_s  0     100meg
xservo iref_s sbp sbpc sbnc sbn svcmi sgp sgpb vdd_s 0 bias_casc_open

* Tian's probe, gpb forward
vsp   sgpb  sgp   dc 0 ac {sv}
isp   0     sgpb  dc 0 ac {si}

xla1  sbp sbpc sbnc sbn svcmi vcm vdd_s 0                       amp_load
xla2  sbp sbpc sbnc sbn svcmi vcm vdd_s 0                       amp_load
xla3  sbp sbpc sbnc sbn svcmi vcm vdd_s 0                       amp_load
xlp1  svcmi vdd_s 0                                             plate_load
xlp2  svcmi vdd_s 0                                             plate_load
xlp3  svcmi vdd_s 0                                             plate_load
xlp4  svcmi vdd_s 0                                             plate_load
xlp5  svcmi vdd_s 0                                             plate_load
xlp6  svcmi vdd_s 0                                             plate_load
xlp7  svcmi vdd_s 0                                             plate_load
xlp8  svcmi vdd_s 0                                             plate_load
xlp9  svcmi vdd_s 0                                             plate_load
xlp10 svcmi vdd_s 0                                             plate_load
xlp11 svcmi vdd_s 0                                             plate_load
xlp12 svcmi vdd_s 0                                             plate_load

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit

* levels, one row
op
wrdata levels.txt v(vdd_o) v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcmi) v(xota.tail) v(xbias.xe) v(xota.topp) v(xota.foldp) v(cmc) i(vdd_bias) i(viref) i(vdd_ota)

* servo loop, two runs
foreach r 1 2
  alterparam srun = $r
  reset
  ac dec 20 100 1g
  wrdata servo_{$r}.txt v(sgpb) i(vsp)
end
.endc

.end
