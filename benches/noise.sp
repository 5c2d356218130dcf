JUJAC input-referred noise, balanced DAC
* ==============================================================================
* noise.sp    Input-referred noise from 1 Hz to 2 kHz, estimate from .noise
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

* Steer cells 0 to 2 to inn and cells 3 to 6 to inp, as in conversion, so all
* seven cells and their noise are in. The servo carries the odd cell's 420 nA
* (half of it in each inductor). Steering one cell both ways would load the
* integrator with the switch pair's gm.
xunits     vdd 0 vdd vdd vdd 0 0 0 0
+ 0 0 0 vdd vdd vdd vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0
+ inn inp cal_bus iu_feed 0 0  unit_array
xbus       cal_bus  cal_bus  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* Short each integrator at DC and open it above 0.01 Hz, so .op cannot rail it
lservo1    inp      inn    1e12
lservo2    a2p      a2n    1e12

* ------------------------------------------------------------------------------
* Differential input reference
* ------------------------------------------------------------------------------
itest      inp      inn    dc 0 ac 1

.control
op
let integ1_op_mv = 1000*(v(inp)-v(inn))
let integ2_op_mv = 1000*(v(a2p)-v(a2n))
echo "integ1_op_mv = $&integ1_op_mv"
echo "integ2_op_mv = $&integ2_op_mv"
let servo_na = 1e9*i(lservo1)
echo "servo_na = $&servo_na"
if (abs(integ1_op_mv) le 5) and (abs(integ2_op_mv) le 5)
  set operating_ok = 1
end

* the loop is open here and the clocked parts are held, so this is an estimate
noise v(iq3) itest dec 20 1 2k
setplot noise2

* itest takes a current out of inp and puts it into inn, a differential input
* (inp's sink less inn's) of twice its value, so the input noise is twice its own
let total_pa = 2*inoise_total*1e12
if $?operating_ok
  echo "input_noise_pa = $&total_pa"
else
  echo "input_noise_pa = failed"
end

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
