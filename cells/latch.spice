* ==============================================================================
* latch.spice    Master-slave flip-flop with reset, for one detector
* ==============================================================================
.subckt latch vdd vss d clk rst q qb

* ------------------------------------------------------------------------------
* Local clock and reset
* ------------------------------------------------------------------------------
xclkb_p    clkb   clk    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum, sharpens the 5 ns input edge
xclkb_n    clkb   clk    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xclkd_p    clkd   clkb   vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xclkd_n    clkd   clkb   vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xrstb_p    rstb   rst    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xrstb_n    rstb   rst    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum

* ------------------------------------------------------------------------------
* Master, open while clk is low
* ------------------------------------------------------------------------------
xin_n      d      clkb   m1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xin_p      d      clkd   m1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
* force m2 high in reset so the slave sees no race at release
xm2_pa     m2     m1     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xm2_pb     m2     rstb   vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xm2_na     m2     m1     m2x    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice width for the series pair
xm2_nb     m2x    rstb   vss    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice width for the series pair
xm3_p      m3     m2     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak keeper, loses to the new data at clock skew
xm3_n      m3     m2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak keeper
xmfb_n     m3     clkd   m1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xmfb_p     m3     clkb   m1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate

* ------------------------------------------------------------------------------
* Slave, open while clk is high
* ------------------------------------------------------------------------------
xsl_n      m2     clkd   s1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xsl_p      m2     clkb   s1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xx_pa      xa     s1     vdd    vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xx_pb      x      rst    xa     vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xx_na      x      s1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xx_nb      x      rst    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xs2_p      s2     x      vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak keeper, loses to m2 at clock skew
xs2_n      s2     x      vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak keeper
xsfb_n     s2     clkb   s1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xsfb_p     s2     clkd   s1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
xq_p       q      s2     vdd    vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ 20 fF in under 2 ns
xq_n       q      s2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ 20 fF in under 2 ns
xqb_p      qb     x      vdd    vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ 20 fF in under 2 ns
xqb_n      qb     x      vss    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ 20 fF in under 2 ns

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_clkb     clkb   vss   2f    $ wire
cw_clkd     clkd   vss   2f    $ wire
cw_rstb     rstb   vss   1f    $ wire
cw_m1       m1     vss   1f    $ wire
cw_m2       m2     vss   2f    $ wire
cw_m2x      m2x    vss   1f    $ wire
cw_m3       m3     vss   1f    $ wire
cw_s1       s1     vss   1f    $ wire
cw_xa       xa     vss   1f    $ wire
cw_x        x      vss   2f    $ wire
cw_s2       s2     vss   2f    $ wire
cw_q        q      vss   3f    $ wire
cw_qb       qb     vss   3f    $ wire
.ends latch
