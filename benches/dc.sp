JUJAC dc levels, whole modulator at mid-scale trim
* ==============================================================================
* dc.sp    DC levels and full-scale step, whole modulator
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
* Each level is reached by an 8-cycle ramp, settled 8 cycles and held 128
ipd_p      inp      0      pwl(0u 1u 15.625u 1u 31.25u 0u 296.875u 0u 312.5u 0.25u 578.125u 0.25u 593.75u 1u 859.375u 1u 875u 1.75u 1140.625u 1.75u 1156.25u 2u 1421.875u 2u 1421.88u 0u 1484.375u 0u)
ipd_n      inn      0      pwl(0u 1u 15.625u 1u 31.25u 2u 296.875u 2u 312.5u 1.75u 578.125u 1.75u 593.75u 1u 859.375u 1u 875u 0.25u 1140.625u 0.25u 1156.25u 0u 1421.875u 0u 1421.88u 2u 1484.375u 2u)
cpd_p      inp      0      10p
cpd_n      inn      0      10p
rpd_p      inp      0      100meg
rpd_n      inn      0      100meg

* input monitor for the measurement, 1 V a uA, not connected to the circuit
vmonitor   monitor  0      pwl(0u 0 15.625u 0 31.25u -2 296.875u -2 312.5u -1.5 578.125u -1.5 593.75u 0 859.375u 0 875u 1.5 1140.625u 1.5 1156.25u 2 1421.875u 2 1421.88u -2 1484.375u -2)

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

* Bound the step at 12.5 ns. Unbounded, trap grows it to the print step and the
* flash latches codes that are not thermometer codes. At 50 ns one latch at tt
* was left half way between levels for 260 ns, and at 25 ns a shut slave took
* the other state of its loop one step after its master's new decision, once
* at tt and once at ff_hot (doc/failures.md, section 2).
tran 244.140625n 1484.375u 0 12.5n

* Latch outputs at their own timepoints, for the end-of-cycle read and the
* time of every change
set wr_singlescale
set wr_vecnames
wrdata dc_latch.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
unset wr_singlescale
unset wr_vecnames

* Input monitor, 8 samples a cycle
linearize v(monitor)
wrdata dc_samples.txt v(monitor)

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
