* ==============================================================================
* detector.spice    stub, not designed yet
* ==============================================================================
.subckt detector vdd vss in out
.ends detector
