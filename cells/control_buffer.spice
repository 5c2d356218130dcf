* ==============================================================================
* control_buffer.spice    stub, not designed yet
* ==============================================================================
.subckt control_buffer vdd vss in out
.ends control_buffer
