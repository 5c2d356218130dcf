* ==============================================================================
* unit_cell.spice    Trimmed unit current sink with steering
* ==============================================================================

.subckt unit_cell vdd vss q qb t0 t1 t2 t3 t4 sel outp outn cal_bus ngate ncas ntrim

* ------------------------------------------------------------------------------
* Unit current sink
* ------------------------------------------------------------------------------
xmain_top        source ngate mid vss           sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series for L 40, matching and flicker
xmain_bot        mid ngate vss vss              sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series for L 40, matching and flicker
xcascode         drain ncas source vss          sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2 keeps Vds of the pair near 0.3 V

* ------------------------------------------------------------------------------
* Trim sinks
* ------------------------------------------------------------------------------
* Each sink is one 0.63 nA device biased from ntrim in weak inversion. Bit k
* repeats it 2^k times so the steps match by count. A bit that is off dumps its
* current to vdd rather than stopping it, so a trim change never kicks ntrim,
* which takes tens of microseconds to recover.
xtrim0_0         trim0 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim0_switch    source t0 trim0 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim0_dump      vdd t0_bar trim0 vss           sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xt0_invert_n     t0_bar t0 vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xt0_invert_p     t0_bar t0 vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xtrim1_0         trim1 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim1_1         trim1 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim1_switch    source t1 trim1 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim1_dump      vdd t1_bar trim1 vss           sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xt1_invert_n     t1_bar t1 vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xt1_invert_p     t1_bar t1 vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xtrim2_0         trim2 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim2_1         trim2 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim2_2         trim2 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim2_3         trim2 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim2_switch    source t2 trim2 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim2_dump      vdd t2_bar trim2 vss           sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xt2_invert_n     t2_bar t2 vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xt2_invert_p     t2_bar t2 vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xtrim3_0         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_1         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_2         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_3         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_4         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_5         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_6         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_7         trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim3_switch    source t3 trim3 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim3_dump      vdd t3_bar trim3 vss           sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xt3_invert_n     t3_bar t3 vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xt3_invert_p     t3_bar t3 vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xtrim4_0         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_1         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_2         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_3         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_4         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_5         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_6         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_7         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_8         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_9         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_10        trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_11        trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_12        trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_13        trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_14        trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_15        trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 20 for matching of 0.63 nA
xtrim4_switch    source t4 trim4 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim4_dump      vdd t4_bar trim4 vss           sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 cuts leakage at ff_hot
xt4_invert_n     t4_bar t4 vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xt4_invert_p     t4_bar t4 vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
xq_invert_n      q_bar q vss vss                sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq_invert_p      q_bar q vdd vdd                sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqb_invert_n     qb_bar qb vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqb_invert_p     qb_bar qb vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xgate_p_n1       gate_p q_bar vss vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_p_n2       gate_p sel vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_p_p1       gate_p_stack q_bar vdd vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_p_p2       gate_p sel gate_p_stack vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xgate_n_n1       gate_n qb_bar vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_n_n2       gate_n sel vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_n_p1       gate_n_stack qb_bar vdd vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_n_p2       gate_n sel gate_n_stack vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Dump the current to vdd while the cell is steered nowhere, so the reference
* cell never stops and never kicks the shared gates as it leaves the bus.
xgate_dump_n1    gate_dump q vss vss            sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_dump_n2    gate_dump qb vss vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_dump_n3    gate_dump sel vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_dump_p1    gate_dump_stack1 q vdd vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_dump_p2    gate_dump_stack2 qb gate_dump_stack1 vdd sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_dump_p3    gate_dump sel gate_dump_stack2 vdd sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xswitch_p        outp gate_p drain vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for glitch charge
xswitch_n        outn gate_n drain vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for glitch charge
xswitch_cal      cal_bus sel drain vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 cuts leakage into the bus when off
xswitch_dump     vdd gate_dump drain vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwire_q          q          vss 2f  $ wire
cwire_qb         qb         vss 2f  $ wire
cwire_sel        sel        vss 2f  $ wire
cwire_t0         t0         vss 1f  $ wire
cwire_t1         t1         vss 1f  $ wire
cwire_t2         t2         vss 1f  $ wire
cwire_t3         t3         vss 1f  $ wire
cwire_t4         t4         vss 1f  $ wire
cwire_t0_bar     t0_bar     vss 1f  $ wire
cwire_t1_bar     t1_bar     vss 1f  $ wire
cwire_t2_bar     t2_bar     vss 1f  $ wire
cwire_t3_bar     t3_bar     vss 1f  $ wire
cwire_t4_bar     t4_bar     vss 1f  $ wire
cwire_q_bar      q_bar      vss 1f  $ wire
cwire_qb_bar     qb_bar     vss 1f  $ wire
cwire_gate_p     gate_p     vss 1f  $ wire
cwire_gate_n     gate_n     vss 1f  $ wire
cwire_gate_p_stack gate_p_stack vss 0.5f  $ wire
cwire_gate_n_stack gate_n_stack vss 0.5f  $ wire
cwire_gate_dump  gate_dump  vss 1f  $ wire
cwire_gate_dump_stack1 gate_dump_stack1 vss 0.5f  $ wire
cwire_gate_dump_stack2 gate_dump_stack2 vss 0.5f  $ wire
cwire_mid        mid        vss 1f  $ wire
cwire_source     source     vss 5f  $ wire
cwire_drain      drain      vss 2f  $ wire
cwire_trim0      trim0      vss 1f  $ wire
cwire_trim1      trim1      vss 1f  $ wire
cwire_trim2      trim2      vss 2f  $ wire
cwire_trim3      trim3      vss 3f  $ wire
cwire_trim4      trim4      vss 5f  $ wire

.ends unit_cell
