* ==============================================================================
* trim_comparator.spice    stub, not designed yet
* ==============================================================================
.subckt trim_comparator vdd vss cal_bus en store sense clk cmp
.ends trim_comparator
