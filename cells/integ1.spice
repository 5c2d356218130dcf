* ==============================================================================
* integ1.spice    First integrator, cross-coupled PMOS cascode mirrors
* ==============================================================================
* Half-circuit capacitance is 2 x 4.4 pF floating MIM plus the 10 pF photodiode
* and about 3 pF of gates, so one unit (Iu T, 0.82 pC) is 25.6 mV differential.

.subckt integ1 vdd vss inp inn cal o2p o2n o1p o1n pbc

* ------------------------------------------------------------------------------
* Diode and cross-coupled sources
* ------------------------------------------------------------------------------
* Draw each cross device 57/56 as long as its diode, on a 0.35 um unit, so the
* cancellation stays 1/57 short (leak near 890 Hz) and three sigma of mismatch
* cannot overshoot it. Equal devices leaked at -50 Hz in an ss_cold sample.
XMdiode_p     diode_p   inp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=14.7 l=19.6  ad=4.263 as=4.263 pd=29.98 ps=29.98  $ 56 units, Vsg of the old 5/7, 288 um2 for match, lvt for headroom
XMdiode_pc    inp       pbc   diode_p   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide-swing cascode, W/L as before, 20 um2 for match
XMcross_p     cross_p   inn   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=14.7 l=19.95 ad=4.263 as=4.263 pd=29.98 ps=29.98  $ 57 units, gm 1/57 short of the diode
XMcross_pc    inp       pbc   cross_p   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as diode_pc
XMdiode_n     diode_n   inn   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=14.7 l=19.6  ad=4.263 as=4.263 pd=29.98 ps=29.98  $ as diode_p
XMdiode_nc    inn       pbc   diode_n   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as diode_pc
XMcross_n     cross_n   inp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=14.7 l=19.95 ad=4.263 as=4.263 pd=29.98 ps=29.98  $ as cross_p
XMcross_nc    inn       pbc   cross_n   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as diode_pc

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
* Two halves in opposite sense keep the plates' parasitics equal on both sides
XCint_a       inp       inn   sky130_fd_pr__cap_mim_m3_1  w=46.87 l=46.87                                               $ 4.4 pF, 5.5 pF less the larger gates' share
XCint_b       inn       inp   sky130_fd_pr__cap_mim_m3_1  w=46.87 l=46.87                                               $ 4.4 pF, 5.5 pF less the larger gates' share

* ------------------------------------------------------------------------------
* Outputs to d2s
* ------------------------------------------------------------------------------
XMout1_p      out1_pm   inp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.6  l=7  ad=0.754 as=0.754 pd=5.78 ps=5.78  $ gm 4.5 uS, a1 x 100 nA a unit
XMout1_pc     o1p       pbc   out1_pm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.6  l=1  ad=0.754 as=0.754 pd=5.78 ps=5.78  $ cascode
XMout1_n      out1_nm   inn   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.6  l=7  ad=0.754 as=0.754 pd=5.78 ps=5.78  $ as out1_p
XMout1_nc     o1n       pbc   out1_nm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.6  l=1  ad=0.754 as=0.754 pd=5.78 ps=5.78  $ cascode

* ------------------------------------------------------------------------------
* Outputs to integ2
* ------------------------------------------------------------------------------
XMout2_p      out2_pm   inp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.58 l=7  ad=0.168 as=0.168 pd=1.74 ps=1.74  $ gm 1 uS into integ2
XMout2_pc     o2p       pbc   out2_pm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.58 l=1  ad=0.168 as=0.168 pd=1.74 ps=1.74  $ cascode
XMout2_n      out2_nm   inn   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.58 l=7  ad=0.168 as=0.168 pd=1.74 ps=1.74  $ as out2_p
XMout2_nc     o2n       pbc   out2_nm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.58 l=1  ad=0.168 as=0.168 pd=1.74 ps=1.74  $ cascode

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
* Shorts the state while cal is high, so the open loop of calibration cannot wind it up
XMclamp_n     inp       cal   inn       vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16 as=1.16  pd=8.58 ps=8.58  $ 2 mV at 420 nA
XMclamp_p     inp       cal_b inn       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16 as=1.16  pd=8.58 ps=8.58  $ conducts at the 1 V node
XMcal_inv_p   cal_b     cal   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMcal_inv_n   cal_b     cal   vss       vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_inp        inp       vss   50f   $ wire, to the unit array
Cw_inn        inn       vss   50f   $ wire, to the unit array
Cw_o1p        o1p       vss   10f   $ wire
Cw_o1n        o1n       vss   10f   $ wire
Cw_o2p        o2p       vss   10f   $ wire
Cw_o2n        o2n       vss   10f   $ wire
Cw_cal_b      cal_b     vss   2f    $ wire
Cw_diode_p    diode_p   vss   1f    $ wire
Cw_diode_n    diode_n   vss   1f    $ wire
Cw_cross_p    cross_p   vss   1f    $ wire
Cw_cross_n    cross_n   vss   1f    $ wire
Cw_out1_pm    out1_pm   vss   1f    $ wire
Cw_out1_nm    out1_nm   vss   1f    $ wire
Cw_out2_pm    out2_pm   vss   1f    $ wire
Cw_out2_nm    out2_nm   vss   1f    $ wire

.ends integ1
