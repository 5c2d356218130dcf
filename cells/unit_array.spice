* ==============================================================================
* unit_array.spice    Seven trimmed unit cells, reference cell and bias
* ==============================================================================

.subckt unit_array vdd vss q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 trim0 trim1
+ trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26
+ trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 outp outn cal_bus iu_feed cal en

* ------------------------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------------------------
xcell0  vdd vss q0 qb0 trim0 trim1 trim2 trim3 trim4 sel0 en outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell1  vdd vss q1 qb1 trim5 trim6 trim7 trim8 trim9 sel1 en outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell2  vdd vss q2 qb2 trim10 trim11 trim12 trim13 trim14 sel2 en outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell3  vdd vss q3 qb3 trim15 trim16 trim17 trim18 trim19 sel3 en outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell4  vdd vss q4 qb4 trim20 trim21 trim22 trim23 trim24 sel4 en outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell5  vdd vss q5 qb5 trim25 trim26 trim27 trim28 trim29 sel5 en outp outn cal_bus iu_feed ncas ntrim unit_cell
xcell6  vdd vss q6 qb6 trim30 trim31 trim32 trim33 trim34 sel6 en outp outn cal_bus iu_feed ncas ntrim unit_cell

* Reference cell, steered nowhere in conversion, fixed at code 16
xcell7  vdd vss vss vss vss vss vss vss vdd sel7 en outp outn cal_bus iu_feed ncas ntrim unit_cell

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
* 100 nA alone leaves it a time constant near 50 us, so the boost below
* carries it while cal is high.
xtrim_source     trim_sense pgate vdd vdd       sky130_fd_pr__pfet_01v8      w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA for 32 steps of 0.63 nA
* The trim diode is twenty of the cells' 4/20 trim units, so a step is 1/160
* of its current. Four units at a quarter of the current left ntrim short of
* its level through the whole search.
xtrim_diode0    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode1    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode2    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode3    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode4    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode5    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode6    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode7    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode8    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode9    trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode10   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode11   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode12   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode13   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode14   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode15   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode16   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode17   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode18   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit
xtrim_diode19   trim_drain ntrim vss vss            sky130_fd_pr__nfet_01v8      w=4     l=20    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cells' trim unit

* ------------------------------------------------------------------------------
* ntrim power-up boost
* ------------------------------------------------------------------------------
* While cal is high the trim diode's drain leaves ntrim and drives a follower
* onto it, so the loop makes the diode itself carry the feed, and ntrim is
* within 0.5 mV of its level 30 us after the supply ramp instead of 390 us.
* Hold the boost through the search. After the supply ramp the series trim
* stacks draw charge from ntrim for hundreds of microseconds, which the feed
* alone would answer with a sag of 2 to 4 mV.
xboost_invert_n  boost_bar cal vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xboost_invert_p  boost_bar cal vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xboost_n         boost boost_bar vss vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xboost_p         boost boost_bar vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
* Close the diode a gate delay after the follower and capacitor let go, so the
* capacitor's charge never reaches ntrim
xjoin_invert_n   join_bar boost_bar vss vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xjoin_invert_p   join_bar boost_bar vdd vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xjoin_n          join join_bar vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xjoin_p          join join_bar vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xjoin_switch     ntrim join trim_sense vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no DC current, near 0.45 V

* Drop the diode's drain by the follower's Vgs while boosting, so its Vds is
* the same in both modes. Without it the boost left ntrim 3.5 mV low.
xshift           trim_sense trim_sense trim_drain vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the follower's density at the feed
xshift_bypass    trim_sense join trim_drain vss sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorts the shift in conversion

xfollow_switch   follow_drain boost_bar vdd vdd sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ passes the follower's peak
xfollow          follow_drain trim_sense ntrim vss sky130_fd_pr__nfet_01v8   w=26    l=0.5   ad=7.54  as=7.54  pd=53.58 ps=53.58 $ weak inversion at the sink current
xsink            ntrim iu_feed sink_drain vss   sky130_fd_pr__nfet_01v8      w=2.4   l=1     ad=0.696 as=0.696 pd=5.38  ps=5.38  $ about 5 uA, its gm holds the 150 pF
xsink_switch     sink_drain boost vss vss       sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in conversion
xpole_switch     trim_sense boost_bar pole vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in conversion
* Split the pole so the supply ramp leaves the drain below its working level
* at every corner (0.77 to 0.87 V against 0.98 to 1.19 V). Started above it,
* ntrim overshoots, the diode empties the pole, the follower shuts and ntrim
* falls to ground, then the pole climbs back on the 100 nA feed: 8.1 mV off
* at 30 us at ff_hot with high passives. From below, the feed lifts it.
xpole_top        pole vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ with the next, 2.7 pF for 60 degrees with the follower at 5 uA
xpole_bottom     pole vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 0.46 of the rail on the pole after the ramp

* Take back the charge that the drain's wiring gives ntrim when the diode
* closes, 43 fC on the extracted array, as boost falls by the rail
xrelease_trim    ntrim boost sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 25 fF, 45 fC at 1.8 V

.ends unit_array
