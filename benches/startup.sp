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
vclk       clk_src  0      pulse(0 {vdd} 0 5n 5n 971.56n 1953.125n)
rclk       clk_src  clk    1k
cclk       clk      0      10f   $ wire

* hold reset 400 us, until the trim bias has settled after the supply ramp, and
* release it between edges
vreset     rst_src  0      pwl(0 0 400.88u 0 400.89u {vdd})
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
* Trim search
* ------------------------------------------------------------------------------
.model input_bridge   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model control_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n

* signoff replaces $ROOT by the project's root, so the run folder finds the library
.model trim_search d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"

abridge    [clk rst_n cmp] [d_clk d_rst_n d_cmp] input_bridge
acosim     [d_clk d_rst_n d_cmp]
+ [d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19
+ d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11
+ d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3
+ d_trim2 d_trim1 d_trim0 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3
+ d_sel2 d_sel1 d_sel0 d_store d_sense d_en d_cal d_done]
+ trim_search

.subckt control_line vdd vss digital out
abridge    [digital] [bridged] control_bridge
xbuffer    vdd vss bridged out control_buffer
cload      out vss 10f   $ wire
.ends control_line

x_trim34  vdd 0 d_trim34  trim34  control_line
x_trim33  vdd 0 d_trim33  trim33  control_line
x_trim32  vdd 0 d_trim32  trim32  control_line
x_trim31  vdd 0 d_trim31  trim31  control_line
x_trim30  vdd 0 d_trim30  trim30  control_line
x_trim29  vdd 0 d_trim29  trim29  control_line
x_trim28  vdd 0 d_trim28  trim28  control_line
x_trim27  vdd 0 d_trim27  trim27  control_line
x_trim26  vdd 0 d_trim26  trim26  control_line
x_trim25  vdd 0 d_trim25  trim25  control_line
x_trim24  vdd 0 d_trim24  trim24  control_line
x_trim23  vdd 0 d_trim23  trim23  control_line
x_trim22  vdd 0 d_trim22  trim22  control_line
x_trim21  vdd 0 d_trim21  trim21  control_line
x_trim20  vdd 0 d_trim20  trim20  control_line
x_trim19  vdd 0 d_trim19  trim19  control_line
x_trim18  vdd 0 d_trim18  trim18  control_line
x_trim17  vdd 0 d_trim17  trim17  control_line
x_trim16  vdd 0 d_trim16  trim16  control_line
x_trim15  vdd 0 d_trim15  trim15  control_line
x_trim14  vdd 0 d_trim14  trim14  control_line
x_trim13  vdd 0 d_trim13  trim13  control_line
x_trim12  vdd 0 d_trim12  trim12  control_line
x_trim11  vdd 0 d_trim11  trim11  control_line
x_trim10  vdd 0 d_trim10  trim10  control_line
x_trim9   vdd 0 d_trim9   trim9   control_line
x_trim8   vdd 0 d_trim8   trim8   control_line
x_trim7   vdd 0 d_trim7   trim7   control_line
x_trim6   vdd 0 d_trim6   trim6   control_line
x_trim5   vdd 0 d_trim5   trim5   control_line
x_trim4   vdd 0 d_trim4   trim4   control_line
x_trim3   vdd 0 d_trim3   trim3   control_line
x_trim2   vdd 0 d_trim2   trim2   control_line
x_trim1   vdd 0 d_trim1   trim1   control_line
x_trim0   vdd 0 d_trim0   trim0   control_line
x_sel7    vdd 0 d_sel7    sel7    control_line
x_sel6    vdd 0 d_sel6    sel6    control_line
x_sel5    vdd 0 d_sel5    sel5    control_line
x_sel4    vdd 0 d_sel4    sel4    control_line
x_sel3    vdd 0 d_sel3    sel3    control_line
x_sel2    vdd 0 d_sel2    sel2    control_line
x_sel1    vdd 0 d_sel1    sel1    control_line
x_sel0    vdd 0 d_sel0    sel0    control_line
x_store   vdd 0 d_store   store   control_line
x_sense   vdd 0 d_sense   sense   control_line
x_en      vdd 0 d_en      en      control_line
x_cal     vdd 0 d_cal     cal     control_line
x_done    vdd 0 d_done    done    control_line

.control
tran 244.140625n 1382u
* CPU time of the analysis, read back from rusage
rusage time > rusage.txt
fopen usage rusage.txt
fread line $usage length
fclose $usage
strstr offset "$line" "="
let offset = $offset + 1
strslice seconds "$line" $&offset 40
echo cpu_seconds = $seconds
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
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(cal)
wrdata startup_samples.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(cal)
.endc
.end
