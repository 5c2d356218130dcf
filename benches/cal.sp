JUJAC power-up calibration, unit currents before and after trim
* ==============================================================================
* cal.sp    Trim search on the unit array with currents read at outp
* ==============================================================================
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Start from the powered operating point with reset held, so ntrim is at its
* level from the first cycle; the start-up bench covers the supply ramp. The
* logic's lines are low at the operating point and take their reset levels
* just after it, which moves ntrim by 0.5 mV and the readings before trim by
* under 0.01%.
* Start the readings three cycles after done. Parking the copier leaves pb and
* ntrim alone, and a cell steered through done lies within 0.005% of its final
* current from the second cycle after it at ss_cold.
.param period       = 1953.125n
.param edge         = 5n
* search counts the cycles from release to done: three to start, ten more of
* the first store and 35 decisions of ten
.param search       = 363
.param recover      = 2
.param dwell        = 3
.param before_start = {1*period}
.param release      = {(1+7*dwell+0.25)*period}
.param after_start  = {(search+recover+2+7*dwell)*period}
.param array_release = {(1+7*dwell+search+0.5)*period}
.csparam after_cycle = {search+recover+2+7*dwell}
.csparam dwell_cycles = {dwell}

* ------------------------------------------------------------------------------
* Supply, reference and clock
* ------------------------------------------------------------------------------
vdd        vdd      0      {vdd}
iref       vdd      iref   1u
rref       iref     0      1g
cref       iref     0      1p
* The clock reaches only the logic's bridge here, since the copier's clk pin is
* a spare. A sine crossing mid-rail 5 ns after the grid gives the logic the same
* edges as the pulse, without four breakpoints a cycle (35% fewer timepoints).
vclk       clk_src  0      sin({vdd/2} {vdd/2} {1/period} 0 0 -1)
rclk       clk_src  clk    1k
cclk       clk      0      10f   $ wire

* release reset a quarter cycle after a rising edge, once the cells are read
vreset     rst_src  0      pwl(0 0 {release} 0 {release+edge} {vdd})
rreset     rst_src  rst_n  1k
creset     rst_n    0      10f   $ wire

* ------------------------------------------------------------------------------
* First integrator inputs
* ------------------------------------------------------------------------------
* Hold outp and outn at the integrator's input level; voutp is the ammeter
voutp      outp     0      1.0
voutn      outn     0      1.0

* ------------------------------------------------------------------------------
* Steering, in place of the flash
* ------------------------------------------------------------------------------
* Steer cell k alone to outp for three cycles, at mid-scale trim and again
* after the search, while every other cell dumps to vdd
vq0        q0_src    0  pwl(0 0 {before_start+0*dwell*period} 0 {before_start+0*dwell*period+edge} {vdd} {before_start+1*dwell*period} {vdd} {before_start+1*dwell*period+edge} 0
+ {after_start+0*dwell*period} 0 {after_start+0*dwell*period+edge} {vdd} {after_start+1*dwell*period} {vdd} {after_start+1*dwell*period+edge} 0)
vq1        q1_src    0  pwl(0 0 {before_start+1*dwell*period} 0 {before_start+1*dwell*period+edge} {vdd} {before_start+2*dwell*period} {vdd} {before_start+2*dwell*period+edge} 0
+ {after_start+1*dwell*period} 0 {after_start+1*dwell*period+edge} {vdd} {after_start+2*dwell*period} {vdd} {after_start+2*dwell*period+edge} 0)
vq2        q2_src    0  pwl(0 0 {before_start+2*dwell*period} 0 {before_start+2*dwell*period+edge} {vdd} {before_start+3*dwell*period} {vdd} {before_start+3*dwell*period+edge} 0
+ {after_start+2*dwell*period} 0 {after_start+2*dwell*period+edge} {vdd} {after_start+3*dwell*period} {vdd} {after_start+3*dwell*period+edge} 0)
vq3        q3_src    0  pwl(0 0 {before_start+3*dwell*period} 0 {before_start+3*dwell*period+edge} {vdd} {before_start+4*dwell*period} {vdd} {before_start+4*dwell*period+edge} 0
+ {after_start+3*dwell*period} 0 {after_start+3*dwell*period+edge} {vdd} {after_start+4*dwell*period} {vdd} {after_start+4*dwell*period+edge} 0)
vq4        q4_src    0  pwl(0 0 {before_start+4*dwell*period} 0 {before_start+4*dwell*period+edge} {vdd} {before_start+5*dwell*period} {vdd} {before_start+5*dwell*period+edge} 0
+ {after_start+4*dwell*period} 0 {after_start+4*dwell*period+edge} {vdd} {after_start+5*dwell*period} {vdd} {after_start+5*dwell*period+edge} 0)
vq5        q5_src    0  pwl(0 0 {before_start+5*dwell*period} 0 {before_start+5*dwell*period+edge} {vdd} {before_start+6*dwell*period} {vdd} {before_start+6*dwell*period+edge} 0
+ {after_start+5*dwell*period} 0 {after_start+5*dwell*period+edge} {vdd} {after_start+6*dwell*period} {vdd} {after_start+6*dwell*period+edge} 0)
vq6        q6_src    0  pwl(0 0 {before_start+6*dwell*period} 0 {before_start+6*dwell*period+edge} {vdd} {before_start+7*dwell*period} {vdd} {before_start+7*dwell*period+edge} 0
+ {after_start+6*dwell*period} 0 {after_start+6*dwell*period+edge} {vdd} {after_start+7*dwell*period} {vdd} {after_start+7*dwell*period+edge} 0)
vlow       low_src  0      0

rq0        q0_src    q0_in    1k
rq1        q1_src    q1_in    1k
rq2        q2_src    q2_in    1k
rq3        q3_src    q3_in    1k
rq4        q4_src    q4_in    1k
rq5        q5_src    q5_in    1k
rq6        q6_src    q6_in    1k
rqb0       low_src  qb0_in   1k
rqb1       low_src  qb1_in   1k
rqb2       low_src  qb2_in   1k
rqb3       low_src  qb3_in   1k
rqb4       low_src  qb4_in   1k
rqb5       low_src  qb5_in   1k
rqb6       low_src  qb6_in   1k

xq0_buffer  vdd 0 q0_in  q0  control_buffer
xq1_buffer  vdd 0 q1_in  q1  control_buffer
xq2_buffer  vdd 0 q2_in  q2  control_buffer
xq3_buffer  vdd 0 q3_in  q3  control_buffer
xq4_buffer  vdd 0 q4_in  q4  control_buffer
xq5_buffer  vdd 0 q5_in  q5  control_buffer
xq6_buffer  vdd 0 q6_in  q6  control_buffer
xqb0_buffer vdd 0 qb0_in qb0 control_buffer
xqb1_buffer vdd 0 qb1_in qb1 control_buffer
xqb2_buffer vdd 0 qb2_in qb2 control_buffer
xqb3_buffer vdd 0 qb3_in qb3 control_buffer
xqb4_buffer vdd 0 qb4_in qb4 control_buffer
xqb5_buffer vdd 0 qb5_in qb5 control_buffer
xqb6_buffer vdd 0 qb6_in qb6 control_buffer

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias      vdd 0 iref nb nbc pb pbc iu_feed  bias_gen

xunits     vdd 0 q0 q1 q2 q3 q4 q5 q6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ outp outn cal_bus iu_feed array_cal en  unit_array

xcopier    vdd 0 cal_bus en store sense clk cmp pb  trim_comparator
ccmp       cmp      0      5f    $ wire

* ------------------------------------------------------------------------------
* Trim search and control lines
* ------------------------------------------------------------------------------
.include benches/trim_search.sp

* Drive the array's cal as the logic's, but high from the operating point,
* where the logic's lines are still low, so the ntrim boost has settled before
* the first reading. It falls at done's falling clock edge. A digital OR of the
* two lines did the same and cost 60% more CPU time.
vcal_array array_cal_src 0 pwl(0 {vdd} {array_release} {vdd} {array_release+edge} 0)
rcal_array array_cal_src array_cal_in 1k
xcal_array vdd 0 array_cal_in array_cal control_buffer

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* KLU takes a quarter off the CPU time of this deck
.options klu

* Integrate by gear. Trap carries each capacitor's current from one step into
* the next, and in the 1 ns step in which sense falls and the copier's output
* latch closes its keeper, the latch's nodes of a few fF took their other state
* while both drivers held the old one: 16 of 28 decisions of 1 were lost at
* ff_hot sample 7 (doc/failures.md, section 4).
.options method=gear

.control
save i(voutp) v(rst_n) v(done) v(xunits.ntrim) v(pb) v(cal_bus) v(xcopier.park)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34)

let period = 1953.125n
let stop   = (after_cycle + 7*dwell_cycles) * period

* Keep trtol at its default of 7, which the trim search's XSPICE devices would
* drop to 1 (a quarter less CPU time, the same codes at ss_cold sample 7)
set xtrtol=7

* bound the step, or trap lets it grow between the control edges
tran 100n $&stop 0 100n

let last   = length(time) - 1
let supply = v(rst_n)[last]
let half   = supply / 2
let failed = 0

* Operating point: the trim bias, pb, and the bus parked on the copier's park
let ntrim_op = v(xunits.ntrim)[0]
let pb_op    = v(pb)[0]
let park_op  = v(cal_bus)[0] - v(xcopier.park)[0]
echo "ntrim_op_v = $&ntrim_op"
echo "pb_op_v = $&pb_op"
let op_right = (ntrim_op gt 0.2) * (ntrim_op lt 0.8) * (pb_op gt supply - 1.3) * (pb_op lt supply - 0.5) * (abs(park_op) lt 0.01)
let failed = failed + (op_right lt 0.5)

* Mean of each cell's current over the last of its three cycles. On the
* extracted array the first cycle after a steering edge reads up to 0.5% low
* on the first cell of a set and about 0.05% on the others.
let before = vector(7)
let after  = vector(7)
let k = 0
while k < 7
  let from_before = (1 + (k + 1)*dwell_cycles - 1) * period
  let to_before   = (1 + (k + 1)*dwell_cycles) * period
  let from_after  = (after_cycle + (k + 1)*dwell_cycles - 1) * period
  let to_after    = (after_cycle + (k + 1)*dwell_cycles) * period
  let current_before = 1
  let current_after  = 1
  meas tran current_before avg i(voutp) from=$&from_before to=$&to_before > cal_measures.txt
  meas tran current_after  avg i(voutp) from=$&from_after  to=$&to_after  >> cal_measures.txt
  let failed = failed + (current_before ge 0) + (current_after ge 0)
  let before[$&k] = -1e9 * current_before
  let after[$&k]  = -1e9 * current_after
  let shown_before = before[$&k]
  let shown_after  = after[$&k]
  if current_before lt 0
    echo "unit_current_before_$&k = $&shown_before"
  else
    echo "unit_current_before_$&k = failed"
  end
  if current_after lt 0
    echo "unit_current_after_$&k = $&shown_after"
  else
    echo "unit_current_after_$&k = failed"
  end
  let k = k + 1
end

* Cycles from the reset release to done, which must come before the reading
let release_time = -1
let done_time    = -1
meas tran release_time when v(rst_n)=$&half rise=1 >> cal_measures.txt
meas tran done_time    when v(done)=$&half  rise=1 >> cal_measures.txt
let timing_failed = (release_time lt 0) + (done_time lt 0) + (done_time gt after_cycle*period)
let failed = failed + timing_failed
let done_cycle = floor((done_time - release_time) / period) + 1
if timing_failed eq 0
  echo "done_cycle = $&done_cycle"
else
  echo "done_cycle = failed"
end

* Final codes on the buffered trim lines, most significant bit first
let at_limit = 0
let k = 0
while k < 7
  let code = 0
  let bit = 4
  while bit >= 0
    let line = 5*k + bit
    let level = v(trim$&line)[$&last]
    let code = 2*code + (level gt half)
    let bit = bit - 1
  end
  echo "final_code_$&k = $&code"
  let at_limit = at_limit + (code lt 0.5) + (code gt 30.5)
  let k = k + 1
end
echo "codes_at_limit = $&at_limit"

* A failed operating point or reading prints its figures as failed
echo "cal_failures = $&failed"
if failed eq 0
  let spread   = 100 * vecmax(abs(before - mean(before))) / mean(before)
  let residual = 100 * vecmax(abs(after - mean(after))) / mean(after)
  echo "spread_pct = $&spread"
  echo "residual_pct = $&residual"
else
  echo "spread_pct = failed"
  echo "residual_pct = failed"
end

* CPU time of the process
source benches/cpu_time.sp
.endc

.end
