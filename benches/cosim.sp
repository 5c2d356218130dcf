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
.param first_sense = {22.5*period}
.param stop        = {368*period}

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

* Release between clock edges, so the first store starts at the fifth edge and
* holds ten cycles longer than the others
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
* Trim search and control lines
* ------------------------------------------------------------------------------

.include benches/trim_search.sp

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* bound the step, or trap lets it grow between control edges
.tran 100n {stop} 0 100n

.control
run

let half = v(vdd)[0] / 2
let last = length(time) - 1

* Sense phases seen on the buffered line
let high      = v(sense) gt half
let rising    = high[1,last] - high[0,last-1]
let decisions = mean(rising gt 0.5) * last
print decisions

* Cycles from the reset release to done: two to synchronise, one to start, ten
* more of the first store, 350 to search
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

* CPU time of the process
source benches/cpu_time.sp
.endc

.end
