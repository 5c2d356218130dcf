* ==============================================================================
* unit_array.spice    Seven trimmed unit cells, reference cell and bias
* ==============================================================================

.subckt unit_array vdd vss q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 trim0 trim1
+ trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26
+ trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 outp outn cal_bus iu_feed

* ------------------------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------------------------
xcell0  vdd vss q0 qb0 trim0 trim1 trim2 trim3 trim4 sel0 outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell1  vdd vss q1 qb1 trim5 trim6 trim7 trim8 trim9 sel1 outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell2  vdd vss q2 qb2 trim10 trim11 trim12 trim13 trim14 sel2 outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell3  vdd vss q3 qb3 trim15 trim16 trim17 trim18 trim19 sel3 outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell4  vdd vss q4 qb4 trim20 trim21 trim22 trim23 trim24 sel4 outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell5  vdd vss q5 qb5 trim25 trim26 trim27 trim28 trim29 sel5 outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell6  vdd vss q6 qb6 trim30 trim31 trim32 trim33 trim34 sel6 outp outn cal_bus iu_feed ncas ntrim unit_cell

* Reference cell, steered nowhere in conversion, fixed at code 16
xcell7  vdd vss vss vss vss vss vss vss vdd sel7 outp outn cal_bus iu_feed ncas ntrim unit_cell

* ------------------------------------------------------------------------------
* Array diode
* ------------------------------------------------------------------------------
* Make the replica of two fingers in the width bin of a cell's main pair. Each
* finger is 4.77/4 of the pair, which puts a cell at code 16 at 420 nA static
* at tt (extracted). Draw the width on the 0.01 um grid, since the generator
* centres each finger and rounds 4.765 up to 4.77.
xdiode_top0      diode_source iu_feed diode_mid vss sky130_fd_pr__nfet_01v8      w=4.77  l=20    ad=1.383 as=1.383 pd=10.12 ps=10.12 $ two fingers carry 1 uA, W for 420 nA a cell
xdiode_bot0      diode_mid iu_feed vss vss      sky130_fd_pr__nfet_01v8      w=4.77  l=20    ad=1.383 as=1.383 pd=10.12 ps=10.12 $ two fingers carry 1 uA, W for 420 nA a cell
xdiode_cascode0  iu_feed ncas diode_source vss  sky130_fd_pr__nfet_01v8      w=2.38  l=1     ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ cell cascode density
xdiode_top1      diode_source iu_feed diode_mid vss sky130_fd_pr__nfet_01v8      w=4.77  l=20    ad=1.383 as=1.383 pd=10.12 ps=10.12 $ two fingers carry 1 uA, W for 420 nA a cell
xdiode_bot1      diode_mid iu_feed vss vss      sky130_fd_pr__nfet_01v8      w=4.77  l=20    ad=1.383 as=1.383 pd=10.12 ps=10.12 $ two fingers carry 1 uA, W for 420 nA a cell
xdiode_cascode1  iu_feed ncas diode_source vss  sky130_fd_pr__nfet_01v8      w=2.38  l=1     ad=0.6902 as=0.6902 pd=5.34 ps=5.34 $ cell cascode density

* ------------------------------------------------------------------------------
* Cascode and trim bias
* ------------------------------------------------------------------------------
xbias_sink_top   pgate iu_feed bias_mid vss     sky130_fd_pr__nfet_01v8      w=1     l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 nA
xbias_sink_bot   bias_mid iu_feed vss vss       sky130_fd_pr__nfet_01v8      w=1     l=20    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 nA
xbias_diode      pgate pgate vdd vdd            sky130_fd_pr__pfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror input
xncas_source_a   ncas pgate vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the mirror input
xncas_source_b   ncas pgate vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the mirror input
xncas_diode0     ncas ncas ncas_stack1 vss      sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 80 in strong inversion sets the cell pair at 0.3 V
xncas_diode1     ncas_stack1 ncas ncas_stack2 vss sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 80 in strong inversion sets the cell pair at 0.3 V
xncas_diode2     ncas_stack2 ncas ncas_stack3 vss sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 80 in strong inversion sets the cell pair at 0.3 V
xncas_diode3     ncas_stack3 ncas vss vss       sky130_fd_pr__nfet_01v8      w=0.5   l=20    ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L 80 in strong inversion sets the cell pair at 0.3 V
* Copy the mirror input whole. ntrim carries about 150 pF of trim gates, and
* at 100 nA it is within 2 mV of its level 390 us after the supply ramp, with
* a time constant near 50 us at the end.
xtrim_source     ntrim pgate vdd vdd            sky130_fd_pr__pfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA for 32 steps of 0.63 nA
* The trim diode is twenty of the cells' 4/20 trim units, so a step is 1/160
* of its current. Four units at a quarter of the current left ntrim short of
* its level through the whole search.
xtrim_diode0    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode1    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode2    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode3    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode4    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode5    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode6    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode7    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode8    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode9    ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode10   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode11   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode12   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode13   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode14   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode15   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode16   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode17   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode18   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode19   ntrim ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit

.ends unit_array
