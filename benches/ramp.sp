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
vclk       clk_src  0      pulse(0 {vdd} 0 5n 5n 971.56n 1953.125n)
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
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(monitor)
wrdata ramp_samples.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(monitor)

* CPU time of the analysis
rusage time > rusage.txt
source benches/cpu_time.sp
.endc
.end
