* ==============================================================================
* trim_comparator.spice    Current copier and latch for unit trim
* ==============================================================================

.subckt trim_comparator vdd vss cal_bus en store sense clk cmp pb

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
xen_invert_n     en_bar en vss vss              sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xen_invert_p     en_bar en vdd vdd              sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xstore_invert_n  store_bar store vss vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstore_invert_p  store_bar store vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xstore_delay_n   zero store_bar vss vss         sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstore_delay_p   zero store_bar vdd vdd         sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsense_invert_n  sense_bar sense vss vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsense_invert_p  sense_bar sense vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* ------------------------------------------------------------------------------
* Copier
* ------------------------------------------------------------------------------
* Make the degeneration of two lvt devices in triode so gm stays between 0.5
* and 1 uS over the corners. Their gates at en_bar also switch the copier off.
xdegenerate_top  degenerate_mid en_bar vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with the next, 0.8 uS at typical
xdegenerate_bot  copier_source en_bar degenerate_mid vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with the last, 0.8 uS at typical
xcopier          cal_bus held copier_source vdd sky130_fd_pr__pfet_01v8_lvt  w=8     l=4     ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide for bus headroom at ss_cold
xhold        held vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ over 1 pF at low cap, for kT/C of 0.015% of Iu
* Park the stored gate and the bus on park, a replica of the copier's working
* gate level, while en is low. From vss the first store climbed 0.5 V at
* ss_cold against a 2 us time constant and kept an error near 0.4% of Iu, and
* from pb it started 0.15 to 0.4 V high and the last part still settled on the
* copier's 2.9 us time constant at ss_cold, so trim_sar holds the first store
* sixteen cycles. Parking on pb also poured the held charge, about 0.4 pC, into
* the chip's bias at done, and a stray sel while en is low sank a cell's
* current from pb. A stray sel now pulls only park down.
xpark_held       held en park vdd               sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt to pass park at ss_cold
xpark_bus        cal_bus en park vdd            sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt to pass park at ss_cold

* Dummy of half the switch's gate area takes back its channel charge as store
* falls.
xstore_switch    held store cal_bus vss         sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small charge on 1 pF
xstore_dummy     held store_bar held vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch

* ------------------------------------------------------------------------------
* Park level
* ------------------------------------------------------------------------------
* Copy the copier and its degeneration at a quarter of the width and four times
* the degeneration length, so at Iu/4 every device runs at the copier's current
* density and park sits at the held gate's working level over the corners:
* 6, 31 and -5 mV from it at tt, ss_cold and ff_hot, and -17 to 56 mV in eight
* mismatch samples at ss_cold, where pb lay 0.39 V above. The feed and the
* replica draw about 0.2 uA from vdd in conversion.
xpark_feed       park_mirror pb vdd vdd         sky130_fd_pr__pfet_01v8_lvt  w=2.15  l=20    ad=0.6235 as=0.6235 pd=4.88 ps=4.88 $ about 105 nA, L 20 for small Vsd pull at 1.2 V
xpark_mirror     park_mirror park_mirror vss vss sky130_fd_pr__nfet_01v8     w=2     l=16    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and large for matching
xpark_sink       park park_mirror vss vss       sky130_fd_pr__nfet_01v8      w=2     l=16    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the mirror input
xreplica         park park replica_source vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copier at a quarter width
xreplica_degenerate0 replica_chain1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate1 replica_chain2 vss replica_chain1 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate2 replica_chain3 vss replica_chain2 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate3 replica_chain4 vss replica_chain3 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate4 replica_chain5 vss replica_chain4 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate5 replica_chain6 vss replica_chain5 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate6 replica_chain7 vss replica_chain6 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current
xreplica_degenerate7 replica_source vss replica_chain7 vdd sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight for the copier's two at a quarter current

* ------------------------------------------------------------------------------
* Auto-zeroed preamplifier
* ------------------------------------------------------------------------------
xcouple      cal_bus amp_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF, ten times the input gate
xstage1          stage1 amp_in vss vss          sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 200 nA
xstage1_load     stage1 pb stage1_enable vdd    sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=4     ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 200 nA from pb
xstage1_enable   stage1_enable en_bar vdd vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in conversion
xstage1_park     stage1 en_bar vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output in conversion
* Open the zeroing switch two gate delays after the store switch, so the
* preamplifier is zeroed after the store switch's charge has reached the bus.
xzero_switch     amp_in zero stage1 vss         sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum charge

xstage2          stage2 stage1 vss vss          sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the first, so zeroed with it
xstage2_load     stage2 pb stage2_enable vdd    sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=4     ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 200 nA from pb
xstage2_enable   stage2_enable en_bar vdd vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in conversion
xstage2_park     stage2 en_bar vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output in conversion
xdecide_n        decision stage2 vss vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecide_p        decision stage2 vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* ------------------------------------------------------------------------------
* Output latch, open while sense is high
* ------------------------------------------------------------------------------
xpass_n          decision sense latch vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpass_p          decision sense_bar latch vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatch_forward_n latch_bar latch vss vss        sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatch_forward_p latch_bar latch vdd vdd        sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xlatch_back_n    latch_loop latch_bar vss vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, overdriven by the pass gate
xlatch_back_p    latch_loop latch_bar vdd vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, overdriven by the pass gate
xkeep_n          latch_loop sense_bar latch vss sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep_p          latch_loop sense latch vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoutput_n        cmp latch_bar vss vss          sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the logic
xoutput_p        cmp latch_bar vdd vdd          sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwire_cal_bus    cal_bus    vss 5f  $ wire
cwire_en         en         vss 2f  $ wire
cwire_store      store      vss 2f  $ wire
cwire_sense      sense      vss 2f  $ wire
cwire_clk        clk        vss 2f  $ wire
cwire_cmp        cmp        vss 5f  $ wire
cwire_pb         pb         vss 2f  $ wire
cwire_en_bar     en_bar     vss 3f  $ wire
cwire_store_bar  store_bar  vss 1f  $ wire
cwire_zero       zero       vss 1f  $ wire
cwire_sense_bar  sense_bar  vss 1f  $ wire
cwire_degenerate_mid degenerate_mid vss 1f  $ wire
cwire_copier_source copier_source vss 2f  $ wire
cwire_held       held       vss 3f  $ wire
cwire_amp_in     amp_in     vss 2f  $ wire
cwire_stage1     stage1     vss 2f  $ wire
cwire_stage1_enable stage1_enable vss 1f  $ wire
cwire_stage2     stage2     vss 2f  $ wire
cwire_stage2_enable stage2_enable vss 1f  $ wire
cwire_decision   decision   vss 1f  $ wire
cwire_latch      latch      vss 1f  $ wire
cwire_latch_bar  latch_bar  vss 1f  $ wire
cwire_latch_loop latch_loop vss 1f  $ wire
cwire_park       park       vss 3f  $ wire
cwire_park_mirror park_mirror vss 1f  $ wire
cwire_replica_source replica_source vss 1f  $ wire

.ends trim_comparator
