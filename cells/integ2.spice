* ==============================================================================
* integ2.spice    Second integrator, cross-coupled NMOS cascode mirrors
* ==============================================================================
* Half-circuit capacitance is 2 x 1.71 pF floating MIM plus about 0.7 pF of
* gates, so one unit of x2 (50 nA T per unit of x1) is about 6 mV differential.

.subckt integ2 vdd vss inp inn cal o2p o2n nbc pb pbc

* ------------------------------------------------------------------------------
* Node bias
* ------------------------------------------------------------------------------
* Add 0.5 uA to each node so the mirrors run in strong inversion and stay
* linear over 30 units, which the 0.14 uA from integ1 alone would not allow
XMfeed_p      feed_pm   pb    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=4  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 0.5 uA
XMfeed_pc     inp       pbc   feed_pm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ cascode
XMfeed_n      feed_nm   pb    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=4  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 0.5 uA
XMfeed_nc     inn       pbc   feed_nm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ cascode

* ------------------------------------------------------------------------------
* Diode and cross-coupled sinks
* ------------------------------------------------------------------------------
* Draw each cross device 81/80 as long as its diode, on a 0.24 um unit, so the
* cancellation stays 1/81 short (leak near 770 Hz) and three sigma of mismatch
* cannot overshoot it. Equal devices leaked at -840 Hz in a tt sample.
XMdiode_p     diode_p   inp   vss       vss  sky130_fd_pr__nfet_01v8      w=1.12  l=19.2  ad=0.325 as=0.325 pd=2.82 ps=2.82  $ 80 units, Vgs of the old 0.5/8, 21.5 um2 for match
XMdiode_pc    inp       nbc   diode_p   vss  sky130_fd_pr__nfet_01v8      w=2     l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide-swing cascode, W/L as before, 8 um2 for match
XMcross_p     cross_p   inn   vss       vss  sky130_fd_pr__nfet_01v8      w=1.12  l=19.44 ad=0.325 as=0.325 pd=2.82 ps=2.82  $ 81 units, gm 1/81 short of the diode
XMcross_pc    inp       nbc   cross_p   vss  sky130_fd_pr__nfet_01v8      w=2     l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as diode_pc
XMdiode_n     diode_n   inn   vss       vss  sky130_fd_pr__nfet_01v8      w=1.12  l=19.2  ad=0.325 as=0.325 pd=2.82 ps=2.82  $ as diode_p
XMdiode_nc    inn       nbc   diode_n   vss  sky130_fd_pr__nfet_01v8      w=2     l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as diode_pc
XMcross_n     cross_n   inp   vss       vss  sky130_fd_pr__nfet_01v8      w=1.12  l=19.44 ad=0.325 as=0.325 pd=2.82 ps=2.82  $ as cross_p
XMcross_nc    inn       nbc   cross_n   vss  sky130_fd_pr__nfet_01v8      w=2     l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as diode_pc

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
XCint_a       inp       inn   sky130_fd_pr__cap_mim_m3_1  w=29.22 l=29.22                                                $ 1.71 pF, 1.9 pF less the larger gates' share
XCint_b       inn       inp   sky130_fd_pr__cap_mim_m3_1  w=29.22 l=29.22                                                $ 1.71 pF, 1.9 pF less the larger gates' share

* ------------------------------------------------------------------------------
* Outputs to d2s
* ------------------------------------------------------------------------------
XMout_p       out_pm    inp   vss       vss  sky130_fd_pr__nfet_01v8      w=1.29  l=8  ad=0.374 as=0.374 pd=3.16 ps=3.16  $ gm 7.8 uS, a2 x 100 nA a unit
XMout_pc      o2p       nbc   out_pm    vss  sky130_fd_pr__nfet_01v8      w=1.29  l=1  ad=0.374 as=0.374 pd=3.16 ps=3.16  $ cascode
XMout_n       out_nm    inn   vss       vss  sky130_fd_pr__nfet_01v8      w=1.29  l=8  ad=0.374 as=0.374 pd=3.16 ps=3.16  $ as out_p
XMout_nc      o2n       nbc   out_nm    vss  sky130_fd_pr__nfet_01v8      w=1.29  l=1  ad=0.374 as=0.374 pd=3.16 ps=3.16  $ cascode

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
XMclamp_n     inp       cal   inn       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong at the 0.7 V node
XMclamp_p     inp       cal_b inn       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ complement
XMcal_inv_p   cal_b     cal   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMcal_inv_n   cal_b     cal   vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_inp        inp       vss   10f   $ wire
Cw_inn        inn       vss   10f   $ wire
Cw_o2p        o2p       vss   10f   $ wire
Cw_o2n        o2n       vss   10f   $ wire
Cw_cal_b      cal_b     vss   2f    $ wire
Cw_feed_pm    feed_pm   vss   1f    $ wire
Cw_feed_nm    feed_nm   vss   1f    $ wire
Cw_diode_p    diode_p   vss   1f    $ wire
Cw_diode_n    diode_n   vss   1f    $ wire
Cw_cross_p    cross_p   vss   1f    $ wire
Cw_cross_n    cross_n   vss   1f    $ wire
Cw_out_pm     out_pm    vss   1f    $ wire
Cw_out_nm     out_nm    vss   1f    $ wire

.ends integ2
