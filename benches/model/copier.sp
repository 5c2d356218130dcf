JUJAC model parameters of the trim comparator
* ==============================================================================
* copier.sp    Copier offset by bisection, noise of a decision
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsupply      vdd          0    {vdd}
iref         vdd          iref 1u
rref         iref         0    1g
cref         iref         0    1p
xbias        vdd 0 iref nb nbc pb pbc iu_feed  bias_gen
xfeed        iu_feed iu_feed 0 0  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feed load

* ------------------------------------------------------------------------------
* Bus currents
* ------------------------------------------------------------------------------
* The reference cell sinks its current from the bus, then at the bus swap the
* cell under test sinks that plus the trial difference
ibus         cal_bus      0    dc @reference@ ac 1
rbus         cal_bus      0    1g
vstep        step         0    pwl(0 0 12.6995u 0 12.7045u 1)
vtrial       trial        0    dc 0
bdelta       cal_bus      0    i = 1e-9*v(trial)*v(step)
cbus         cal_bus      0    200f   $ array bus wire and switches

* ------------------------------------------------------------------------------
* Decision sequence of the first decision
* ------------------------------------------------------------------------------
ven          en_drive     0    {vdd}
vstore       store_drive  0    pwl(0 {vdd} 11.7180u {vdd} 11.7230u 0)
vsense       sense_drive  0    pwl(0 0 13.6710u 0 13.6760u {vdd} 17.5770u {vdd} 17.5820u 0)
vclock       clock_drive  0    pulse(0 {vdd} 0 5n 5n 971.5n 1953n)
ren          en_drive     en   1k
rstore       store_drive  store 1k
rsense       sense_drive  sense 1k
rclock       clock_drive  clk  1k

xcmp         vdd 0 cal_bus en store sense clk cmp pb  trim_comparator
cload        cmp          0    10f

.control
* a failed operating point must fail, not turn into a transient; Newton first
optran 0 1 1 0 10u 0
set numdgt = 10

* Stored gate noise, sampled as store opens, and the copier's own current
* noise over the two sense cycles (1 / (2 x 3.9 us)). Both come from .noise in
* the store state, with the copier diode-connected.
op
let bus_level = v(cal_bus)
echo "bus_level_v = $&bus_level"
let held_start = v(xcmp.held)
set held_start = "$&held_start"
noise v(xcmp.held) ibus dec 10 1 10g
let held_noise = onoise_total
echo "held_noise_v = $&held_noise"
set held_noise = "$&held_noise"
noise v(xcmp.held) ibus dec 10 1 128k
let sense_noise = inoise_total
echo "sense_noise_a = $&sense_noise"

* Transconductance from the stored gate to the bus current
alter ibus dc = @reference_up@
op
let held_moved = v(xcmp.held)
let transconductance = abs(0.01*@reference@/(held_moved - $held_start))
echo "held_transconductance_s = $&transconductance"
alter ibus dc = @reference@

* Offset by bisection of the cell's difference in nA, 2^-9 of a 6 nA span
save v(cmp)
set low = -3
set high = 3
foreach trial 1 2 3 4 5 6 7 8 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vtrial dc = $middle
  tran 100n 20u 0 100n
  meas tran decision find v(cmp) at=19.51u
  let above = decision gt @half_supply@
  if above
    set high = $middle
  else
    set low = $middle
  end
end
let offset = 1e-9*($low + $high)/2
echo "copier_offset_a = $&offset"

source benches/cpu_time.sp
.endc
.end
