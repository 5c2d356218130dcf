JUJAC unit array, trim step of every bit of every cell
* ==============================================================================
* trim_step.sp    Trim steps of the unit array at the operating point
* ==============================================================================
.include cells/unit_array.spice
* The bias is the bench's source, read from the schematic like the reference
.include cells/bias_gen.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd        vdd      0      dc {vdd}
iref       vdd      iref   dc 1u
rref       iref     0      1g
cref       iref     0      1p

xbias      vdd 0 iref nb nbc pb pbc iu_feed  bias_gen

* ------------------------------------------------------------------------------
* Outputs at the integrator's input level; voutp is the ammeter
* ------------------------------------------------------------------------------
voutp      outp     0      1.0
voutn      outn     0      1.0
vcal       cal_bus  0      1.0

* ------------------------------------------------------------------------------
* Control lines, all low; the run raises one at a time by its gain
* ------------------------------------------------------------------------------
eq0   q0    0 vdd 0 0
eq1   q1    0 vdd 0 0
eq2   q2    0 vdd 0 0
eq3   q3    0 vdd 0 0
eq4   q4    0 vdd 0 0
eq5   q5    0 vdd 0 0
eq6   q6    0 vdd 0 0
eqb0   qb0   0 vdd 0 0
eqb1   qb1   0 vdd 0 0
eqb2   qb2   0 vdd 0 0
eqb3   qb3   0 vdd 0 0
eqb4   qb4   0 vdd 0 0
eqb5   qb5   0 vdd 0 0
eqb6   qb6   0 vdd 0 0
esel0   sel0  0 vdd 0 0
esel1   sel1  0 vdd 0 0
esel2   sel2  0 vdd 0 0
esel3   sel3  0 vdd 0 0
esel4   sel4  0 vdd 0 0
esel5   sel5  0 vdd 0 0
esel6   sel6  0 vdd 0 0
esel7   sel7  0 vdd 0 0
etrim0   trim0  0 vdd 0 0
etrim1   trim1  0 vdd 0 0
etrim2   trim2  0 vdd 0 0
etrim3   trim3  0 vdd 0 0
etrim4   trim4  0 vdd 0 0
etrim5   trim5  0 vdd 0 0
etrim6   trim6  0 vdd 0 0
etrim7   trim7  0 vdd 0 0
etrim8   trim8  0 vdd 0 0
etrim9   trim9  0 vdd 0 0
etrim10  trim10 0 vdd 0 0
etrim11  trim11 0 vdd 0 0
etrim12  trim12 0 vdd 0 0
etrim13  trim13 0 vdd 0 0
etrim14  trim14 0 vdd 0 0
etrim15  trim15 0 vdd 0 0
etrim16  trim16 0 vdd 0 0
etrim17  trim17 0 vdd 0 0
etrim18  trim18 0 vdd 0 0
etrim19  trim19 0 vdd 0 0
etrim20  trim20 0 vdd 0 0
etrim21  trim21 0 vdd 0 0
etrim22  trim22 0 vdd 0 0
etrim23  trim23 0 vdd 0 0
etrim24  trim24 0 vdd 0 0
etrim25  trim25 0 vdd 0 0
etrim26  trim26 0 vdd 0 0
etrim27  trim27 0 vdd 0 0
etrim28  trim28 0 vdd 0 0
etrim29  trim29 0 vdd 0 0
etrim30  trim30 0 vdd 0 0
etrim31  trim31 0 vdd 0 0
etrim32  trim32 0 vdd 0 0
etrim33  trim33 0 vdd 0 0
etrim34  trim34 0 vdd 0 0

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xunits     vdd 0 q0 q1 q2 q3 q4 q5 q6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ outp outn cal_bus iu_feed 0 vdd  unit_array

* A step is 0.15% of the cell current, so the solution must hold far finer
.options reltol=1e-7 abstol=1e-16 vntol=1e-9

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Each cell in turn is steered to outp with its trim at zero, then each bit
* alone is raised. The step is bit k's change over 2^k, in percent of the
* cell at code 16. The reference cell's trim is tied inside the array.
.control
* a failed operating point must fail, not turn into a transient
optran 1 1 1 0 10u 0
set numdgt = 12
save i(voutp) i(vcal) v(iu_feed)
op
let feed = v(iu_feed)
echo "iu_feed_v = $&feed"

* Every op makes a new plot, so running values are kept in shell variables
set smallest = 1
set largest  = 0
foreach cell 0 1 2 3 4 5 6
  alter eq$cell gain = 1
  op
  let now = -i(voutp)
  set base = "$&now"
  foreach bit 4 3 2 1 0
    let line = 5*$cell + $bit
    set line = "$&line"
    alter etrim$line gain = 1
    op
    let now = -i(voutp)
    if $bit = 4
      set unit = "$&now"
      let unit_na = 1e9*now
      echo "unit_current_na_$cell = $&unit_na"
    end
    let step = 100*(now - $base)/(2^$bit)/$unit
    echo "trim_step_pct = $&step"
    let smallest = $smallest
    let largest  = $largest
    if step < smallest
      set smallest = "$&step"
    end
    if step > largest
      set largest = "$&step"
    end
    alter etrim$line gain = 0
  end
  alter eq$cell gain = 0
end
echo "trim_step_min_pct = $smallest"
echo "trim_step_max_pct = $largest"

* The reference cell on the calibration bus, at its tied code 16
alter esel7 gain = 1
op
let reference_na = -1e9*i(vcal)
echo "reference_current_na = $&reference_na"

* CPU time of the process, as benches/cpu_time.sp reads it
shell cat /proc/$$/stat | tr [:blank:] Q | cut -dQ -f14-15 | tr Q + | dd of=cpu_ticks.txt status=none
shell getconf CLK_TCK | dd of=cpu_clock.txt status=none
fopen usage cpu_ticks.txt
fread ticks $usage length
fclose $usage
fopen usage cpu_clock.txt
fread clock $usage length
fclose $usage
let seconds = ($ticks) / $clock
echo cpu_seconds = $&seconds
.endc

.end
