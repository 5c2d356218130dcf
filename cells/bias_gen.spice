* ==============================================================================
* bias_gen.spice    stub, not designed yet
* ==============================================================================
.subckt bias_gen vdd vss iref nb nbc pb pbc iu_feed
.ends bias_gen
