* ==============================================================================
* d2s.spice    Differential-to-single converter and quantizer feeds
* ==============================================================================
* Each output sinks 1 uA + y, where y is the current into sum_p less that into sum_n

.subckt d2s vdd vss sum_p sum_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 nbc pb pbc

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------
* Offset each node by 1 uA, because integ2 sinks more than integ1 sources
XMbias_n      bias_nm   pb    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA
XMbias_nc     sum_n     pbc   bias_nm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
XMbias_p      bias_pm   pb    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA
XMbias_pc     sum_p     pbc   bias_pm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
XMdiode_n     diode_nm  sum_n vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NMOS
XMdiode_nc    sum_n     nbc   diode_nm  vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide-swing cascode
XMdiode_p     diode_pm  sum_p vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NMOS
XMdiode_pc    sum_p     nbc   diode_pm  vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide-swing cascode

* ------------------------------------------------------------------------------
* Difference
* ------------------------------------------------------------------------------
XMcopy_p      copy_pm   sum_p vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMcopy_pc     flip      nbc   copy_pm   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMflip        flip_m    flip  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit PMOS
XMflip_c      flip      pbc   flip_m    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide-swing cascode
XMflip_out    flip_om   flip  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1
XMflip_outc   single    pbc   flip_om   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
XMcopy_n      copy_nm   sum_n vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMcopy_nc     single    nbc   copy_nm   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMmid         mid_m     pb    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA mid-scale
XMmid_c       single    pbc   mid_m     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
XMsingle      single_m  single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries 1 uA + y
XMsingle_c    single    nbc   single_m  vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide-swing cascode

* ------------------------------------------------------------------------------
* Quantizer feeds
* ------------------------------------------------------------------------------
XMfeed0       feed0_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed0_c     iq0       nbc   feed0_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMfeed1       feed1_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed1_c     iq1       nbc   feed1_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMfeed2       feed2_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed2_c     iq2       nbc   feed2_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMfeed3       feed3_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed3_c     iq3       nbc   feed3_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMfeed4       feed4_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed4_c     iq4       nbc   feed4_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMfeed5       feed5_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed5_c     iq5       nbc   feed5_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode
XMfeed6       feed6_m   single vss      vss  sky130_fd_pr__nfet_01v8      w=1  l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
XMfeed6_c     iq6       nbc   feed6_m   vss  sky130_fd_pr__nfet_01v8      w=1  l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_sum_n      sum_n     vss   10f   $ wire
Cw_sum_p      sum_p     vss   10f   $ wire
Cw_flip       flip      vss   5f    $ wire
Cw_single     single    vss   30f   $ wire, seven gates
Cw_iq0        iq0       vss   5f    $ wire
Cw_iq1        iq1       vss   5f    $ wire
Cw_iq2        iq2       vss   5f    $ wire
Cw_iq3        iq3       vss   5f    $ wire
Cw_iq4        iq4       vss   5f    $ wire
Cw_iq5        iq5       vss   5f    $ wire
Cw_iq6        iq6       vss   5f    $ wire

.ends d2s
