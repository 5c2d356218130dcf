copier bench: unit array and trim comparator through seven trim decisions
* ==============================================================================
* copier.sp    Trim comparator deciding unit cells against the reference
* ==============================================================================

.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsupply      vdd          vss  {vdd}
vground      vss          0    0
iref         vdd          iref 1u
rref         iref         vss  1g
cref         iref         vss  1p
xbias        vdd vss iref nb nbc pb pbc iu_feed  bias_gen

* ------------------------------------------------------------------------------
* First integrator inputs
* ------------------------------------------------------------------------------
xload_p      outp outp vdd vdd       sky130_fd_pr__pfet_01v8  w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode near 1 V, like the integrator input
xload_n      outn outn vdd vdd       sky130_fd_pr__pfet_01v8  w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode near 1 V, like the integrator input

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
* Hold the latches' balanced pattern: cells 0 to 2 on outp, 4 to 6 on outn and
* cell 3 split.
vhigh        level_drive  vss  {vdd}
rhigh        level_drive  high 1k
rlow         vss          low  1k
ven          en_drive     vss  pwl(0 0 1u 0 1.005u {vdd})
ren          en_drive     en   1k

* ------------------------------------------------------------------------------
* Decision sequence
* ------------------------------------------------------------------------------
* Decisions test cell 0 at codes 0, 17, 31, 12, 16, 16 and 16. Codes 0 and 31
* leave the bus far above and below its stored level for the next store. The
* last two move the store fall and the bus swap by 2 ns against each other,
* both ways.
vstore     store_drive    vss pwl(
+ 0.0000u {vdd} 11.7180u {vdd} 11.7230u 0 19.5300u 0 19.5350u {vdd}
+ 31.2480u {vdd} 31.2530u 0 39.0600u 0 39.0650u {vdd} 50.7780u {vdd}
+ 50.7830u 0 58.5900u 0 58.5950u {vdd} 70.3080u {vdd} 70.3130u 0 78.1200u 0
+ 78.1250u {vdd} 89.8380u {vdd} 89.8430u 0 97.6500u 0 97.6550u {vdd}
+ 109.3700u {vdd} 109.3750u 0 117.1800u 0 117.1850u {vdd} 128.8960u {vdd}
+ 128.9010u 0)

vsense     sense_drive    vss pwl(
+ 0.0000u 0 13.6710u 0 13.6760u {vdd} 17.5770u {vdd} 17.5820u 0 33.2010u 0
+ 33.2060u {vdd} 37.1070u {vdd} 37.1120u 0 52.7310u 0 52.7360u {vdd}
+ 56.6370u {vdd} 56.6420u 0 72.2610u 0 72.2660u {vdd} 76.1670u {vdd}
+ 76.1720u 0 91.7910u 0 91.7960u {vdd} 95.6970u {vdd} 95.7020u 0 111.3210u 0
+ 111.3260u {vdd} 115.2270u {vdd} 115.2320u 0 130.8510u 0 130.8560u {vdd}
+ 134.7570u {vdd} 134.7620u 0)

vsel7      sel7_drive     vss pwl(
+ 0.0000u {vdd} 12.6945u {vdd} 12.6995u 0 19.5300u 0 19.5350u {vdd}
+ 32.2245u {vdd} 32.2295u 0 39.0600u 0 39.0650u {vdd} 51.7545u {vdd}
+ 51.7595u 0 58.5900u 0 58.5950u {vdd} 71.2845u {vdd} 71.2895u 0 78.1200u 0
+ 78.1250u {vdd} 90.8145u {vdd} 90.8195u 0 97.6500u 0 97.6550u {vdd}
+ 110.3425u {vdd} 110.3475u 0 117.1800u 0 117.1850u {vdd} 129.8765u {vdd}
+ 129.8815u 0)

vsel0      sel0_drive     vss pwl(
+ 0.0000u 0 12.6945u 0 12.6995u {vdd} 19.5300u {vdd} 19.5350u 0 32.2245u 0
+ 32.2295u {vdd} 39.0600u {vdd} 39.0650u 0 51.7545u 0 51.7595u {vdd}
+ 58.5900u {vdd} 58.5950u 0 71.2845u 0 71.2895u {vdd} 78.1200u {vdd}
+ 78.1250u 0 90.8145u 0 90.8195u {vdd} 97.6500u {vdd} 97.6550u 0 110.3425u 0
+ 110.3475u {vdd} 117.1800u {vdd} 117.1850u 0 129.8765u 0 129.8815u {vdd})

vtrim0     trim0_drive    vss pwl(
+ 0.0000u 0 19.5300u 0 19.5350u {vdd} 58.5900u {vdd} 58.5950u 0)

vtrim1     trim1_drive    vss pwl(
+ 0.0000u 0 39.0600u 0 39.0650u {vdd} 58.5900u {vdd} 58.5950u 0)

vtrim2     trim2_drive    vss pwl(
+ 0.0000u 0 39.0600u 0 39.0650u {vdd} 78.1200u {vdd} 78.1250u 0)

vtrim3     trim3_drive    vss pwl(
+ 0.0000u 0 39.0600u 0 39.0650u {vdd} 78.1200u {vdd} 78.1250u 0)

vtrim4     trim4_drive    vss pwl(
+ 0.0000u 0 19.5300u 0 19.5350u {vdd} 58.5900u {vdd} 58.5950u 0 78.1200u 0
+ 78.1250u {vdd})

rstore       store_drive  store 1k
rsense       sense_drive  sense 1k
rsel7        sel7_drive   sel7  1k
rsel0        sel0_drive   sel0  1k
rtrim0       trim0_drive  trim0 1k
rtrim1       trim1_drive  trim1 1k
rtrim2       trim2_drive  trim2 1k
rtrim3       trim3_drive  trim3 1k
rtrim4       trim4_drive  trim4 1k
vclock       clock_drive  vss  pulse(0 {vdd} 0 5n 5n 971.5n 1953n)
rclock       clock_drive  clk  1k

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xarray vdd vss high high high high low low low low low low high high high high
+ trim0 trim1 trim2 trim3 trim4 low low low low high low low low low high
+ low low low low high low low low low high low low low low high low low low low high
+ sel0 low low low low low low sel7 outp outn array_bus iu_feed low en unit_array
vbus         array_bus    cal_bus 0
xcmp vdd vss cal_bus en store sense clk cmp pb trim_comparator
cload        cmp          vss  10f

* Test code 12, four steps below the reference's code 16. Code 15 sinks within
* 0.015% of code 16 at every corner, because the series trim stacks carry more
* than their share at the major carry, and code 14 (0.21% below at tt) lies
* inside the copier's common offset, which every cell shares in calibration.

.control
save v(vdd) v(cmp) v(cal_bus) v(xcmp.amp_in) i(vbus) @m.xcmp.xcopier.msky130_fd_pr__pfet_01v8_lvt[id]
* bound the step at the project's 100 ns, which tran would otherwise take from
* its print step
tran 100n 136.76u 0 100n
meas tran cmp0 find v(cmp) at=19.5100u
meas tran sensed0 find v(xcmp.amp_in) at=17.5670u
meas tran cmp1 find v(cmp) at=39.0400u
meas tran sensed1 find v(xcmp.amp_in) at=37.0970u
meas tran cmp2 find v(cmp) at=58.5700u
meas tran sensed2 find v(xcmp.amp_in) at=56.6270u
meas tran cmp3 find v(cmp) at=78.1000u
meas tran sensed3 find v(xcmp.amp_in) at=76.1570u
meas tran cmp4 find v(cmp) at=97.6300u
meas tran sensed4 find v(xcmp.amp_in) at=95.6870u
meas tran cmp5 find v(cmp) at=117.1600u
meas tran sensed5 find v(xcmp.amp_in) at=115.2170u
meas tran cmp6 find v(cmp) at=136.6900u
meas tran sensed6 find v(xcmp.amp_in) at=134.7470u
meas tran cell1 avg i(vbus) from=33.2010u to=37.1070u
meas tran cell3 avg i(vbus) from=72.2610u to=76.1670u
meas tran copier_end1 find @m.xcmp.xcopier.msky130_fd_pr__pfet_01v8_lvt[id] at=31.2460u
meas tran reference_end1 find i(vbus) at=31.2460u
meas tran bus_left1 find v(cal_bus) at=19.5280u
meas tran bus_stored1 find v(cal_bus) at=31.2460u
meas tran copier_end3 find @m.xcmp.xcopier.msky130_fd_pr__pfet_01v8_lvt[id] at=70.3060u
meas tran reference_end3 find i(vbus) at=70.3060u
meas tran bus_left3 find v(cal_bus) at=58.5880u
meas tran bus_stored3 find v(cal_bus) at=70.3060u
meas tran supply find v(vdd) at=1u

let half = supply / 2
let right = (cmp0 lt half) + (cmp1 gt half) + (cmp2 gt half) + (cmp3 lt half)
let sensitivity = abs(sensed1 - sensed3) / abs(cell1 - cell3)
let shift_a = abs(sensed5 - sensed4) / sensitivity
let shift_b = abs(sensed6 - sensed4) / sensitivity
let shift = 1e9 * (shift_a * (shift_a gt shift_b) + shift_b * (shift_b ge shift_a))
let settle1 = 100 * abs(copier_end1 + reference_end1) / 420n
let settle3 = 100 * abs(copier_end3 + reference_end3) / 420n
let settle = settle1 * (settle1 gt settle3) + settle3 * (settle3 ge settle1)
let away1 = abs(bus_left1 - bus_stored1)
let away3 = abs(bus_left3 - bus_stored3)
let away = away1 * (away1 gt away3) + away3 * (away3 ge away1)
let reference = 1e9 * abs(reference_end1)
echo "decisions_correct = $&right"
echo "store_settle_pct = $&settle"
echo "skew_shift_na = $&shift"
echo "bus_start_away_v = $&away"
echo "reference_na = $&reference"

* CPU time of the process
source benches/cpu_time.sp
.endc

.end
