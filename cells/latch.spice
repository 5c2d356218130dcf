* ==============================================================================
* latch.spice    Static master-slave flip-flop with reset, two-phase clock
* ==============================================================================
.subckt latch vdd vss d pm pmb ps psb rst q qb

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
xrstb_p    rstb   rst    vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xrstb_n    rstb   rst    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum

* ------------------------------------------------------------------------------
* Master, open while pm is high
* ------------------------------------------------------------------------------
xin_n      d      pm     m1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xin_p      d      pmb    m1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
* force m2 high in reset so the slave sees no race at release
xm2_pa     m2     m1     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xm2_pb     m2     rstb   vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xm2_na     m2     m1     m2x    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice width for the series pair
xm2_nb     m2x    rstb   vss    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ twice width for the series pair
* full-strength keeper, since its pass gate is shut whenever the input's is open
xm3_p      m3     m2     vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xm3_n      m3     m2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xmfb_n     m3     pmb    m1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xmfb_p     m3     pm     m1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate

* ------------------------------------------------------------------------------
* Slave, open while ps is high
* ------------------------------------------------------------------------------
xsl_n      m2     ps     s1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xsl_p      m2     psb    s1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xx_pa      xa     s1     vdd    vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xx_pb      x      rst    xa     vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xx_na      x      s1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xx_nb      x      rst    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xs2_p      s2     x      vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ full-strength keeper, as the master's
xs2_n      s2     x      vss    vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xsfb_n     s2     psb    s1     vss   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate
xsfb_p     s2     ps     s1     vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum pass gate

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* q is driven from s2 as qb is from x, each one inverter from the slave loop
xq_p       q      s2     vdd    vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ 20 fF in under 2 ns
xq_n       q      s2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ 20 fF in under 2 ns
xqb_p      qb     x      vdd    vdd   sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ 20 fF in under 2 ns
xqb_n      qb     x      vss    vss   sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ 20 fF in under 2 ns

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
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
