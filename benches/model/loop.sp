JUJAC model parameters of the loop blocks
* ==============================================================================
* loop.sp    Integrators, coupling, thresholds and input noise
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
* DC servo
* ------------------------------------------------------------------------------
* Short each integrator at DC and open it above 0.01 Hz, so .op cannot rail it.
* Keep the blocks above exactly as in staircase.sp.
lservo1    inp      inn    1e12
lservo2    a2p      a2n    1e12

* ------------------------------------------------------------------------------
* Test currents
* ------------------------------------------------------------------------------
itest1     inp      inn    dc 0 ac 1
itest2     a2p      a2n    dc 0 ac 0

.control
* a failed operating point must fail, not turn into a transient; Newton first
optran 0 1 1 0 10u 0
set numdgt = 10

* Operating point
op
let integ1_op_mv = 1000*(v(inp)-v(inn))
let integ2_op_mv = 1000*(v(a2p)-v(a2n))
let input_level = (v(inp)+v(inn))/2
echo "integ1_op_mv = $&integ1_op_mv"
echo "integ2_op_mv = $&integ2_op_mv"
echo "input_level_v = $&input_level"

* Input-referred noise spectrum, loop open and clocked parts held
noise v(iq3) itest1 dec 10 1 256k
let total_pa = inoise_total*1e12
echo "noise_total_pa = $&total_pa"
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum

* Integrator admittances at 100 Hz, and the coupling into integ2
ac lin 1 100 100
let state1 = v(inn)-v(inp)
let state2 = v(a2p)-v(a2n)
let admittance1_real = real(1/state1)
let admittance1_imag = imag(1/state1)
let ratio21_real = real(state2/state1)
let ratio21_imag = imag(state2/state1)
echo "admittance1_real = $&admittance1_real"
echo "admittance1_imag = $&admittance1_imag"
echo "ratio21_real = $&ratio21_real"
echo "ratio21_imag = $&ratio21_imag"
alter @itest1[acmag]=0
alter @itest2[acmag]=1
ac lin 1 100 100
let admittance2_real = real(-1/(v(a2p)-v(a2n)))
let admittance2_imag = imag(-1/(v(a2p)-v(a2n)))
echo "admittance2_real = $&admittance2_real"
echo "admittance2_imag = $&admittance2_imag"

source benches/cpu_time.sp
.endc
.end
