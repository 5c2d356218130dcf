* bias_gen
.subckt bias_gen vdd vss iref nb
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw     iref  vss   5f
.ends bias_gen
