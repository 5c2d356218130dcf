* ==============================================================================
* jujac_core.spice    Whole modulator, analog blocks and calibration ports
* ==============================================================================
* The trim search stays outside, so benches at mid-scale trim tie its ports.

.subckt jujac_core vdd vss iref inp inn clk cal en store sense cmp
+ q0 q1 q2 q3 q4 q5 q6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias        vdd vss iref nb nbc pb pbc iu_feed  bias_gen

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
xinteg1      vdd vss inp inn cal a2p a2n sum_p sum_n pbc  integ1
xinteg2      vdd vss a2p a2n cal sum_n sum_p nbc pb pbc  integ2

* sum_p takes integ1's o1p and integ2's o2n, so y rises with both states
xd2s         vdd vss sum_p sum_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 nbc pb pbc  d2s

* ------------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------------
xflash       vdd vss iq0 iq1 iq2 iq3 iq4 iq5 iq6 clk cal
+ q0 q1 q2 q3 q4 q5 q6 qb0
+ qb1 qb2 qb3 qb4 qb5 qb6
+ nb pb pbc  flash

* ------------------------------------------------------------------------------
* Feedback units
* ------------------------------------------------------------------------------
* A high q sinks from inn, so the mean code rises with the input
xunits       vdd vss q0 q1 q2 q3 q4 q5 q6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ inn inp cal_bus iu_feed cal en  unit_array

* ------------------------------------------------------------------------------
* Trim comparator
* ------------------------------------------------------------------------------
xcopier      vdd vss cal_bus en store sense clk cmp pb  trim_comparator

.ends jujac_core
