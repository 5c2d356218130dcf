Latch bench: one detector at the middle threshold and its latch
* ==============================================================================
* latch.sp    Detector and latch decision 250 ns after a 50 nA step
* ==============================================================================
.include cells/detector.spice
.include cells/latch.spice

.param period = 1953.125n
.param edge0  = 100n
.param step_a = {edge0 + 4*period - 250n}
.param step_b = {edge0 + 6*period - 250n}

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
xlatch    vdd vss det clk rst q qb            latch
cq        q       vss     20f   $ unit cell steering
cqb       qb      vss     20f   $ unit cell steering

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
vclk      clk_src vss     pulse(0 {vdd} {edge0} 5n 5n {period/2-5n} {period})
rclk      clk_src clk     1k
cw_clk    clk     vss     5f    $ wire
* release reset at the second falling edge
vrst      rst     vss     pwl(0 {vdd} {edge0+1.5*period} {vdd} {edge0+1.5*period+5n} 0)

.control
save vdd in det q qb clk i(vref) i(vsink)
* step times match step_a and step_b above
let step_a = 7662.5e-9
let step_b = 11568.75e-9
let stop   = step_b + 500e-9
let fire_a = step_a + 272.5e-9
let fire_b = step_b + 272.5e-9
let rest_a = step_a - 2e-9
let rest_b = step_b - 2e-9
* the edges before the steps must hold the opposite decisions
let hold_a = step_a - 1680.625e-9
let hold_b = step_b - 1680.625e-9
let edge_b = step_b + 252.5e-9
tran 0.5n $&stop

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
echo "rest_voltage_mv = $&rest"
echo "crossing_ns = $&cross"
echo "clock_to_q_ns = $&clock_q"
.endc
.end
