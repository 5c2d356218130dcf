* ==============================================================================
* bias_gen.spice    Wide-swing cascode bias from the 1 uA reference
* ==============================================================================
* nb   gate of an nfet_01v8     w=1 l=4 carrying 1 uA, cascode nfet     w=1 l=1 at nbc
* pb   gate of a  pfet_01v8_lvt w=4 l=4 carrying 1 uA, cascode pfet_lvt w=4 l=1 at pbc

.subckt bias_gen vdd vss iref nb nbc pb pbc iu_feed

* ------------------------------------------------------------------------------
* NMOS reference
* ------------------------------------------------------------------------------
* Keep the reference and its copy large. Every unit current follows their
* flicker, and at 4 um2 they gave three quarters of the input noise.
XMref      ref_mid  nb   vss      vss  sky130_fd_pr__nfet_01v8      w=4    l=16  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ W/L 1/4 of the L 4 mirrors, 16 times the area for flicker
XMref_c    iref     nbc  ref_mid  vss  sky130_fd_pr__nfet_01v8      w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode, same density
XRstrap    iref     nb   vss      sky130_fd_pr__res_high_po     w=0.35 l=10                                    $ gate strap, carries no DC

* ------------------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------------------
XMnbc_s    nbc_src  pb   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 uA feed
XMnbc_sc   nbc      pbc  nbc_src  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ cascode
XMnbc      nbc      nbc  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5  l=8   ad=0.145 as=0.145 pd=1.58  ps=1.58   $ W/L 1/16 puts mirror Vds near 0.25 V

* ------------------------------------------------------------------------------
* PMOS reference
* ------------------------------------------------------------------------------
XMpsink    pr_low   nb   vss      vss  sky130_fd_pr__nfet_01v8      w=4    l=16  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ exact copy of the reference, so pb carries iref
XMpsink_c  pb       nbc  pr_low   vss  sky130_fd_pr__nfet_01v8      w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode
XMpref     pr_mid   pb   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ L 4 sets every PMOS mirror
XMpref_c   pb       pbc  pr_mid   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ cascode, wide-swing diode

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
XMpbc_s    pbc_low  nb   vss      vss  sky130_fd_pr__nfet_01v8      w=4    l=16  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 uA sink, drawn as the reference so pbc keeps its level
XMpbc_sc   pbc      nbc  pbc_low  vss  sky130_fd_pr__nfet_01v8      w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ cascode
XMpbc      pbc      pbc  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58   $ W/L 1/8 puts mirror Vsd near 0.25 V

* ------------------------------------------------------------------------------
* Unit array feed
* ------------------------------------------------------------------------------
XMfeed     feed_mid pb   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1 uA, sets Iu
XMfeed_c   iu_feed  pbc  feed_mid vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ cascode

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With nbc low and pbc high every cascode is off and no branch conducts,
* whatever pb does. Kick pbc low as well as pb until nbc rises, so the PMOS
* cascode feeding nbc opens and the pair leaves the zero-current state. Once
* nbc is near 1 V the pull-down holds su within 0.5 mV of vss at every corner.
XMsu_up    su       nbc  vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=8   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, regular Vt
XMsu_dn    su       nbc  vss      vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ strong, low trip point
XMsu_kick  pb       su   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kick current
XMsu_pbc   pbc      su   vss      vss  sky130_fd_pr__nfet_01v8      w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ opens the PMOS cascodes

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_iref    iref     vss  10f   $ wire
Cw_nb      nb       vss  20f   $ wire
Cw_nbc     nbc      vss  20f   $ wire
Cw_pb      pb       vss  20f   $ wire
Cw_pbc     pbc      vss  20f   $ wire
Cw_feed    iu_feed  vss  10f   $ wire
Cw_su      su       vss  1f    $ wire

.ends bias_gen
