JUJAC power-up calibration, unit currents before and after trim
* ==============================================================================
* cal.sp    Trim search on the unit array with currents read at outp
* ==============================================================================
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Read and release only after 390 us: ntrim slews into about 150 pF of trim
* gates after the supply ramp and is within 2 mV of its final level by then.
.param period       = 1953.125n
.param edge         = 5n
.param before_start = {200*period}
.param release      = {222.25*period}
.param after_start  = {579*period}
.param window       = {3*period}

* ------------------------------------------------------------------------------
* Supply, reference and clock
* ------------------------------------------------------------------------------
vdd        vdd      0      pwl(0 0 10u {vdd})
* the reference source powers up with the rail, as an on-chip one would
iref       vdd      iref   pwl(0 0 10u 1u)
rref       iref     0      1g
cref       iref     0      1p
vclk       clk_src  0      pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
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
vq0        q0_src    0  pwl(0 0 {before_start+0*period} 0 {before_start+0*period+edge} {vdd} {before_start+0*period+window} {vdd} {before_start+0*period+window+edge} 0
+ {after_start+0*period} 0 {after_start+0*period+edge} {vdd} {after_start+0*period+window} {vdd} {after_start+0*period+window+edge} 0)
vq1        q1_src    0  pwl(0 0 {before_start+3*period} 0 {before_start+3*period+edge} {vdd} {before_start+3*period+window} {vdd} {before_start+3*period+window+edge} 0
+ {after_start+3*period} 0 {after_start+3*period+edge} {vdd} {after_start+3*period+window} {vdd} {after_start+3*period+window+edge} 0)
vq2        q2_src    0  pwl(0 0 {before_start+6*period} 0 {before_start+6*period+edge} {vdd} {before_start+6*period+window} {vdd} {before_start+6*period+window+edge} 0
+ {after_start+6*period} 0 {after_start+6*period+edge} {vdd} {after_start+6*period+window} {vdd} {after_start+6*period+window+edge} 0)
vq3        q3_src    0  pwl(0 0 {before_start+9*period} 0 {before_start+9*period+edge} {vdd} {before_start+9*period+window} {vdd} {before_start+9*period+window+edge} 0
+ {after_start+9*period} 0 {after_start+9*period+edge} {vdd} {after_start+9*period+window} {vdd} {after_start+9*period+window+edge} 0)
vq4        q4_src    0  pwl(0 0 {before_start+12*period} 0 {before_start+12*period+edge} {vdd} {before_start+12*period+window} {vdd} {before_start+12*period+window+edge} 0
+ {after_start+12*period} 0 {after_start+12*period+edge} {vdd} {after_start+12*period+window} {vdd} {after_start+12*period+window+edge} 0)
vq5        q5_src    0  pwl(0 0 {before_start+15*period} 0 {before_start+15*period+edge} {vdd} {before_start+15*period+window} {vdd} {before_start+15*period+window+edge} 0
+ {after_start+15*period} 0 {after_start+15*period+edge} {vdd} {after_start+15*period+window} {vdd} {after_start+15*period+window+edge} 0)
vq6        q6_src    0  pwl(0 0 {before_start+18*period} 0 {before_start+18*period+edge} {vdd} {before_start+18*period+window} {vdd} {before_start+18*period+window+edge} 0
+ {after_start+18*period} 0 {after_start+18*period+edge} {vdd} {after_start+18*period+window} {vdd} {after_start+18*period+window+edge} 0)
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
+ outp outn cal_bus iu_feed  unit_array

xcopier    vdd 0 cal_bus en store sense clk cmp pb  trim_comparator
ccmp       cmp      0      5f    $ wire

* ------------------------------------------------------------------------------
* Trim search
* ------------------------------------------------------------------------------
.model input_bridge   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model control_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* signoff replaces $ROOT by the project's root, so the run folder finds the library
.model trim_search d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"

abridge    [clk rst_n cmp] [d_clk d_rst_n d_cmp] input_bridge
acosim     [d_clk d_rst_n d_cmp]
+ [d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19
+ d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11
+ d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3
+ d_trim2 d_trim1 d_trim0 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3
+ d_sel2 d_sel1 d_sel0 d_store d_sense d_en d_cal d_done]
+ trim_search

.subckt control_line vdd vss digital out
abridge    [digital] [bridged] control_bridge
xbuffer    vdd vss bridged out control_buffer
cload      out vss 10f   $ wire
.ends control_line

x_trim34  vdd 0 d_trim34  trim34  control_line
x_trim33  vdd 0 d_trim33  trim33  control_line
x_trim32  vdd 0 d_trim32  trim32  control_line
x_trim31  vdd 0 d_trim31  trim31  control_line
x_trim30  vdd 0 d_trim30  trim30  control_line
x_trim29  vdd 0 d_trim29  trim29  control_line
x_trim28  vdd 0 d_trim28  trim28  control_line
x_trim27  vdd 0 d_trim27  trim27  control_line
x_trim26  vdd 0 d_trim26  trim26  control_line
x_trim25  vdd 0 d_trim25  trim25  control_line
x_trim24  vdd 0 d_trim24  trim24  control_line
x_trim23  vdd 0 d_trim23  trim23  control_line
x_trim22  vdd 0 d_trim22  trim22  control_line
x_trim21  vdd 0 d_trim21  trim21  control_line
x_trim20  vdd 0 d_trim20  trim20  control_line
x_trim19  vdd 0 d_trim19  trim19  control_line
x_trim18  vdd 0 d_trim18  trim18  control_line
x_trim17  vdd 0 d_trim17  trim17  control_line
x_trim16  vdd 0 d_trim16  trim16  control_line
x_trim15  vdd 0 d_trim15  trim15  control_line
x_trim14  vdd 0 d_trim14  trim14  control_line
x_trim13  vdd 0 d_trim13  trim13  control_line
x_trim12  vdd 0 d_trim12  trim12  control_line
x_trim11  vdd 0 d_trim11  trim11  control_line
x_trim10  vdd 0 d_trim10  trim10  control_line
x_trim9   vdd 0 d_trim9   trim9   control_line
x_trim8   vdd 0 d_trim8   trim8   control_line
x_trim7   vdd 0 d_trim7   trim7   control_line
x_trim6   vdd 0 d_trim6   trim6   control_line
x_trim5   vdd 0 d_trim5   trim5   control_line
x_trim4   vdd 0 d_trim4   trim4   control_line
x_trim3   vdd 0 d_trim3   trim3   control_line
x_trim2   vdd 0 d_trim2   trim2   control_line
x_trim1   vdd 0 d_trim1   trim1   control_line
x_trim0   vdd 0 d_trim0   trim0   control_line
x_sel7    vdd 0 d_sel7    sel7    control_line
x_sel6    vdd 0 d_sel6    sel6    control_line
x_sel5    vdd 0 d_sel5    sel5    control_line
x_sel4    vdd 0 d_sel4    sel4    control_line
x_sel3    vdd 0 d_sel3    sel3    control_line
x_sel2    vdd 0 d_sel2    sel2    control_line
x_sel1    vdd 0 d_sel1    sel1    control_line
x_sel0    vdd 0 d_sel0    sel0    control_line
x_store   vdd 0 d_store   store   control_line
x_sense   vdd 0 d_sense   sense   control_line
x_en      vdd 0 d_en      en      control_line
x_cal     vdd 0 d_cal     cal     control_line
x_done    vdd 0 d_done    done    control_line

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save i(voutp) v(rst_n) v(done) v(cmp)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34)
tran 244.140625n 1171.875u

let half   = v(rst_n)[length(time)-1] / 2
let period = 1953.125n
let last   = length(time) - 1

* Mean of each cell's current over the last of its three cycles
let before = vector(7)
let after  = vector(7)
let k = 0
while k < 7
  let from_before = (202 + 3*k) * period
  let to_before   = from_before + period
  let from_after  = (581 + 3*k) * period
  let to_after    = from_after + period
  meas tran current_before avg i(voutp) from=$&from_before to=$&to_before > cal_measures.txt
  meas tran current_after  avg i(voutp) from=$&from_after  to=$&to_after  >> cal_measures.txt
  let before[$&k] = -1e9 * current_before
  let after[$&k]  = -1e9 * current_after
  let shown_before = before[$&k]
  let shown_after  = after[$&k]
  echo "unit_current_before_$&k = $&shown_before"
  echo "unit_current_after_$&k = $&shown_after"
  let k = k + 1
end

let spread   = 100 * vecmax(abs(before - mean(before))) / mean(before)
let residual = 100 * vecmax(abs(after - mean(after))) / mean(after)
echo "spread_pct = $&spread"
echo "residual_pct = $&residual"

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

* Cycles from the reset release to done, which must come before the reading
meas tran release_time when v(rst_n)=$&half rise=1 > cal_measures.txt
meas tran done_time    when v(done)=$&half  rise=1 >> cal_measures.txt
let done_cycle = floor((done_time - release_time) / period) + 1
echo "done_cycle = $&done_cycle"

* CPU time of the analysis, read back from rusage
rusage time > rusage.txt
fopen usage rusage.txt
fread line $usage length
fclose $usage
strstr offset "$line" "="
let offset = $offset + 1
strslice seconds "$line" $&offset 40
echo cpu_seconds = $seconds
.endc

.end
