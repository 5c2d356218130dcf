* ==============================================================================
* latch.spice    stub, not designed yet
* ==============================================================================
.subckt latch vdd vss d clk rst q qb
.ends latch
