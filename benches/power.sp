JUJAC power, whole modulator at mid-scale trim
* ==============================================================================
* power.sp    Supply current after a supply ramp, zero input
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
vcal       cal_src  0      pwl(0 0 1u {vdd} 16.6015u {vdd} 16.6065u 0)
rcal       cal_src  cal    1k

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
save v(vdd) i(vdd)

* bound the step as in the dc bench, since the loop runs
tran 244.140625n 250u 0 50n
let supply_w = -i(vdd)*v(vdd)
meas tran supply_avg avg supply_w from=125u to=250u
let power_uw = supply_avg*1e6
echo "power_uw = $&power_uw"

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
