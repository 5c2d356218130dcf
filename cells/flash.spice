* ==============================================================================
* flash.spice    Seven threshold detectors with references and latches
* ==============================================================================
.subckt flash vdd vss in0 in1 in2 in3 in4 in5 in6 clk rst
+ q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 nb pb pbc

* ------------------------------------------------------------------------------
* References, 2 to 8 units of 200 nA
* ------------------------------------------------------------------------------
* The middle reference copies the bias reference exactly, so the latch bench
* sees its full 50 nA overdrive. The others scale by width, where a few percent
* of narrow-width error only moves outer thresholds.
xref0       ref0_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.6  l=4  ad=0.464  as=0.464  pd=3.78  ps=3.78  $ 400 nA
xref0_c     in0      pbc   ref0_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.6  l=1  ad=0.464  as=0.464  pd=3.78  ps=3.78  $ cascode
xref1       ref1_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.4  l=4  ad=0.696  as=0.696  pd=5.38  ps=5.38  $ 600 nA
xref1_c     in1      pbc   ref1_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.4  l=1  ad=0.696  as=0.696  pd=5.38  ps=5.38  $ cascode
xref2       ref2_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=4  ad=0.928  as=0.928  pd=6.98  ps=6.98  $ 800 nA
xref2_c     in2      pbc   ref2_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=3.2  l=1  ad=0.928  as=0.928  pd=6.98  ps=6.98  $ cascode
xref3       ref3_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 1000 nA
xref3_c     in3      pbc   ref3_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ cascode
xref4       ref4_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.8  l=4  ad=1.39   as=1.39   pd=10.2  ps=10.2  $ 1200 nA
xref4_c     in4      pbc   ref4_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.8  l=1  ad=1.39   as=1.39   pd=10.2  ps=10.2  $ cascode
xref5       ref5_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=4  ad=1.62   as=1.62   pd=11.8  ps=11.8  $ 1400 nA
xref5_c     in5      pbc   ref5_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.6  l=1  ad=1.62   as=1.62   pd=11.8  ps=11.8  $ cascode
xref6       ref6_x   pb    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=4  ad=1.86   as=1.86   pd=13.4  ps=13.4  $ 1600 nA
xref6_c     in6      pbc   ref6_x  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=1  ad=1.86   as=1.86   pd=13.4  ps=13.4  $ cascode

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------
xdetector0   vdd vss in0 det0 nb pb  detector
xdetector1   vdd vss in1 det1 nb pb  detector
xdetector2   vdd vss in2 det2 nb pb  detector
xdetector3   vdd vss in3 det3 nb pb  detector
xdetector4   vdd vss in4 det4 nb pb  detector
xdetector5   vdd vss in5 det5 nb pb  detector
xdetector6   vdd vss in6 det6 nb pb  detector

* ------------------------------------------------------------------------------
* Data inverters for the four latches that reset high
* ------------------------------------------------------------------------------
xdata0_p     data0     det0     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
xdata0_n     data0     det0     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xdata1_p     data1     det1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
xdata1_n     data1     det1     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xdata2_p     data2     det2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
xdata2_n     data2     det2     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xdata3_p     data3     det3     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum
xdata3_n     data3     det3     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum

* ------------------------------------------------------------------------------
* Clock buffer and phases
* ------------------------------------------------------------------------------
xclk1_p      clk1      clk      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, squares the 5 ns edge
xclk1_n      clk1      clk      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xclk2_p      clkbuf    clk1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, drives the phase generator alone
xclk2_n      clkbuf    clk1     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xphases      vdd vss clkbuf pm pmb ps psb  clock_phases

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------
* swap outputs where the data is inverted, so reset gives q0 to q3 high
xlatch0     vdd vss data0 pm pmb ps psb rst qb0 q0  latch
xlatch1     vdd vss data1 pm pmb ps psb rst qb1 q1  latch
xlatch2     vdd vss data2 pm pmb ps psb rst qb2 q2  latch
xlatch3     vdd vss data3 pm pmb ps psb rst qb3 q3  latch
xlatch4     vdd vss det4  pm pmb ps psb rst q4 qb4  latch
xlatch5     vdd vss det5  pm pmb ps psb rst q5 qb5  latch
xlatch6     vdd vss det6  pm pmb ps psb rst q6 qb6  latch

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_in0      in0       vss  10f  $ wire
cw_in1      in1       vss  10f  $ wire
cw_in2      in2       vss  10f  $ wire
cw_in3      in3       vss  10f  $ wire
cw_in4      in4       vss  10f  $ wire
cw_in5      in5       vss  10f  $ wire
cw_in6      in6       vss  10f  $ wire
cw_det0     det0      vss  2f   $ wire
cw_det1     det1      vss  2f   $ wire
cw_det2     det2      vss  2f   $ wire
cw_det3     det3      vss  2f   $ wire
cw_det4     det4      vss  2f   $ wire
cw_det5     det5      vss  2f   $ wire
cw_det6     det6      vss  2f   $ wire
cw_data0    data0     vss  1f   $ wire
cw_data1    data1     vss  1f   $ wire
cw_data2    data2     vss  1f   $ wire
cw_data3    data3     vss  1f   $ wire
cw_ref0_x   ref0_x     vss  2f   $ wire
cw_ref1_x   ref1_x     vss  2f   $ wire
cw_ref2_x   ref2_x     vss  2f   $ wire
cw_ref3_x   ref3_x     vss  2f   $ wire
cw_ref4_x   ref4_x     vss  2f   $ wire
cw_ref5_x   ref5_x     vss  2f   $ wire
cw_ref6_x   ref6_x     vss  2f   $ wire
cw_clk1     clk1       vss  2f   $ wire
cw_clkbuf   clkbuf     vss  2f   $ wire
.ends flash
