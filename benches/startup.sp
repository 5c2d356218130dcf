JUJAC start-up, supply ramp, calibration and hand-over
* ==============================================================================
* startup.sp    Power-up, trim search and first window at zero input
* ==============================================================================
.include cells/jujac_core.spice
.include cells/flash.spice
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Supply ramp, reference and clock
* ------------------------------------------------------------------------------
vdd        vdd      0      pwl(0 0 10u {vdd})
* the reference source powers up with the rail, as an on-chip one would
iref       vdd      iref   pwl(0 0 10u 1u)
rref       iref     0      1g
cref       iref     0      1p
* Give each 5 ns edge a timepoint every 0.5 ns through its middle, where the
* flash buffer switches. At the solver's own 1 ns steps there, idle flash
* latches flipped at the falling edge (doc/failures.md, section 2).
vclk       clk_src  0      pwl(0n 0 1n {0.2*vdd} 1.5n {0.3*vdd} 2n {0.4*vdd} 2.5n {0.5*vdd} 3n {0.6*vdd} 3.5n {0.7*vdd} 4n {0.8*vdd} 5n {vdd}
+                             976.56n {vdd} 977.56n {0.8*vdd} 978.06n {0.7*vdd} 978.56n {0.6*vdd} 979.06n {0.5*vdd} 979.56n {0.4*vdd} 980.06n {0.3*vdd} 980.56n {0.2*vdd} 981.56n 0 1953.125n 0) r=0
rclk       clk_src  clk    1k
cclk       clk      0      10f   $ wire

* hold reset 31.5 us past the supply ramp, once the ntrim boost has settled,
* and release it between edges
vreset     rst_src  0      pwl(0 0 41.50u 0 41.51u {vdd})
rreset     rst_src  rst_n  1k
creset     rst_n    0      10f   $ wire

* ------------------------------------------------------------------------------
* Photodiodes at zero input
* ------------------------------------------------------------------------------
ipd_p      inp      0      1u
ipd_n      inn      0      1u
cpd_p      inp      0      10p
cpd_n      inn      0      10p
rpd_p      inp      0      100meg
rpd_n      inn      0      100meg

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
xcore      vdd 0 iref inp inn clk cal en store sense cmp
+ q0 q1 q2 q3 q4 q5 q6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17
+ trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26
+ trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ jujac_core

* ------------------------------------------------------------------------------
* Trim search and control lines
* ------------------------------------------------------------------------------
.include benches/trim_search.sp

* KLU solves the whole modulator 1.5 times faster than Sparse, with the same
* timepoints and iterations (60 us profile at tt)
.option klu

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(cal) v(done) v(inp) v(inn) v(xcore.a2p) v(xcore.a2n)

* Keep trtol at its default of 7, as in the dc bench. Any XSPICE device makes
* ngspice drop it to 1 for the whole circuit, which took a third more
* timepoints at every clock edge and left the cal bench's trim codes unchanged.
set xtrtol=7

* Bound the step at 50 ns. Unbounded, trap grows it to the print step and the
* flash latches codes that are not thermometer codes; at 100 ns its ringing
* still flipped latches between clock edges in 1 to 4 of 760 dc cycles at tt.
tran 244.140625n 1040u 0 50n
meas tran done_time   when v(done)=0.9 rise=1
meas tran cal_time    when v(cal)=0.9 fall=1
let done_late = done_time + 100n
let integ1_state = v(inp) - v(inn)
let integ2_state = v(xcore.a2p) - v(xcore.a2n)
meas tran integ1_at_done find integ1_state at=done_late
meas tran integ2_at_done find integ2_state at=done_late
let integ1_state_mv = 1000*integ1_at_done
let integ2_state_mv = 1000*integ2_at_done
echo "integ1_state_mv = $&integ1_state_mv"
echo "integ2_state_mv = $&integ2_state_mv"
* Latch outputs at their own timepoints, for the end-of-cycle read and the
* time of every change
set wr_singlescale
set wr_vecnames
wrdata startup_latch.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
unset wr_singlescale
unset wr_vecnames

* Calibration line, 8 samples a cycle
linearize v(cal)
wrdata startup_samples.txt v(cal)

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
