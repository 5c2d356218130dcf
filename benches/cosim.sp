JUJAC trim search co-simulated through d_cosim
* ==============================================================================
* cosim.sp    Whole trim search with buffered control lines
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param period      = 1953n
.param edge        = 2.5n
.param release     = {2.5*period}
.param decision    = {10*period}
.param first_sense = {12.5*period}
.param stop        = {358*period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

* ------------------------------------------------------------------------------
* Clock, reset and comparator
* ------------------------------------------------------------------------------

vclock   clock_source 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclock   clock_source clk 1k
cclock   clk vss 10f $ wire

* Release between clock edges, so the first decision starts at the fifth edge
vreset   reset_source 0 pwl(0 0 {release-edge} 0 {release+edge} {vdd})
rreset   reset_source rst_n 1k
creset   rst_n vss 10f $ wire

* Say larger where the target code has a 0, so the search ends on the codes
* 21 10 31 0 16 5 26; each value is set in the sense phase and held to decide
vcompare compare_source 0 pwl(
+ 0 0
+ {first_sense+ 1*decision-edge} 0     {first_sense+ 1*decision+edge} {vdd}
+ {first_sense+ 2*decision-edge} {vdd} {first_sense+ 2*decision+edge} 0
+ {first_sense+ 3*decision-edge} 0     {first_sense+ 3*decision+edge} {vdd}
+ {first_sense+ 4*decision-edge} {vdd} {first_sense+ 4*decision+edge} 0
+ {first_sense+ 5*decision-edge} 0     {first_sense+ 5*decision+edge} {vdd}
+ {first_sense+ 6*decision-edge} {vdd} {first_sense+ 6*decision+edge} 0
+ {first_sense+ 7*decision-edge} 0     {first_sense+ 7*decision+edge} {vdd}
+ {first_sense+ 8*decision-edge} {vdd} {first_sense+ 8*decision+edge} 0
+ {first_sense+ 9*decision-edge} 0     {first_sense+ 9*decision+edge} {vdd}
+ {first_sense+10*decision-edge} {vdd} {first_sense+10*decision+edge} 0
+ {first_sense+15*decision-edge} 0     {first_sense+15*decision+edge} {vdd}
+ {first_sense+20*decision-edge} {vdd} {first_sense+20*decision+edge} 0
+ {first_sense+21*decision-edge} 0     {first_sense+21*decision+edge} {vdd}
+ {first_sense+27*decision-edge} {vdd} {first_sense+27*decision+edge} 0
+ {first_sense+28*decision-edge} 0     {first_sense+28*decision+edge} {vdd}
+ {first_sense+29*decision-edge} {vdd} {first_sense+29*decision+edge} 0
+ {first_sense+32*decision-edge} 0     {first_sense+32*decision+edge} {vdd}
+ {first_sense+33*decision-edge} {vdd} {first_sense+33*decision+edge} 0
+ {first_sense+34*decision-edge} 0     {first_sense+34*decision+edge} {vdd})
rcompare compare_source cmp 1k
ccompare cmp vss 5f $ wire

* ------------------------------------------------------------------------------
* Trim search model
* ------------------------------------------------------------------------------

.model input_bridge   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model control_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* signoff replaces $ROOT by the project's root, so the run folder finds the library
.model trim_search d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"

abridge [clk rst_n cmp] [d_clk d_rst_n d_cmp] input_bridge

* Outputs follow the packed vectors, most significant bit first
acosim [d_clk d_rst_n d_cmp]
+ [d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28
+ d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21
+ d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14
+ d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel7 d_sel6 d_sel5
+ d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_store d_sense d_en d_cal d_done]
+ trim_search

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------

.subckt control_line vdd vss digital out
abridge [digital] [bridged] control_bridge
xbuffer vdd vss bridged out control_buffer
cload   out vss 20f
xgate   vss out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate of the next stage
.ends control_line

x_trim34 vdd vss d_trim34       trim34 control_line
x_trim33 vdd vss d_trim33       trim33 control_line
x_trim32 vdd vss d_trim32       trim32 control_line
x_trim31 vdd vss d_trim31       trim31 control_line
x_trim30 vdd vss d_trim30       trim30 control_line
x_trim29 vdd vss d_trim29       trim29 control_line
x_trim28 vdd vss d_trim28       trim28 control_line
x_trim27 vdd vss d_trim27       trim27 control_line
x_trim26 vdd vss d_trim26       trim26 control_line
x_trim25 vdd vss d_trim25       trim25 control_line
x_trim24 vdd vss d_trim24       trim24 control_line
x_trim23 vdd vss d_trim23       trim23 control_line
x_trim22 vdd vss d_trim22       trim22 control_line
x_trim21 vdd vss d_trim21       trim21 control_line
x_trim20 vdd vss d_trim20       trim20 control_line
x_trim19 vdd vss d_trim19       trim19 control_line
x_trim18 vdd vss d_trim18       trim18 control_line
x_trim17 vdd vss d_trim17       trim17 control_line
x_trim16 vdd vss d_trim16       trim16 control_line
x_trim15 vdd vss d_trim15       trim15 control_line
x_trim14 vdd vss d_trim14       trim14 control_line
x_trim13 vdd vss d_trim13       trim13 control_line
x_trim12 vdd vss d_trim12       trim12 control_line
x_trim11 vdd vss d_trim11       trim11 control_line
x_trim10 vdd vss d_trim10       trim10 control_line
x_trim9  vdd vss d_trim9        trim9  control_line
x_trim8  vdd vss d_trim8        trim8  control_line
x_trim7  vdd vss d_trim7        trim7  control_line
x_trim6  vdd vss d_trim6        trim6  control_line
x_trim5  vdd vss d_trim5        trim5  control_line
x_trim4  vdd vss d_trim4        trim4  control_line
x_trim3  vdd vss d_trim3        trim3  control_line
x_trim2  vdd vss d_trim2        trim2  control_line
x_trim1  vdd vss d_trim1        trim1  control_line
x_trim0  vdd vss d_trim0        trim0  control_line
x_sel7   vdd vss d_sel7         sel7   control_line
x_sel6   vdd vss d_sel6         sel6   control_line
x_sel5   vdd vss d_sel5         sel5   control_line
x_sel4   vdd vss d_sel4         sel4   control_line
x_sel3   vdd vss d_sel3         sel3   control_line
x_sel2   vdd vss d_sel2         sel2   control_line
x_sel1   vdd vss d_sel1         sel1   control_line
x_sel0   vdd vss d_sel0         sel0   control_line
x_store  vdd vss d_store        store  control_line
x_sense  vdd vss d_sense        sense  control_line
x_en     vdd vss d_en           en     control_line
x_cal    vdd vss d_cal          cal    control_line
x_done   vdd vss d_done         done   control_line

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.tran 100n {stop}

.control
run

let half = v(vdd)[0] / 2
let last = length(time) - 1

* Sense phases seen on the buffered line
let high      = v(sense) gt half
let rising    = high[1,last] - high[0,last-1]
let decisions = mean(rising gt 0.5) * last
print decisions

* Cycles from the reset release to done: two to synchronise, one to start, 350 to search
meas tran release_time when v(rst_n)=$&half rise=1
meas tran done_time    when v(done)=$&half  rise=1
let done_cycle = floor((done_time - release_time) / 1953n) + 1
print done_cycle

let final_code_0 = 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half) + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + 1*(v(trim0)[last] gt half)
let final_code_1 = 16*(v(trim9)[last] gt half) + 8*(v(trim8)[last] gt half) + 4*(v(trim7)[last] gt half) + 2*(v(trim6)[last] gt half) + 1*(v(trim5)[last] gt half)
let final_code_2 = 16*(v(trim14)[last] gt half) + 8*(v(trim13)[last] gt half) + 4*(v(trim12)[last] gt half) + 2*(v(trim11)[last] gt half) + 1*(v(trim10)[last] gt half)
let final_code_3 = 16*(v(trim19)[last] gt half) + 8*(v(trim18)[last] gt half) + 4*(v(trim17)[last] gt half) + 2*(v(trim16)[last] gt half) + 1*(v(trim15)[last] gt half)
let final_code_4 = 16*(v(trim24)[last] gt half) + 8*(v(trim23)[last] gt half) + 4*(v(trim22)[last] gt half) + 2*(v(trim21)[last] gt half) + 1*(v(trim20)[last] gt half)
let final_code_5 = 16*(v(trim29)[last] gt half) + 8*(v(trim28)[last] gt half) + 4*(v(trim27)[last] gt half) + 2*(v(trim26)[last] gt half) + 1*(v(trim25)[last] gt half)
let final_code_6 = 16*(v(trim34)[last] gt half) + 8*(v(trim33)[last] gt half) + 4*(v(trim32)[last] gt half) + 2*(v(trim31)[last] gt half) + 1*(v(trim30)[last] gt half)
print final_code_0 final_code_1 final_code_2 final_code_3 final_code_4 final_code_5 final_code_6

let expected   = vector(7)
let expected[0] = 21
let expected[1] = 10
let expected[2] = 31
let expected[3] = 0
let expected[4] = 16
let expected[5] = 5
let expected[6] = 26
let found      = vector(7)
let found[0] = final_code_0
let found[1] = final_code_1
let found[2] = final_code_2
let found[3] = final_code_3
let found[4] = final_code_4
let found[5] = final_code_5
let found[6] = final_code_6
let code_errors = mean(abs(found - expected) gt 0.5) * 7
print code_errors

* First decision: store opens, then the bus swaps at the falling edge half a cycle later
meas tran store_open    when v(store)=$&half fall=1
meas tran reference_off when v(sel7)=$&half  fall=1
meas tran cell_on       when v(sel0)=$&half  rise=1
let store_to_swap_ns = (reference_off - store_open) * 1e9
let swap_skew_ns     = (cell_on - reference_off) * 1e9
print store_to_swap_ns swap_skew_ns

* cal falls after the falling clock edge that follows done
meas tran clock_fall when v(clk)=$&half fall=1 from=$&done_time
meas tran cal_fall   when v(cal)=$&half fall=1
let cal_after_clock_fall_ns = (cal_fall - clock_fall) * 1e9
let cal_after_done_ns       = (cal_fall - done_time) * 1e9
print cal_after_clock_fall_ns cal_after_done_ns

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
