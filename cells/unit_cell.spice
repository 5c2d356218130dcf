* ==============================================================================
* unit_cell.spice    Trimmed unit current sink with steering
* ==============================================================================

.subckt unit_cell vdd vss q qb t0 t1 t2 t3 t4 sel en outp outn cal_bus ngate ncas ntrim

* ------------------------------------------------------------------------------
* Unit current sink
* ------------------------------------------------------------------------------
xmain_top        source ngate mid vss           sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series for L 40, matching and flicker
xmain_bot        mid ngate vss vss              sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series for L 40, matching and flicker
xcascode         drain ncas source vss          sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W 2 keeps Vds of the pair near 0.3 V

* ------------------------------------------------------------------------------
* Trim sinks
* ------------------------------------------------------------------------------
* Every trim device is the same 4/20 unit in weak inversion, biased from ntrim.
* Bit 4 is two in parallel, bit 3 one, and bits 2 to 0 are two, four and eight
* in series, so the weights follow the count and no width bin enters. A bit
* that is off dumps its current to vdd rather than stopping it, so a trim
* change never kicks ntrim, which takes tens of microseconds to recover.
xtrim4_a         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 16 steps, half
xtrim4_b         trim4 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 16 steps, half
xtrim3           trim3 ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 8 steps
xtrim2_0         trim2 ntrim trim2_stack1 vss        sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 4 steps, 2 in series
xtrim2_1         trim2_stack1 ntrim vss vss          sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 4 steps, 2 in series
xtrim1_0         trim1 ntrim trim1_stack1 vss        sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 2 steps, 4 in series
xtrim1_1         trim1_stack1 ntrim trim1_stack2 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 2 steps, 4 in series
xtrim1_2         trim1_stack2 ntrim trim1_stack3 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 2 steps, 4 in series
xtrim1_3         trim1_stack3 ntrim vss vss          sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 2 steps, 4 in series
xtrim0_0         trim0 ntrim trim0_stack1 vss        sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_1         trim0_stack1 ntrim trim0_stack2 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_2         trim0_stack2 ntrim trim0_stack3 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_3         trim0_stack3 ntrim trim0_stack4 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_4         trim0_stack4 ntrim trim0_stack5 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_5         trim0_stack5 ntrim trim0_stack6 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_6         trim0_stack6 ntrim trim0_stack7 vss sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim0_7         trim0_stack7 ntrim vss vss          sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16   as=1.16   pd=8.58  ps=8.58 $ 1 step, 8 in series
xtrim4_switch   source t4 trim4 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim4_dump     vdd t4 trim4 vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ on while t4 is low
xtrim3_switch   source t3 trim3 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim3_dump     vdd t3 trim3 vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ on while t3 is low
xtrim2_switch   source t2 trim2 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim2_dump     vdd t2 trim2 vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ on while t2 is low
xtrim1_switch   source t1 trim1 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim1_dump     vdd t1 trim1 vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ on while t1 is low
xtrim0_switch   source t0 trim0 vss            sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ L 1 cuts leakage at ff_hot
xtrim0_dump     vdd t0 trim0 vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ on while t0 is low

* ------------------------------------------------------------------------------
* Select gate
* ------------------------------------------------------------------------------
* Pass sel only while the copier is enabled. With en low the cal bus is parked,
* and a stray sel would sink the cell's current from the park node.
xsel_nand_n1     sel_nand sel sel_nand_stack vss sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsel_nand_n2     sel_nand_stack en vss vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsel_nand_p1     sel_nand sel vdd vdd           sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsel_nand_p2     sel_nand en vdd vdd            sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsel_invert_n    sel_on sel_nand vss vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsel_invert_p    sel_on sel_nand vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
xq_invert_n      q_bar q vss vss                sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq_invert_p      q_bar q vdd vdd                sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqb_invert_n     qb_bar qb vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqb_invert_p     qb_bar qb vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xgate_p_n1       gate_p q_bar vss vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_p_n2       gate_p sel_on vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_p_p1       gate_p_stack q_bar vdd vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_p_p2       gate_p sel_on gate_p_stack vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xgate_n_n1       gate_n qb_bar vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_n_n2       gate_n sel_on vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_n_p1       gate_n_stack qb_bar vdd vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_n_p2       gate_n sel_on gate_n_stack vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Dump the current to vdd while the cell is steered nowhere, so the reference
* cell never stops and never kicks the shared gates as it leaves the bus.
xgate_dump_n1    gate_dump q vss vss            sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_dump_n2    gate_dump qb vss vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_dump_n3    gate_dump sel_on vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_dump_p1    gate_dump_stack1 q vdd vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_dump_p2    gate_dump_stack2 qb gate_dump_stack1 vdd sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgate_dump_p3    gate_dump sel_on gate_dump_stack2 vdd sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

xswitch_p        outp gate_p drain vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for glitch charge
xswitch_n        outn gate_n drain vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for glitch charge
xswitch_cal      cal_bus sel_on drain vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 cuts leakage into the bus when off
xswitch_dump     vdd gate_dump drain vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends unit_cell
