JUJAC bias generator start-up against its operating point
* ==============================================================================
* bias.sp    Bias start-up after 1 us and 1 ms supply ramps
* ==============================================================================
.include cells/unit_array.spice

.param ramp    = 1u
.param release = 1

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The DC values serve the operating point at full supply, the ramps the transients
vdd        vdd      0      dc {vdd} pwl(0 0 {ramp} {vdd})
* the reference source powers up with the rail, as an on-chip one would
iref       vdd      iref   dc 1u    pwl(0 0 {ramp} 1u)
rref       iref     0      1g
cref       iref     0      1p

* ------------------------------------------------------------------------------
* Bias generator
* ------------------------------------------------------------------------------
xbias      vdd 0 iref nb nbc pb pbc iu_feed  bias_gen

* ------------------------------------------------------------------------------
* Modulator loads
* ------------------------------------------------------------------------------
* Gate areas of the blocks on each bias net, as MOS capacitors of the same kind:
* nb 141 um2 (detectors), nbc 16.6 um2 (integ2, d2s), pb 248 um2 (integ2, d2s,
* references, copier stages and park feed), pbc 78 um2 (integ1, integ2, d2s,
* references)
xload_nb        0  nb   0   0    sky130_fd_pr__nfet_01v8      w=8.82  l=16   ad=2.558  as=2.558  pd=18.22  ps=18.22  $ detector loads and starves
xload_nbc       0  nbc  0   0    sky130_fd_pr__nfet_01v8      w=16.58 l=1    ad=4.808  as=4.808  pd=33.74  ps=33.74  $ NMOS cascodes
xload_pb        vdd pb  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=62    l=4    ad=17.98  as=17.98  pd=124.58 ps=124.58 $ PMOS mirrors
xload_pbc       vdd pbc vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=78.36 l=1    ad=22.72  as=22.72  pd=157.3  ps=157.3  $ PMOS cascodes

* ------------------------------------------------------------------------------
* Unit array
* ------------------------------------------------------------------------------
* The array loads iu_feed with its own diode, cascode and trim bias, as in the
* core. Cells 0 to 2 steer to outp and 3 to 6 to outn at mid-scale trim, as in
* conversion. vfeed reads the feed current, since the extracted array's
* devices are renumbered.
vfeed      iu_feed  iu_array  0
xunits     vdd 0 vdd vdd vdd 0 0 0 0
+ 0 0 0 vdd vdd vdd vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 vdd  0 0 0 0 vdd  0 0 0 0 vdd
+ 0 0 0 0 0 0 0 0
+ outp outn cal_bus iu_array cal_array 0  unit_array

* cal rises with the rail, as the logic's reset holds it, and falls at release
vcal_array cal_source 0    dc 0     pwl(0 0 {ramp} {vdd} {release} {vdd} {release+5n} 0)
rcal_array cal_source cal_array 1k

* integ1's inputs, which come up with the rail
voutp      outp     0      dc 1.0   pwl(0 0 {ramp} 1.0)
voutn      outn     0      dc 1.0   pwl(0 0 {ramp} 1.0)
xbus       cal_bus  cal_bus  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copier's input diode

.control
* a failed operating point must fail, not turn into a transient
optran 1 1 1 0 10u 0
set failed = 0

* ------------------------------------------------------------------------------
* Operating point at full supply
* ------------------------------------------------------------------------------
save v(nb) v(nbc) v(pb) v(pbc) v(iu_feed) v(xbias.su) vfeed#branch v(xunits.ncas) v(xunits.ntrim)
op
if $sim_status = 0
  let feed_na = 1e9*vfeed#branch
  let nb_v = v(nb)
  let nbc_v = v(nbc)
  let pb_v = v(pb)
  let pbc_v = v(pbc)
  let iu_feed_v = v(iu_feed)
  echo "nb_v_op = $&nb_v"
  echo "nbc_v_op = $&nbc_v"
  echo "pb_v_op = $&pb_v"
  echo "pbc_v_op = $&pbc_v"
  echo "iu_feed_v_op = $&iu_feed_v"
  echo "iu_feed_na_op = $&feed_na"

  * gate of the start-up kick, off in operation
  let kick_gate_mv = 1000*v(xbias.su)
  echo "kick_gate_mv = $&kick_gate_mv"
  set op_values = ( $&nb_v $&nbc_v $&pb_v $&pbc_v $&iu_feed_v $&feed_na )

  * The array's cascode and trim gates, outside the startup row, ntrim in rows
  * of its own
  let ncas_v = v(xunits.ncas)
  let ntrim_v = v(xunits.ntrim)
  echo "ncas_v_op = $&ncas_v"
  echo "ntrim_v_op = $&ntrim_v"
  set ncas_op = "$&ncas_v"
  set ntrim_op = "$&ntrim_v"
else
  echo "operating point failed"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Supply ramps
* ------------------------------------------------------------------------------
* Read each node 50 us after the ramp ends, and the last time after the ramp
* that it stood more than 1 mV from that value. A reset drops the save list.
foreach case 1u 1m
  alterparam ramp = $case
  reset
  optran 1 1 1 0 10u 0
  save v(nb) v(nbc) v(pb) v(pbc) v(iu_feed) vfeed#branch v(xunits.ncas) v(xunits.ntrim)
  let ramp_s = $case
  let stop_s = ramp_s + 50u
  let bound_s = ramp_s/20
  if bound_s > 1u
    let bound_s = 1u
  end
  set stop = "$&stop_s"
  let settle_s = ramp_s + 30u
  set settle = "$&settle_s"
  set bound = "$&bound_s"
  tran 10n $stop 0 $bound
  let last = length(time) - 1
  if $sim_status = 0 & time[last] > 0.999*$stop
    let feed = vfeed#branch
    let feed_na = 1e9*feed[last]
    let nb_v = v(nb)[last]
    let nbc_v = v(nbc)[last]
    let pb_v = v(pb)[last]
    let pbc_v = v(pbc)[last]
    let iu_feed_v = v(iu_feed)[last]
    let away = abs(v(nb) - nb_v) gt 1m
    let away = away or (abs(v(nbc) - nbc_v) gt 1m)
    let away = away or (abs(v(pb) - pb_v) gt 1m)
    let away = away or (abs(v(pbc) - pbc_v) gt 1m)
    let away = away or (abs(v(iu_feed) - iu_feed_v) gt 1m)
    let settle_us = 1e6*(vecmax(time*away) - $case)
    if settle_us < 0
      let settle_us = 0
    end
    echo "nb_v_ramp_$case = $&nb_v"
    echo "nbc_v_ramp_$case = $&nbc_v"
    echo "pb_v_ramp_$case = $&pb_v"
    echo "pbc_v_ramp_$case = $&pbc_v"
    echo "iu_feed_v_ramp_$case = $&iu_feed_v"
    echo "iu_feed_na_ramp_$case = $&feed_na"
    echo "settle_us_ramp_$case = $&settle_us"
    meas tran ntrim_settled find v(xunits.ntrim) at=$settle
    let ntrim_settle_mv = 1000*(ntrim_settled - $ntrim_op)
    echo "ntrim_settle_mv_ramp_$case = $&ntrim_settle_mv"
    set ntrim_settle_$case = "$&ntrim_settle_mv"
    let ncas_from_op_mv = 1000*(v(xunits.ncas)[last] - $ncas_op)
    let ntrim_from_op_mv = 1000*(v(xunits.ntrim)[last] - $ntrim_op)
    echo "ncas_mv_from_op_ramp_$case = $&ncas_from_op_mv"
    echo "ntrim_mv_from_op_ramp_$case = $&ntrim_from_op_mv"
    set ramp_$case = ( $&nb_v $&nbc_v $&pb_v $&pbc_v $&iu_feed_v $&feed_na )
  else
    echo "transient after the $case ramp failed"
    set failed = 1
  end
end

* ------------------------------------------------------------------------------
* ntrim boost let go
* ------------------------------------------------------------------------------
* Release cal 700 us after a 1 us ramp, as done does after the search, and
* read ntrim's largest step from its operating point over the next 100 us
if $failed = 0
  alterparam ramp = 1u
  alterparam release = 700u
  reset
  optran 1 1 1 0 10u 0
  save v(xunits.ntrim)
  tran 100n 800u 0 1u
  if $sim_status = 0
    meas tran ntrim_held find v(xunits.ntrim) at=699u
    meas tran ntrim_high max v(xunits.ntrim) from=700u to=800u
    meas tran ntrim_low  min v(xunits.ntrim) from=700u to=800u
    let held_mv = 1000*(ntrim_held - $ntrim_op)
    let high_mv = 1000*(ntrim_high - $ntrim_op)
    let low_mv  = 1000*(ntrim_low - $ntrim_op)
    let release_mv = max(abs(high_mv), abs(low_mv))
    echo "ntrim_held_mv = $&held_mv"
    echo "ntrim_release_high_mv = $&high_mv"
    echo "ntrim_release_low_mv = $&low_mv"
    echo "ntrim_release_mv = $&release_mv"
    let settle_1u = abs($ntrim_settle_1u)
    let settle_1m = abs($ntrim_settle_1m)
    let settle_mv = max(settle_1u, settle_1m)
    echo "ntrim_settle_mv = $&settle_mv"
  else
    echo "transient of the release failed"
    set failed = 1
  end
end

* ------------------------------------------------------------------------------
* Largest disagreement
* ------------------------------------------------------------------------------
if $failed = 0
  setplot const
  let readings = vector(18)
  let index = 0
  foreach value $op_values $ramp_1u $ramp_1m
    let readings[index] = $value
    let index = index + 1
  end
  let worst_mv = 0
  let node = 0
  while node < 5
    let three = vector(3)
    let three[0] = readings[node]
    let three[1] = readings[node + 6]
    let three[2] = readings[node + 12]
    let spread_mv = 1000*(vecmax(three) - vecmin(three))
    if spread_mv > worst_mv
      let worst_mv = spread_mv
    end
    let node = node + 1
  end
  let three[0] = readings[5]
  let three[1] = readings[11]
  let three[2] = readings[17]
  let feed_spread_pct = 100*(vecmax(three) - vecmin(three))/mean(three)
  echo "iu_feed_spread_pct = $&feed_spread_pct"
  echo "startup_disagreement_mv = $&worst_mv"
else
  echo "startup_disagreement_mv = failed"
end

* CPU time of the process
source benches/cpu_time.sp
.endc
.end
