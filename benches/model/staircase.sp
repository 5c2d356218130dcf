JUJAC model parameters of the loop blocks, state staircases
* ==============================================================================
* staircase.sp    Coupling and thresholds against forced states
* ==============================================================================
.include cells/flash.spice
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd        vdd      0      {vdd}
iref       vdd      iref   1u
rref       iref     0      1g
cref       iref     0      1p

* ------------------------------------------------------------------------------
* Photodiodes
* ------------------------------------------------------------------------------
ipd_p      inp      0      1u
ipd_n      inn      0      1u
cpd_p      inp      0      10p
cpd_n      inn      0      10p
rpd_p      inp      0      100meg
rpd_n      inn      0      100meg

* ------------------------------------------------------------------------------
* Blocks with their loads, quantizer held
* ------------------------------------------------------------------------------
xbias      vdd 0 iref nb nbc pb pbc iu_feed  bias_gen
xinteg1    vdd 0 inp inn 0 a2p a2n sum_p sum_n pbc  integ1
xinteg2    vdd 0 a2p a2n 0 sum_n sum_p nbc pb pbc  integ2
xd2s       vdd 0 sum_p sum_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 nbc pb pbc  d2s
xflash     vdd 0 iq0 iq1 iq2 iq3 iq4 iq5 iq6 0 vdd
+ q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 nb pb pbc  flash

* Cells 0 to 2 on inn and 3 to 6 on inp, as in the integ and noise benches
xunits     vdd 0 vdd vdd vdd 0 0 0 0
+ 0 0 0 vdd vdd vdd vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0
+ inn inp cal_bus iu_feed 0 0  unit_array
xbus       cal_bus  cal_bus  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* State forcing
* ------------------------------------------------------------------------------
* Keep the blocks above exactly as in loop.sp, so a mismatch sample draws the
* same devices in both decks
vforce1    inp      inn    dc 0 pwl(@staircase1@)
vforce2    a2p      a2n    dc 0 pwl(@staircase2@)


.control
* a failed operating point must fail, not turn into a transient; Newton first
optran 0 1 1 0 10u 0

* Integ1 with integ2 held at zero, then integ2 alone. Each level is read at
* the end of its hold, where no capacitor current flows.
save i(vforce1) i(vforce2)
+ @m.xflash.xdetector0.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector0.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector1.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector1.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector2.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector2.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector3.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector3.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector4.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector4.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector5.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector5.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector6.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector6.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n @staircase_end@ 0 500n
linearize
wrdata staircase.txt i(vforce1) i(vforce2)
+ @m.xflash.xdetector0.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector0.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector1.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector1.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector2.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector2.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector3.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector3.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector4.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector4.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector5.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector5.xsink.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xflash.xdetector6.xsource.msky130_fd_pr__nfet_01v8_lvt[id] @m.xflash.xdetector6.xsink.msky130_fd_pr__pfet_01v8_lvt[id]

source benches/cpu_time.sp
.endc
.end
