* ==============================================================================
* integ1.spice    stub, not designed yet
* ==============================================================================
.subckt integ1 vdd vss inp inn cal o2p o2n o1p o1n pbc
.ends integ1
