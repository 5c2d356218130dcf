JUJAC model parameters of the loop delay
* ==============================================================================
* delay.sp    Clock edge to unit current, through a latch and a cell
* ==============================================================================
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------
vdd        vdd      0      {vdd}
iref       vdd      iref   1u
rref       iref     0      1g
cref       iref     0      1p
xbias      vdd 0 iref nb nbc pb pbc iu_feed  bias_gen

* ------------------------------------------------------------------------------
* Clock through the flash's buffer, data away from both edges
* ------------------------------------------------------------------------------
vclk       clk_src  0      pulse(0 {vdd} 100n 5n 5n 971.56n 1953.125n)
rclk       clk_src  clk    1k
cclk       clk      0      10f   $ wire
xclk1_p    clk1     clk    vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk1_n    clk1     clk    0   0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk2_p    clkbuf   clk1   vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk2_n    clkbuf   clk1   0   0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cclkbuf    clkbuf   0      2f    $ wire
xphases    vdd 0 clkbuf pm pmb ps psb  clock_phases
cpm        pm       0      10f   $ six more latches
cpmb       pmb      0      10f   $ six more latches
cps        ps       0      10f   $ six more latches
cpsb       psb      0      10f   $ six more latches

* data rises before the second rising edge and falls before the third
vdata      data_src 0      pwl(0 0 1.5u 0 1.505u {vdd} 3.5u {vdd} 3.505u 0)
rdata      data_src data   1k
cdata      data     0      5f    $ wire
xlatch     vdd 0 data pm pmb ps psb 0 q qb  latch

* ------------------------------------------------------------------------------
* Array, cell 0 steered by the latch, the others held
* ------------------------------------------------------------------------------
voutp      outp     0      {input_level}
voutn      outn     0      {input_level}
vcal       cal_bus  0      {input_level}
xunits     vdd 0 q 0 0 0 0 0 0 qb vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0
+ outp outn cal_bus iu_feed 0 0  unit_array

.control
save v(clk) i(voutp)
* bound the step, since the latch regenerates
tran 1n 4.6u 0 1n
meas tran edge_rise when v(clk)=@half_supply@ rise=2
meas tran edge_fall when v(clk)=@half_supply@ rise=3
meas tran low  find i(voutp) at=1.9u
meas tran high find i(voutp) at=3.9u
let middle = (low + high)/2
meas tran steer_on  when i(voutp)=middle td=1.9u cross=1
meas tran steer_off when i(voutp)=middle td=3.9u cross=1
let delay = ((steer_on - edge_rise) + (steer_off - edge_fall))/2
echo "delay_s = $&delay"

source benches/cpu_time.sp
.endc
.end
