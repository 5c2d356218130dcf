* ==============================================================================
* d2s.spice    stub, not designed yet
* ==============================================================================
.subckt d2s vdd vss i1p i1n i2p i2n iq0 iq1 iq2 iq3 iq4 iq5 iq6 nb nbc pb pbc
.ends d2s
