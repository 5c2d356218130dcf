* ==============================================================================
* control_buffer.spice    Rail-to-rail buffer for logic control lines
* ==============================================================================
.subckt control_buffer vdd vss in out

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------

xn_input  middle in     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the bridge lightly
xp_input  middle in     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for a mid-rail trip

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------

xn_output out    middle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 30 fF load in under 1 ns at ss
xp_output out    middle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for equal edges

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

c_in      in     vss 2f $ wire
c_middle  middle vss 1f $ wire
c_out     out    vss 3f $ wire

.ends control_buffer
