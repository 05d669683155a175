clkgen: phases, early phases, complements, test phases and registered hold
* ============================================================================
* clkgen.sp  -  two-phase clock generator timing and hold testbench
* ============================================================================

.options num_threads=1 method=gear reltol=1e-4

.param cload    = 0.6p
.param tload    = 0.1p
.param hdload   = 0.2p
.param period   = 250n
.param start    = 2u
.param hold_on  = {start + 3*period + 40n}
.param hold_off = {start + 6*period + 40n}
.param step_on  = {start + period + 40n}
.param step_off = {start + 5*period + 40n}

.csparam vsup      = {vdd}
.csparam t_begin   = {start + period - 50n}
.csparam t_normal  = {start + period}
.csparam t_last    = {start + 3*period}
.csparam t_held    = {start + 4*period}
.csparam t_release = {start + 7*period}

* ----------------------------------------------------------------------------
* Supply, clock, step and hold
* ----------------------------------------------------------------------------
* step falls one period before hold, in the sequencer's order of exit, so the
* step register clears while the phases are still held.

vd      vdd       0      pwl(0 0 {start} {vdd})
vclk    clk_src   0      pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclk    clk_src   clk    50
vhold   hold_src  0      pwl(0 0 {hold_on} 0 {hold_on + 1n} {vdd} {hold_off} {vdd} {hold_off + 1n} 0)
rhold   hold_src  hold_in 500
xhold   hold      hold_in vdd    0       sg13g2_buf_1
vstep   step_src  0      pwl(0 0 {step_on} 0 {step_on + 1n} {vdd} {step_off} {vdd} {step_off + 1n} 0)
rstep   step_src  step_in 500
xstep   step      step_in vdd    0       sg13g2_buf_1

* ----------------------------------------------------------------------------
* Clock generator and line loads
* ----------------------------------------------------------------------------

xclk    clk hold step p1 p1b p2 p2b p1e p1eb p2e p2eb
+       t1 t1b t2 t2b t1e t2e hd hdb vdd 0 clkgen

cp1     p1        0      {cload}
cp1b    p1b       0      {cload}
cp2     p2        0      {cload}
cp2b    p2b       0      {cload}
cp1e    p1e       0      {cload}
cp1eb   p1eb      0      {cload}
cp2e    p2e       0      {cload}
cp2eb   p2eb      0      {cload}
ct1     t1        0      {tload}
ct1b    t1b       0      {tload}
ct2     t2        0      {tload}
ct2b    t2b       0      {tload}
ct1e    t1e       0      {tload}
ct2e    t2e       0      {tload}
chd     hd        0      {hdload}
chdb    hdb       0      {hdload}

.save v(clk) v(hold) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) i(vd)
+ v(step) v(t1) v(t2) v(t1e) v(t2e) v(hd) v(hdb)
.tran 0.2n 4.3u uic

.control
set num_threads=1
run
wrdata clkgen_test.txt v(clk) v(step) v(hold) v(p1) v(p2) v(p1e) v(p2e)
+ v(t1) v(t2) v(t1e) v(t2e) v(hd) v(hdb)

* ----------------------------------------------------------------------------
* Crossing times
* ----------------------------------------------------------------------------
* Every crossing of every line at 10, 50 and 90 % of vdd after the first
* clock period, as vectors such as rise_p1_10 with -1 in unused places.

foreach line p1 p2 p1e p2e p1b p2b p1eb p2eb
  foreach edge rise fall
    foreach level 10 50 90
      let times = vector(24)*0 - 1
      let threshold = $level*0.01*vsup
      let k = 1
      dowhile k <= 24
        let edge_time = -1
        meas tran edge_time when v($line)=$&threshold {$edge}=$&k td=$&t_begin
        if edge_time > 0
          let index = k - 1
          let times[$&index] = edge_time
          let k = k + 1
        else
          let k = 99
        end
      end
      let {$edge}_{$line}_{$level} = times
    end
  end
end

* ----------------------------------------------------------------------------
* Non-overlap, 10 % points
* ----------------------------------------------------------------------------

let nonoverlap = 1
foreach phase 1 2
  if $phase = 1
    set other = 2
  else
    set other = 1
  end
  let starts = rise_p{$other}_10
  let ends = fall_p{$phase}_10
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    if starts[$i] > 0
      let previous = -1
      foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
        if ends[$j] > 0 & ends[$j] < starts[$i]
          let previous = ends[$j]
        end
      end
      if previous > 0
        let gap = starts[$i] - previous
        if gap < nonoverlap
          let nonoverlap = gap
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Early phases, 50 % points
* ----------------------------------------------------------------------------

let lead_min = 1
let lead_max = -1
let rise_lag_max = -1
foreach phase 1 2
  let early = fall_p{$phase}e_50
  let late = fall_p{$phase}_50
  let early_up = rise_p{$phase}e_50
  let late_up = rise_p{$phase}_50
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    if early[$i] > 0
      let next = -1
      foreach j 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
        if late[$j] > early[$i]
          let next = late[$j]
        end
      end
      if next > 0
        let lead = next - early[$i]
        if lead < lead_min
          let lead_min = lead
        end
        if lead > lead_max
          let lead_max = lead
        end
      end
    end
    if late_up[$i] > 0
      let next = -1
      foreach j 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
        if early_up[$j] > late_up[$i] - 5e-9
          let next = early_up[$j]
        end
      end
      if next > 0
        let lag = next - late_up[$i]
        if lag > rise_lag_max
          let rise_lag_max = lag
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Edges, pulse widths and runts
* ----------------------------------------------------------------------------
* A pulse is timed at 10 % of vdd on the phase lines and at 90 % on the
* complements, so a partial glitch counts as a runt.

let edge_max = 0
let runts = 0
let phase_min = 1
foreach line p1 p2 p1e p2e p1b p2b p1eb p2eb
  let up_low = rise_{$line}_10
  let up_high = rise_{$line}_90
  let down_high = fall_{$line}_90
  let down_low = fall_{$line}_10
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let rise_end = -1
    let fall_end = -1
    foreach j 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      if up_low[$i] > 0 & up_high[$j] > up_low[$i]
        let rise_end = up_high[$j]
      end
      if down_high[$i] > 0 & down_low[$j] > down_high[$i]
        let fall_end = down_low[$j]
      end
    end
    if rise_end > 0
      let edge = rise_end - up_low[$i]
      if edge > edge_max
        let edge_max = edge
      end
    end
    if fall_end > 0
      let edge = fall_end - down_high[$i]
      if edge > edge_max
        let edge_max = edge
      end
    end
  end
end

foreach line p1 p2 p1e p2e
  let starts = rise_{$line}_10
  let ends = fall_{$line}_10
  let mid_starts = rise_{$line}_50
  let mid_ends = fall_{$line}_50
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let pulse_end = -1
    let mid_end = -1
    foreach j 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      if starts[$i] > 0 & ends[$j] > starts[$i]
        let pulse_end = ends[$j]
      end
      if mid_starts[$i] > 0 & mid_ends[$j] > mid_starts[$i]
        let mid_end = mid_ends[$j]
      end
    end
    if pulse_end > 0 & pulse_end - starts[$i] < 50e-9
      let runts = runts + 1
    end
    if mid_end > 0 & mid_end - mid_starts[$i] < phase_min
      let phase_min = mid_end - mid_starts[$i]
    end
  end
end
let phase_min_long = phase_min

foreach line p1b p2b p1eb p2eb
  let starts = fall_{$line}_90
  let ends = rise_{$line}_90
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let pulse_end = -1
    foreach j 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      if starts[$i] > 0 & ends[$j] > starts[$i]
        let pulse_end = ends[$j]
      end
    end
    if pulse_end > 0 & pulse_end - starts[$i] < 50e-9
      let runts = runts + 1
    end
  end
end

* ----------------------------------------------------------------------------
* Complements against their phases, 50 % points
* ----------------------------------------------------------------------------
* order is positive when the complement falls after its line rises and
* rises before its line falls.

let order_min = 1
let skew_max = 0
foreach line p1 p2 p1e p2e
  let up = rise_{$line}_50
  let down = fall_{$line}_50
  let bar_down = fall_{$line}b_50
  let bar_up = rise_{$line}b_50
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let on_order = 1
    let off_order = 1
    foreach j 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
      if up[$i] > 0 & bar_down[$j] > up[$i] - 5e-9
        let on_order = bar_down[$j] - up[$i]
      end
      if down[$i] > 0 & bar_up[$j] > down[$i] - 5e-9
        let off_order = down[$i] - bar_up[$j]
      end
    end
    if on_order < order_min
      let order_min = on_order
    end
    if off_order < order_min
      let order_min = off_order
    end
    if up[$i] > 0 & abs(on_order) > skew_max
      let skew_max = abs(on_order)
    end
    if down[$i] > 0 & abs(off_order) > skew_max
      let skew_max = abs(off_order)
    end
  end
end

* ----------------------------------------------------------------------------
* Hold sequence
* ----------------------------------------------------------------------------

let after_hold = 0
let last_complete = 0
let resumed = 0
let starts = rise_p1_10
let p2_starts = rise_p2_10
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  if starts[$i] >= t_held & starts[$i] < t_release
    let after_hold = after_hold + 1
  end
  if starts[$i] >= t_release & starts[$i] < t_release + 20e-9
    let resumed = 1
  end
  if p2_starts[$i] >= t_last & p2_starts[$i] < t_held
    let last_complete = 1
  end
end

* The phase-2 lines are still falling from the last period as the hold
* window opens, so they are watched from 20 ns later.
let held_peak = -1
let held_dip = 9
let t_settled = t_held + 20e-9
foreach line p1 p1e p2 p2e
  let peak = -1
  meas tran peak max v($line) from=$&t_settled to=$&t_release
  if peak > held_peak
    let held_peak = peak
  end
end
foreach line p1 p1e
  let peak = -1
  meas tran peak max v($line) from=$&t_held to=$&t_release
  if peak > held_peak
    let held_peak = peak
  end
end
foreach line p1b p1eb p2b p2eb
  let dip = 9
  meas tran dip min v($line) from=$&t_settled to=$&t_release
  if dip < held_dip
    let held_dip = dip
  end
end
foreach line p1b p1eb
  let dip = 9
  meas tran dip min v($line) from=$&t_held to=$&t_release
  if dip < held_dip
    let held_dip = dip
  end
end

let supply = 0
meas tran supply avg i(vd) from=$&t_normal to=$&t_last

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let nonoverlap_ns = nonoverlap*1e9
let early_lead_min_ns = lead_min*1e9
let early_lead_max_ns = lead_max*1e9
let early_rise_lag_max_ns = rise_lag_max*1e9
let edge_max_ns = edge_max*1e9
let phase_min_ns = phase_min*1e9
let complement_order_min_ns = order_min*1e9
let complement_skew_max_ns = skew_max*1e9
let supply_mean_ua = -supply*1e6
let pulses_after_hold = after_hold
let last_period_complete = last_complete
let release_resumes = resumed
let runt_count = runts
let held_phase_peak_v = held_peak
let held_complement_dip_v = held_dip

if nonoverlap < 1
  echo "nonoverlap_ns = $&nonoverlap_ns"
end
if lead_min < 1 & lead_max > 0
  echo "early_lead_min_ns = $&early_lead_min_ns"
  echo "early_lead_max_ns = $&early_lead_max_ns"
end
if rise_lag_max > -1
  echo "early_rise_lag_max_ns = $&early_rise_lag_max_ns"
end
if edge_max > 0
  echo "edge_max_ns = $&edge_max_ns"
end
if phase_min < 1
  echo "phase_min_ns = $&phase_min_ns"
end
if order_min < 1
  echo "complement_order_min_ns = $&complement_order_min_ns"
  echo "complement_skew_max_ns = $&complement_skew_max_ns"
end
echo "pulses_after_hold = $&pulses_after_hold"
echo "last_period_complete = $&last_period_complete"
echo "release_resumes = $&release_resumes"
echo "runt_count = $&runt_count"
if held_peak >= 0
  echo "held_phase_peak_v = $&held_phase_peak_v"
end
if held_dip < 9
  echo "held_complement_dip_v = $&held_complement_dip_v"
end
if supply < 0
  echo "supply_mean_ua = $&supply_mean_ua"
end
.endc

.end
