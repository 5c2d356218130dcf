JUJAC integrator leak poles, balanced DAC
* ==============================================================================
* integ.sp    Leak pole of each integrator with its real loads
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
* Test currents
* ------------------------------------------------------------------------------
itest1     inp      inn    dc 0 ac 1
itest2     a2p      a2n    dc 0 ac 0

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

ac lin 1 100 100
let admittance = 1/(v(inp)-v(inn))
let pole = 100*real(admittance)/imag(admittance)
set integ1_pole = "$&pole"
echo "integ1_leak_pole_hz = $integ1_pole"

alter @itest1[acmag]=0
alter @itest2[acmag]=1
ac lin 1 100 100
let admittance = 1/(v(a2p)-v(a2n))
let pole = 100*real(admittance)/imag(admittance)
set integ2_pole = "$&pole"
echo "integ2_leak_pole_hz = $integ2_pole"

* a railed operating point voids the pole, so print it as failed
if $?operating_ok
  echo "leak_pole_hz = $integ1_pole"
  echo "leak_pole_hz = $integ2_pole"
else
  echo "leak_pole_hz = failed"
end

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
