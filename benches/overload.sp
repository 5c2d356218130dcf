JUJAC overload and recovery, whole modulator at mid-scale trim
* ==============================================================================
* overload.sp    Overload at +3.5 and -3.5 uA, then recovery
* ==============================================================================
.include cells/jujac_core.spice
.include cells/flash.spice
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Supply, reference and clock
* ------------------------------------------------------------------------------
vdd        vdd      0      {vdd}
iref       vdd      iref   1u
rref       iref     0      1g
cref       iref     0      1p
* Give each 5 ns edge a timepoint every 0.5 ns through its middle, as in the
* dc deck (doc/failures.md, section 2)
vclk       clk_src  0      pwl(0n 0 1n {0.2*vdd} 1.5n {0.3*vdd} 2n {0.4*vdd} 2.5n {0.5*vdd} 3n {0.6*vdd} 3.5n {0.7*vdd} 4n {0.8*vdd} 5n {vdd}
+                             976.56n {vdd} 977.56n {0.8*vdd} 978.06n {0.7*vdd} 978.56n {0.6*vdd} 979.06n {0.5*vdd} 979.56n {0.4*vdd} 980.06n {0.3*vdd} 980.56n {0.2*vdd} 981.56n 0 1953.125n 0) r=0
rclk       clk_src  clk    1k

* cal released at the falling edge of cycle 4
vcal       cal_src  0      pwl(0 {vdd} 8.7890u {vdd} 8.7940u 0)
rcal       cal_src  cal    1k

* ------------------------------------------------------------------------------
* Photodiodes
* ------------------------------------------------------------------------------
* Zero for 40 cycles, +3.5 uA for 100 us, -3.5 uA for 100 us, then zero for
* 160 cycles. Overload takes all the light on one side (3.5 and 0 uA), since a
* photodiode cannot source current.
ipd_p      inp      0      pwl(0u 1u 78.125u 1u 78.135u 3.5u 178.125u 3.5u 178.135u 0u 278.125u 0u 278.135u 1u 590.625u 1u)
ipd_n      inn      0      pwl(0u 1u 78.125u 1u 78.135u 0u 178.125u 0u 178.135u 3.5u 278.125u 3.5u 278.135u 1u 590.625u 1u)
cpd_p      inp      0      10p
cpd_n      inn      0      10p
rpd_p      inp      0      100meg
rpd_n      inn      0      100meg

* input monitor for the measurement, 1 V a uA, not connected to the circuit
vmonitor   monitor  0      pwl(0u 0 78.125u 0 78.135u 3.5 178.125u 3.5 178.135u -3.5 278.125u -3.5 278.135u 0 590.625u 0)

* ------------------------------------------------------------------------------
* Modulator at mid-scale trim
* ------------------------------------------------------------------------------
* Blocks in the order of the integ bench, so a seed draws the same mismatch
* for bias_gen, integ1 and integ2 in both decks
xcore      vdd 0 iref inp inn clk cal 0 0 0 cmp
+ q0 q1 q2 q3 q4 q5 q6
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0
+ jujac_core
ccmp       cmp      0      5f

.option klu

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(monitor) v(inp) v(inn) v(xcore.a2p) v(xcore.a2n)

* Bound the step at 12.5 ns, as in the dc deck. At 50 ns sample 2 at tt
* stopped on a latch output left between levels at cycle 209
tran 244.140625n 590.625u 0 12.5n

* Latch outputs at their own timepoints
set wr_singlescale
set wr_vecnames
wrdata overload_latch.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
unset wr_singlescale
unset wr_vecnames

* Input monitor and integrator states, 8 samples a cycle
linearize v(monitor) v(inp) v(inn) v(xcore.a2p) v(xcore.a2n)
wrdata overload_samples.txt v(monitor)
wrdata overload_states.txt v(inp)-v(inn) v(xcore.a2p)-v(xcore.a2n)

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
