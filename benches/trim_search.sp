* ==============================================================================
* trim_search.sp    Trim search in d_cosim and its control lines
* ==============================================================================

* ------------------------------------------------------------------------------
* Search logic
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

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------
* Drive each buffer through a source resistance, as the clock is. A bridge
* straight on a gate let the step size collapse at ss_cold during reset.
.subckt control_line vdd vss digital out
abridge    [digital] [bridged] control_bridge
rsource    bridged   driven    1k
xbuffer    vdd vss driven out  control_buffer
cload      out       vss       10f   $ wire
.ends control_line

x_trim34   vdd 0 d_trim34   trim34   control_line
x_trim33   vdd 0 d_trim33   trim33   control_line
x_trim32   vdd 0 d_trim32   trim32   control_line
x_trim31   vdd 0 d_trim31   trim31   control_line
x_trim30   vdd 0 d_trim30   trim30   control_line
x_trim29   vdd 0 d_trim29   trim29   control_line
x_trim28   vdd 0 d_trim28   trim28   control_line
x_trim27   vdd 0 d_trim27   trim27   control_line
x_trim26   vdd 0 d_trim26   trim26   control_line
x_trim25   vdd 0 d_trim25   trim25   control_line
x_trim24   vdd 0 d_trim24   trim24   control_line
x_trim23   vdd 0 d_trim23   trim23   control_line
x_trim22   vdd 0 d_trim22   trim22   control_line
x_trim21   vdd 0 d_trim21   trim21   control_line
x_trim20   vdd 0 d_trim20   trim20   control_line
x_trim19   vdd 0 d_trim19   trim19   control_line
x_trim18   vdd 0 d_trim18   trim18   control_line
x_trim17   vdd 0 d_trim17   trim17   control_line
x_trim16   vdd 0 d_trim16   trim16   control_line
x_trim15   vdd 0 d_trim15   trim15   control_line
x_trim14   vdd 0 d_trim14   trim14   control_line
x_trim13   vdd 0 d_trim13   trim13   control_line
x_trim12   vdd 0 d_trim12   trim12   control_line
x_trim11   vdd 0 d_trim11   trim11   control_line
x_trim10   vdd 0 d_trim10   trim10   control_line
x_trim9    vdd 0 d_trim9    trim9    control_line
x_trim8    vdd 0 d_trim8    trim8    control_line
x_trim7    vdd 0 d_trim7    trim7    control_line
x_trim6    vdd 0 d_trim6    trim6    control_line
x_trim5    vdd 0 d_trim5    trim5    control_line
x_trim4    vdd 0 d_trim4    trim4    control_line
x_trim3    vdd 0 d_trim3    trim3    control_line
x_trim2    vdd 0 d_trim2    trim2    control_line
x_trim1    vdd 0 d_trim1    trim1    control_line
x_trim0    vdd 0 d_trim0    trim0    control_line
x_sel7     vdd 0 d_sel7     sel7     control_line
x_sel6     vdd 0 d_sel6     sel6     control_line
x_sel5     vdd 0 d_sel5     sel5     control_line
x_sel4     vdd 0 d_sel4     sel4     control_line
x_sel3     vdd 0 d_sel3     sel3     control_line
x_sel2     vdd 0 d_sel2     sel2     control_line
x_sel1     vdd 0 d_sel1     sel1     control_line
x_sel0     vdd 0 d_sel0     sel0     control_line
x_store    vdd 0 d_store    store    control_line
x_sense    vdd 0 d_sense    sense    control_line
x_en       vdd 0 d_en       en       control_line
x_cal      vdd 0 d_cal      cal      control_line
x_done     vdd 0 d_done     done     control_line
