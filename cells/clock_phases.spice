* ==============================================================================
* clock_phases.spice    Non-overlapping master and slave phases for the flash
* ==============================================================================
.subckt clock_phases vdd vss clk pm pmb ps psb

* ------------------------------------------------------------------------------
* Master phase, high while clk is low
* ------------------------------------------------------------------------------
* Each phase opens only after the other's last line has fallen, read two
* inverters on, so master and slave are never open together at any clock edge
* rate or corner.
xclkb_p      clkb       clk        vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xclkb_n      clkb       clk        vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xmaster_pa   master_x   clk        vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xmaster_pb   master     slave_on   master_x vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xmaster_na   master     clk        vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, shuts the master at the rising edge
xmaster_nb   master     slave_on   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xpmb_p       pmb        master     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ seven latches and the line, about 30 fF
xpmb_n       pmb        master     vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ seven latches and the line
xpm_p        pm         pmb        vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ seven latches and the line
xpm_n        pm         pmb        vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ seven latches and the line

* pm is the master's last line to fall, so the slave waits on it
xmaster_d1_p master_d1  pm         vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xmaster_d1_n master_d1  pm         vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xmaster_on_p master_on  master_d1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xmaster_on_n master_on  master_d1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum

* ------------------------------------------------------------------------------
* Slave phase, high while clk is high
* ------------------------------------------------------------------------------
xslave_pa    slave_x    clkb       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xslave_pb    slave      master_on  slave_x vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ twice width for the series pair
xslave_na    slave      clkb       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, shuts the slave at the falling edge
xslave_nb    slave      master_on  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xpsb_p       psb        slave      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ seven latches and the line
xpsb_n       psb        slave      vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ seven latches and the line
xps_p        ps         psb        vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ seven latches and the line
xps_n        ps         psb        vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ seven latches and the line

* ps is the slave's last line to fall, so the master waits on it
xslave_d1_p  slave_d1   ps         vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xslave_d1_n  slave_d1   ps         vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum
xslave_on_p  slave_on   slave_d1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ minimum
xslave_on_n  slave_on   slave_d1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_clkb      clkb       vss   1f    $ wire
cw_master_x  master_x   vss   1f    $ wire
cw_master    master     vss   2f    $ wire
cw_slave_x   slave_x    vss   1f    $ wire
cw_slave     slave      vss   2f    $ wire
cw_pm        pm         vss   15f   $ wire, runs along seven latches
cw_pmb       pmb        vss   15f   $ wire, runs along seven latches
cw_ps        ps         vss   15f   $ wire, runs along seven latches
cw_psb       psb        vss   15f   $ wire, runs along seven latches
cw_master_d1 master_d1  vss   1f    $ wire
cw_master_on master_on  vss   1f    $ wire
cw_slave_d1  slave_d1   vss   1f    $ wire
cw_slave_on  slave_on   vss   1f    $ wire
.ends clock_phases
