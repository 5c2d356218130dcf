JUJAC slow ramp, whole modulator at mid-scale trim
* ==============================================================================
* ramp.sp    Slow ramp over eight 128-cycle windows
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
* Give each 5 ns edge a timepoint every 0.5 ns through its middle, where the
* flash buffer switches. At the solver's own 1 ns steps there, idle flash
* latches flipped at the falling edge (doc/failures.md, section 2).
vclk       clk_src  0      pwl(0n 0 1n {0.2*vdd} 1.5n {0.3*vdd} 2n {0.4*vdd} 2.5n {0.5*vdd} 3n {0.6*vdd} 3.5n {0.7*vdd} 4n {0.8*vdd} 5n {vdd}
+                             976.56n {vdd} 977.56n {0.8*vdd} 978.06n {0.7*vdd} 978.56n {0.6*vdd} 979.06n {0.5*vdd} 979.56n {0.4*vdd} 980.06n {0.3*vdd} 980.56n {0.2*vdd} 981.56n 0 1953.125n 0) r=0
rclk       clk_src  clk    1k

* cal released at the falling edge of cycle 4
vcal       cal_src  0      pwl(0 {vdd} 8.7890u {vdd} 8.7940u 0)
rcal       cal_src  cal    1k

* ------------------------------------------------------------------------------
* Photodiodes
* ------------------------------------------------------------------------------
* An 8-cycle ramp to -1.75 uA and 16 cycles of settling lead into the slow ramp
ipd_p      inp      0      pwl(0 1u 15.625u 1u 31.25u 0.125u 62.5u 0.125u 1062.5u 1.875u)
ipd_n      inn      0      pwl(0 1u 15.625u 1u 31.25u 1.875u 62.5u 1.875u 1062.5u 0.125u)
cpd_p      inp      0      10p
cpd_n      inn      0      10p
rpd_p      inp      0      100meg
rpd_n      inn      0      100meg

* input monitor for the measurement, 1 V a uA, not connected to the circuit
vmonitor   monitor  0      pwl(0 0 15.625u 0 31.25u -1.75 62.5u -1.75 1062.5u 1.75)

* ------------------------------------------------------------------------------
* Modulator at mid-scale trim
* ------------------------------------------------------------------------------
xcore      vdd 0 iref inp inn clk cal 0 0 0 cmp
+ q0 q1 q2 q3 q4 q5 q6
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0
+ jujac_core
ccmp       cmp      0      5f

* KLU solves the whole modulator 1.5 times faster than Sparse, with the same
* timepoints and iterations (60 us profile at tt)
.option klu

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(monitor)

* Bound the step at 50 ns. Unbounded, trap grows it to the print step and the
* flash latches codes that are not thermometer codes; at 100 ns its ringing
* still flipped latches between clock edges in 1 to 4 of 760 dc cycles at tt.
tran 244.140625n 1062.5u 0 50n

* Latch outputs at their own timepoints, for the end-of-cycle read and the
* time of every change
set wr_singlescale
set wr_vecnames
wrdata ramp_latch.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
unset wr_singlescale
unset wr_vecnames

* Input monitor, 8 samples a cycle
linearize v(monitor)
wrdata ramp_samples.txt v(monitor)

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
