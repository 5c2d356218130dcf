* ==============================================================================
* integ2.spice    stub, not designed yet
* ==============================================================================
.subckt integ2 vdd vss inp inn cal o2p o2n nbc
.ends integ2
