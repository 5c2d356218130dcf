* ==============================================================================
* detector.spice    Current threshold detector with class-AB input hold
* ==============================================================================
.subckt detector vdd vss in out nb pb

* ------------------------------------------------------------------------------
* Input amplifier
* ------------------------------------------------------------------------------
xamp      gate  in    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the trip at vdd less Vsg, small gate load on in
xamp_load gate  nb    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 120 nA from nb, a tenth of the 1 uA mirror by W/L

* ------------------------------------------------------------------------------
* Complementary followers
* ------------------------------------------------------------------------------
xsource   vdd   gate  in    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt so gate stays below vdd at ss_cold, narrow for a light gate node
xsink     vss   gate  in    in    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ own well at source, lvt for ss_cold, L 1 keeps it off at ff_hot

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------
xstarve_p top   pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt      w=0.8  l=4    ad=0.232  as=0.232  pd=2.18 ps=2.18  $ about 400 nA ceiling on pull-up, narrow pfet
xinv_p    mid   gate  top   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of xamp, trips with gate near in
xinv_n    mid   gate  foot  vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on gate
xstarve_n foot  nb    tail  vss   sky130_fd_pr__nfet_01v8      w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 60 nA with xstarve_n2, below xstarve_p so gate sets the decision
xstarve_n2 tail nb    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series half of the 60 nA sink

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
xout_p    out   mid   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the latch input
xout_n    out   mid   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_in     in    vss   3f    $ wire
cw_gate   gate  vss   2f    $ wire
cw_top    top   vss   1f    $ wire
cw_mid    mid   vss   1f    $ wire
cw_foot   foot  vss   1f    $ wire
cw_tail   tail  vss   1f    $ wire
cw_out    out   vss   2f    $ wire
.ends detector
