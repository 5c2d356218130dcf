Latch bench: one detector at the middle threshold and its latch
* ==============================================================================
* latch.sp    Detector and latch decision 250 ns after a 50 nA step
* ==============================================================================
.include cells/detector.spice
.include cells/clock_phases.spice
.include cells/latch.spice
.include cells/flash.spice

.param period = 1953.125n
.param edge0  = 100n
.param step_a = {edge0 + 4*period - 250n}
.param step_b = {edge0 + 6*period - 250n}
.param fall_a = {edge0 + 7.5*period + 2.5n}
.param fall_b = {edge0 + 8.5*period + 2.5n}
.param race_up   = {edge0 + 3*period + 300n}
.param race_down = {edge0 + 6*period + 300n}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd       vdd     0       {vdd}
vss       vss     0       0

iref      vdd     iref    1u
rref      iref    vss     1g
cref      iref    vss     1p
xbias     vdd vss iref nb nbc pb pbc feed  bias_gen
xfeed     feed    feed    vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feed load

* ------------------------------------------------------------------------------
* d2s output stage
* ------------------------------------------------------------------------------
* sink 0.8 to 1.2 uA ramp for the trip point, then the two steps
iy        vdd     ny      pwl(0 0.8u 1u 0.8u 5u 1.2u
+                             {step_a} 1.2u {step_a+5n} 0.95u
+                             {step_a+1u} 0.95u {step_a+1u+5n} 0.8u
+                             {step_b} 0.8u {step_b+5n} 1.05u)
xy_c      ny      nbc     ny_x    vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as d2s
xy_m      ny_x    ny      vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as d2s
xsink_c   in_s    nbc     sink_x  vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ d2s output cascode
xsink_m   sink_x  ny      vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ d2s output mirror
vsink     in      in_s    0
cw_ny     ny      vss     5f    $ wire
* ------------------------------------------------------------------------------
* Reference, as the flash's middle detector
* ------------------------------------------------------------------------------
xref      ref_x   pb    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1000 nA
xref_c    ref_o   pbc   ref_x   vdd   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
cw_ref_x  ref_x   vss     2f    $ wire
vref      ref_o   in      0

* ------------------------------------------------------------------------------
* Detector and latch
* ------------------------------------------------------------------------------
xdet      vdd vss in det nb pb                detector
xlatch    vdd vss det pm pmb ps psb rst q qb  latch
cq        q       vss     20f   $ unit cell steering
cqb       qb      vss     20f   $ unit cell steering

* ------------------------------------------------------------------------------
* Data at the falling edge
* ------------------------------------------------------------------------------
* Each latch sees its data rise at the falling clock edge of cycle 7 and fall at
* that of cycle 8, from 2 ns before the edge's midpoint to 2 ns after it. While
* both phases overlap, the new data must not reach q before the next rising edge.
vedge0    edge_src0 vss   pwl(0 0 {fall_a+-2n} 0 {fall_a+-2n+0.5n} {vdd} {fall_b+-2n} {vdd} {fall_b+-2n+0.5n} 0)
vedge1    edge_src1 vss   pwl(0 0 {fall_a+-1n} 0 {fall_a+-1n+0.5n} {vdd} {fall_b+-1n} {vdd} {fall_b+-1n+0.5n} 0)
vedge2    edge_src2 vss   pwl(0 0 {fall_a+0} 0 {fall_a+0+0.5n} {vdd} {fall_b+0} {vdd} {fall_b+0+0.5n} 0)
vedge3    edge_src3 vss   pwl(0 0 {fall_a+1n} 0 {fall_a+1n+0.5n} {vdd} {fall_b+1n} {vdd} {fall_b+1n+0.5n} 0)
vedge4    edge_src4 vss   pwl(0 0 {fall_a+2n} 0 {fall_a+2n+0.5n} {vdd} {fall_b+2n} {vdd} {fall_b+2n+0.5n} 0)
redge0    edge_src0 edge_d0 1k
redge1    edge_src1 edge_d1 1k
redge2    edge_src2 edge_d2 1k
redge3    edge_src3 edge_d3 1k
redge4    edge_src4 edge_d4 1k
cw_edge0  edge_d0  vss     2f    $ wire
cw_edge1  edge_d1  vss     2f    $ wire
cw_edge2  edge_d2  vss     2f    $ wire
cw_edge3  edge_d3  vss     2f    $ wire
cw_edge4  edge_d4  vss     2f    $ wire
xedge0    vdd vss edge_d0 pm pmb ps psb rst edge_q0 edge_qb0  latch
xedge1    vdd vss edge_d1 pm pmb ps psb rst edge_q1 edge_qb1  latch
xedge2    vdd vss edge_d2 pm pmb ps psb rst edge_q2 edge_qb2  latch
xedge3    vdd vss edge_d3 pm pmb ps psb rst edge_q3 edge_qb3  latch
xedge4    vdd vss edge_d4 pm pmb ps psb rst edge_q4 edge_qb4  latch
cedge0    edge_q0  vss     20f   $ unit cell steering
cedge1    edge_q1  vss     20f   $ unit cell steering
cedge2    edge_q2  vss     20f   $ unit cell steering
cedge3    edge_q3  vss     20f   $ unit cell steering
cedge4    edge_q4  vss     20f   $ unit cell steering
cedgeb0   edge_qb0 vss     20f   $ unit cell steering
cedgeb1   edge_qb1 vss     20f   $ unit cell steering
cedgeb2   edge_qb2 vss     20f   $ unit cell steering
cedgeb3   edge_qb3 vss     20f   $ unit cell steering
cedgeb4   edge_qb4 vss     20f   $ unit cell steering

* ------------------------------------------------------------------------------
* Decisions that change while the clock is high
* ------------------------------------------------------------------------------
* The whole flash, its clock buffer and seven latches, clocked as the modulator
* clocks it. Every detector input sinks the same current, stepped 300 ns after
* a rising edge from 700 to 1500 nA and back, so detectors 2 to 5 change their
* decision half a period before the falling edge, both ways. Each q must move
* only after the next rising edge.
irace0    in_race0 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
irace1    in_race1 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
irace2    in_race2 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
irace3    in_race3 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
irace4    in_race4 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
irace5    in_race5 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
irace6    in_race6 vss    pwl(0 700n {race_up} 700n {race_up+5n} 1500n {race_down} 1500n {race_down+5n} 700n)
xrace     vdd vss in_race0 in_race1 in_race2 in_race3 in_race4 in_race5 in_race6 clk_race rst
+         race_q0 race_q1 race_q2 race_q3 race_q4 race_q5 race_q6
+         race_qb0 race_qb1 race_qb2 race_qb3 race_qb4 race_qb5 race_qb6 nb pb pbc  flash
crace_q0  race_q0  vss    20f   $ unit cell steering
crace_q1  race_q1  vss    20f   $ unit cell steering
crace_q2  race_q2  vss    20f   $ unit cell steering
crace_q3  race_q3  vss    20f   $ unit cell steering
crace_q4  race_q4  vss    20f   $ unit cell steering
crace_q5  race_q5  vss    20f   $ unit cell steering
crace_q6  race_q6  vss    20f   $ unit cell steering
crace_qb0 race_qb0 vss    20f   $ unit cell steering
crace_qb1 race_qb1 vss    20f   $ unit cell steering
crace_qb2 race_qb2 vss    20f   $ unit cell steering
crace_qb3 race_qb3 vss    20f   $ unit cell steering
crace_qb4 race_qb4 vss    20f   $ unit cell steering
crace_qb5 race_qb5 vss    20f   $ unit cell steering
crace_qb6 race_qb6 vss    20f   $ unit cell steering

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
vclk      clk_src vss     pulse(0 {vdd} {edge0} 5n 5n {period/2-5n} {period})
rclk      clk_src clk     1k
cw_clk    clk     vss     5f    $ wire
* the lone latches' phases, from the flash's generator
xphases   vdd vss clk pm pmb ps psb  clock_phases

* the flash's own clock line, as the modulator drives it
rclk_race clk_src clk_race 1k
* release reset at the second falling edge
vrst      rst     vss     pwl(0 {vdd} {edge0+1.5*period} {vdd} {edge0+1.5*period+5n} 0)

.control
save vdd in det q qb clk i(vref) i(vsink) edge_q0 edge_q1 edge_q2 edge_q3 edge_q4
save race_q0 race_q1 race_q2 race_q3 race_q4 race_q5 race_q6
save race_qb0 race_qb1 race_qb2 race_qb3 race_qb4 race_qb5 race_qb6
* step times match step_a and step_b above
let step_a = 7662.5e-9
let step_b = 11568.75e-9
let fall_a = 100e-9 + 7.5*1953.125e-9 + 2.5e-9
let fall_b = 100e-9 + 8.5*1953.125e-9 + 2.5e-9
let stop   = fall_b + 1200e-9
let fire_a = step_a + 272.5e-9
let fire_b = step_b + 272.5e-9
let rest_a = step_a - 2e-9
let rest_b = step_b - 2e-9
* the edges before the steps must hold the opposite decisions
let hold_a = step_a - 1680.625e-9
let hold_b = step_b - 1680.625e-9
let edge_b = step_b + 252.5e-9
* bound the step, since the latch regenerates
tran 0.5n $&stop 0 0.5n

* a failed measure keeps its old value, so start each at one that fails
let vtrip    = 0
let tcross_a = 1
let tcross_b = 1
let tq_b     = 1
let supply = v(vdd)[0]
let half   = supply/2
meas tran vtrip    find v(in) when v(det)=$&half rise=1 td=500n
meas tran vrest_a  find v(in) at=$&rest_a
meas tran vrest_b  find v(in) at=$&rest_b
meas tran tcross_a when v(det)=$&half fall=1 td=$&step_a
meas tran tcross_b when v(det)=$&half rise=1 td=$&step_b
meas tran q_a      find v(q)  at=$&fire_a
meas tran qb_a     find v(qb) at=$&fire_a
meas tran q_b      find v(q)  at=$&fire_b
meas tran qb_b     find v(qb) at=$&fire_b
meas tran q_hold_a find v(q)  at=$&hold_a
meas tran q_hold_b find v(q)  at=$&hold_b
let q90 = 0.9*supply
meas tran tq_b     when v(q)=$&q90 rise=1 td=$&edge_b
let rest  = 1000*max(abs(vrest_a - vtrip), abs(vrest_b - vtrip))
let cross = 1e9*max(tcross_a - step_a, tcross_b - step_b)
let ok_a  = (q_a lt 0.1*supply) and (qb_a gt 0.9*supply)
let ok_b  = (q_b gt 0.9*supply) and (qb_b lt 0.1*supply)
let ok_h  = (q_hold_a gt 0.9*supply) and (q_hold_b lt 0.1*supply)
let good  = ok_a and ok_b and ok_h
let clock_q = 1e9*(tq_b - edge_b)
echo "correct = $&good"

* q holds through each falling edge and takes the data at the next rising edge
let before_a = fall_a - 20e-9
let after_a  = fall_a + 900e-9
let taken_a  = fall_a + 976.5625e-9 + 30e-9
let before_b = fall_b - 20e-9
let after_b  = fall_b + 900e-9
let taken_b  = fall_b + 976.5625e-9 + 30e-9
let edge_holds = 1
let glitch = 0
let n = 0
while n < 5
  meas tran edge_rise_most max v(edge_q$&n) from=$&before_a to=$&after_a
  meas tran edge_fall_least min v(edge_q$&n) from=$&before_b to=$&after_b
  let glitch = max(glitch, max(edge_rise_most, supply - edge_fall_least))
  meas tran edge_before find v(edge_q$&n) at=$&before_a
  meas tran edge_hold_a find v(edge_q$&n) at=$&after_a
  meas tran edge_take_a find v(edge_q$&n) at=$&taken_a
  meas tran edge_hold_b find v(edge_q$&n) at=$&after_b
  meas tran edge_take_b find v(edge_q$&n) at=$&taken_b
  let case_ok = (edge_before lt 0.1*supply) and (edge_hold_a lt 0.1*supply) and (edge_take_a gt 0.9*supply) and (edge_hold_b gt 0.9*supply) and (edge_take_b lt 0.1*supply)
  let edge_holds = edge_holds and case_ok
  let n = n + 1
end
let glitch_mv = 1000*glitch
echo "falling_edge_hold = $&edge_holds"
echo "falling_edge_glitch_mv = $&glitch_mv"
echo "rest_voltage_mv = $&rest"
echo "crossing_ns = $&cross"
echo "clock_to_q_ns = $&clock_q"

* every output of the flash at its own timepoints, for jujac.latch
wrdata race_samples.txt race_q0 race_q1 race_q2 race_q3 race_q4 race_q5 race_q6 race_qb0 race_qb1 race_qb2 race_qb3 race_qb4 race_qb5 race_qb6

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
