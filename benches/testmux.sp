testmux routing, settling and on-resistance
* ============================================================================
* testmux.sp  -  test multiplexer routing, settling and on-resistance
* ============================================================================

.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply vdd  0 {vdd}
vmid    mid  0 {vdd/2}
rvcm    mid  vcm 200

* integrator outputs, 0.1, 0.2 and 0.3 V differential
v1p src1p 0 {vdd/2 + 0.05}
v1n src1n 0 {vdd/2 - 0.05}
v2p src2p 0 {vdd/2 + 0.10}
v2n src2n 0 {vdd/2 - 0.10}
v3p src3p 0 {vdd/2 + 0.15}
v3n src3n 0 {vdd/2 - 0.15}
r1p src1p v1p 500
r1n src1n v1n 500
r2p src2p v2p 500
r2n src2n v2n 500
r3p src3p v3p 500
r3n src3n v3n 500

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* window  start   sel1 sel0  en
* 1       0       0    1     1
* 2       2.5u    1    0     1
* 3       4.0u    1    1     1
* 0       5.5u    0    0     1
* off     7.0u    1    1     0
ven   en_src   0 pwl(0 {vdd}  7.0u {vdd} 7.001u 0)
vsel0 sel0_src 0 pwl(0 {vdd}  2.5u {vdd} 2.501u 0      4.0u 0      4.001u {vdd}
+                    5.5u {vdd} 5.501u 0      7.0u 0      7.001u {vdd})
vsel1 sel1_src 0 pwl(0 0      2.5u 0      2.501u {vdd} 5.5u {vdd} 5.501u 0
+                    7.0u 0      7.001u {vdd})
ren   en_src   en   50
rsel0 sel0_src sel0 50
rsel1 sel1_src sel1 50

* ----------------------------------------------------------------------------
* Multiplexer and tester
* ----------------------------------------------------------------------------
xdut en sel0 sel1 v1p v1n v2p v2n v3p v3n vcm atp atn vdd 0 testmux

ctesterp atp 0 10p
ctestern atn 0 10p
rtesterp atp 0 10meg
rtestern atn 0 10meg
.ic v(atp)=0 v(atn)=0

* ----------------------------------------------------------------------------
* On-resistance check
* ----------------------------------------------------------------------------
* One copy routes integrator 1, the other ties to vcm. Both inputs follow
* vsweep, and each output is held 1 mV below its input.
vsweep sweep mid 0
vpath  ron_atp sweep -1m
vtie   tie_atp sweep -1m
rron_en   vdd ron_en   50
rron_sel0 vdd ron_sel0 50
rron_sel1 0   ron_sel1 50
rtie_en   0   tie_en   50
xron ron_en ron_sel0 ron_sel1 sweep mid mid mid mid mid mid ron_atp ron_atn vdd 0 testmux
xtie tie_en ron_sel1 ron_sel1 mid mid mid mid mid mid sweep tie_atp tie_atn vdd 0 testmux
rron_atn ron_atn 0 10meg
rtie_atn tie_atn 0 10meg

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save v(atp) v(atn) v(src1p) v(src1n) v(src2p) v(src2n) v(src3p) v(src3n) v(vdd)
+ v(xdut.drive_n_tie) v(xdut.drive_p_tie) v(xdut.drive_n1) v(xdut.drive_p1)
+ v(xdut.drive_n2) v(xdut.drive_p2) v(xdut.drive_n3) v(xdut.drive_p3)
+ vpath#branch vtie#branch
tran 1n 8.5u

* settling from 0 V, each side against its source
meas tran settle_p   find v(atp)   at=2u
meas tran settle_n   find v(atn)   at=2u
meas tran target_p   find v(src1p) at=2u
meas tran target_n   find v(src1n) at=2u
let settle_p_pct = 100 * abs(settle_p - target_p) / target_p
let settle_n_pct = 100 * abs(settle_n - target_n) / target_n
let settle_err_pct = settle_p_pct
if settle_n_pct > settle_p_pct
  let settle_err_pct = settle_n_pct
end

* routed levels at the end of each window
let output  = v(atp) - v(atn)
let input1  = v(src1p) - v(src1n)
let input2  = v(src2p) - v(src2n)
let input3  = v(src3p) - v(src3n)
meas tran level1   find output at=2.4u
meas tran level2   find output at=3.9u
meas tran level3   find output at=5.4u
meas tran level0   find output at=6.9u
meas tran leveloff find output at=8.4u
meas tran source1  find input1 at=2.4u
meas tran source2  find input2 at=3.9u
meas tran source3  find input3 at=5.4u
let err_code1_mv = 1000 * (level1 - source1)
let err_code2_mv = 1000 * (level2 - source2)
let err_code3_mv = 1000 * (level3 - source3)
let err_code0_mv = 1000 * level0
let err_off_mv   = 1000 * leveloff

* nearest source for each window
* vector(n) counts up from 0, so each table is scaled to zeros first.
let sources = 0 * vector(4)
let sources[1] = source1
let sources[2] = source2
let sources[3] = source3
let levels = 0 * vector(5)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = leveloff
let wanted = 0 * vector(5)
let wanted[1] = 1
let wanted[2] = 2
let wanted[3] = 3
let wrong_routes = 0
let window = 0
while window < 5
  let level = levels[window]
  let own = abs(level - sources[wanted[window]])
  let other = 0
  let nearer = 0
  while other < 4
    if other ne wanted[window]
      if abs(level - sources[other]) < own
        let nearer = 1
      end
    end
    let other = other + 1
  end
  let wrong_routes = wrong_routes + nearer
  let window = window + 1
end

* paths conducting at once, from the switch gates
* A gate counts as on once it is a quarter of vdd away from its off rail.
let quarter = v(vdd) / 4
let conducting = (v(xdut.drive_n_tie) gt quarter) + (v(xdut.drive_p_tie) lt 3 * quarter)
let paths = conducting gt 0
let conducting = (v(xdut.drive_n1) gt quarter) + (v(xdut.drive_p1) lt 3 * quarter)
let paths = paths + (conducting gt 0)
let conducting = (v(xdut.drive_n2) gt quarter) + (v(xdut.drive_p2) lt 3 * quarter)
let paths = paths + (conducting gt 0)
let conducting = (v(xdut.drive_n3) gt quarter) + (v(xdut.drive_p3) lt 3 * quarter)
let paths = paths + (conducting gt 0)
let paths_on_max = vecmax(paths)
let paths_on_min = vecmin(paths)

* report transient figures
echo "settle_err_pct = $&settle_err_pct"
echo "err_code1_mv = $&err_code1_mv"
echo "err_code2_mv = $&err_code2_mv"
echo "err_code3_mv = $&err_code3_mv"
echo "err_code0_mv = $&err_code0_mv"
echo "err_off_mv = $&err_off_mv"
echo "wrong_routes = $&wrong_routes"
echo "paths_on_max = $&paths_on_max"
echo "paths_on_min = $&paths_on_min"

* on-resistance over vcm plus and minus 0.18 V
dc vsweep -0.18 0.18 0.01
let ron_path = 1m / abs(vpath#branch)
let ron_tie  = 1m / abs(vtie#branch)
let ron_max_ohm = vecmax(ron_path)
if vecmax(ron_tie) > ron_max_ohm
  let ron_max_ohm = vecmax(ron_tie)
end
echo "ron_max_ohm = $&ron_max_ohm"
.endc

.end
