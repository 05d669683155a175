ron: on-resistance and branch settling of sw_tg and sw_n
* ============================================================================
* ron.sp  -  switch on-resistance sweep and sampling-branch settling
* ============================================================================

.options num_threads=1

* vcmi tracks the input pair's Vgs over process, supply and temperature,
* so it is read from bias_casc at each corner, and sw_n is judged from
* 50 mV below to 100 mV above it.
.param vcm        = {vdd/2}
.param swing      = 0.18

.csparam tg_low  = {vcm - swing}
.csparam tg_high = {vcm + swing}
.csparam v_mid   = {vcm}
.csparam v_step  = {2*swing}

* ----------------------------------------------------------------------------
* vcmi from the bias generator
* ----------------------------------------------------------------------------

vdd_bias vdd_b  0      {vdd}
iref     vdd_b  iref   10u
rref     iref   0      100meg
xbias    iref   vbp    vbpc   vbnc   vbn    vcmi_b vdd_b  0      bias_casc

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------

vd      vdd     0      {vdd}
von     on_src  0      {vdd}
ronr    on_src  on     50
voff    off_src 0      0
roff    off_src onb    50

* ----------------------------------------------------------------------------
* On-resistance, 10 mV across each switch
* ----------------------------------------------------------------------------

vx      x       0      0.5
vtga    tg_pa   x      5m
vtgb    x       tg_pb  5m
rtga    tg_pa   tg_a   500
rtgb    tg_pb   tg_b   500
xtg     tg_a    tg_b   on     onb    vdd    0      sw_tg

vna     n_pa    x      5m
vnb     x       n_pb   5m
rna     n_pa    n_a    500
rnb     n_pb    n_b    500
xn      n_a     n_b    on     0      sw_n

* ----------------------------------------------------------------------------
* Sampling branch, 1 pF between sw_tg and sw_n
* ----------------------------------------------------------------------------
* The plate starts at vcm - 0.18 V and is driven to vcm + 0.18 V, a
* full 0.72 Vppd differential step on one side.

vstep   sig_src 0      {vcm + swing}
rsig    sig_src sig    500
vphi    phi_src 0      pulse(0 {vdd} 5n 1n 1n 200n 400n)
rphi    phi_src phi    50
vphib   phib_src 0     pulse({vdd} 0 5n 1n 1n 200n 400n)
rphib   phib_src phib  50
vcmi    cmi_src 0      {vcm}
rcmi    cmi_src cmi    200

xbtg    sig     bottom phi    phib   vdd    0      sw_tg
xcs     bottom  top    cap_cmim w=25.82u l=25.82u
* bottom-plate parasitic, about 10 % of the plate
cbottom bottom  0      100f

* The bottom plate floats while its switch is off, so 1 Tohm holds it at
* its starting level for the operating points.
vbottom bot_dc  0      {vcm - swing}
rbottom bottom  bot_dc 1e12
xbn     top     cmi    phi    0      sw_n

.ic v(bottom)={vcm - swing}

* An ideal switch holds the top plate on vcmi, as the other phase's
* switch does in the filter, and opens 2 ns before the sampling edge.
vpre    pre     0      pulse(1 0 3n 0.1n 0.1n 1 2)
spre    top     cmi    pre    0      precharge
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1

* bias level first, then the sweeps around it
op
let vcmi_v  = v(vcmi_b)
let vcmi_lo = vcmi_v - 0.05
let vcmi_hi = vcmi_v + 0.10
set vcmi_s  = "$&vcmi_v"
set n_low   = "$&vcmi_lo"
set n_high  = "$&vcmi_hi"
echo "vcmi_v = $&vcmi_v"
alter vcmi dc = $vcmi_s

dc vx 0.2 1.0 0.005
tran 0.05n 120n

* on-resistance figures
setplot dc1
let ron_tg = (v(tg_a) - v(tg_b))/((v(tg_pa) - v(tg_a))/500)
let ron_n  = (v(n_a) - v(n_b))/((v(n_pa) - v(n_a))/500)

let tg_max = -1
let tg_min = -1
let tg_vcm = -1
let n_max  = -1
let n_min  = -1
let n_vcmi = -1
meas dc tg_max max ron_tg from=$&tg_low to=$&tg_high
meas dc tg_min min ron_tg from=$&tg_low to=$&tg_high
meas dc tg_vcm find ron_tg at=$&v_mid
meas dc n_max  max ron_n  from=$n_low  to=$n_high
meas dc n_min  min ron_n  from=$n_low  to=$n_high
meas dc n_vcmi find ron_n  at=$vcmi_s

if tg_max > 0 & tg_min > 0 & tg_vcm > 0
  echo "ron_tg_max_ohm = $&tg_max"
  echo "ron_tg_min_ohm = $&tg_min"
  echo "ron_tg_vcm_ohm = $&tg_vcm"
end
if n_max > 0 & n_min > 0 & n_vcmi > 0
  echo "ron_n_max_ohm = $&n_max"
  echo "ron_n_min_ohm = $&n_min"
  echo "ron_n_vcmi_ohm = $&n_vcmi"
end

* settling, 0.1 % of the 0.72 Vppd step
setplot tran1
let v_final = v_mid + v_step/2 - $vcmi_s
let error = abs(v(bottom) - v(top) - v_final)
let limit = 1e-3*v_step
let settle_at = -1
let error_late = -1
meas tran settle_at  when error=$&limit cross=last
meas tran error_late find error at=110.5n

if settle_at > 0
  let settle_ns = (settle_at - 5.5e-9)*1e9
  echo "settle_ns = $&settle_ns"
end
if error_late >= 0
  let settle_error_pct = 100*error_late/v_step
  echo "settle_error_pct = $&settle_error_pct"
end
.endc

.end
