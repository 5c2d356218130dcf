JUJAC model parameters of the unit array
* ==============================================================================
* array.sp    Unit current of every cell at every trim code
* ==============================================================================
.include cells/unit_array.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------
vdd        vdd      0      dc {vdd}
iref       vdd      iref   dc 1u
rref       iref     0      1g
cref       iref     0      1p
xbias      vdd 0 iref nb nbc pb pbc iu_feed  bias_gen

* ------------------------------------------------------------------------------
* Outputs at the integrator's input level; voutp and vcal are the ammeters
* ------------------------------------------------------------------------------
voutp      outp     0      {input_level}
voutn      outn     0      {input_level}
vcal       cal_bus  0      {bus_level}

* ------------------------------------------------------------------------------
* Control lines; the run sets each by its gain. A cell with q and qb both low
* dumps its current to vdd, so the ammeters see one cell and the leakage of the
* others' open switches, which cancels between outp and outn
* ------------------------------------------------------------------------------
* Every cell's trim follows the five bit lines, since one cell at a time is read
eq0       q0      0 vdd 0 0
eq1       q1      0 vdd 0 0
eq2       q2      0 vdd 0 0
eq3       q3      0 vdd 0 0
eq4       q4      0 vdd 0 0
eq5       q5      0 vdd 0 0
eq6       q6      0 vdd 0 0
eqb0      qb0     0 vdd 0 0
eqb1      qb1     0 vdd 0 0
eqb2      qb2     0 vdd 0 0
eqb3      qb3     0 vdd 0 0
eqb4      qb4     0 vdd 0 0
eqb5      qb5     0 vdd 0 0
eqb6      qb6     0 vdd 0 0
esel0     sel0    0 vdd 0 0
esel1     sel1    0 vdd 0 0
esel2     sel2    0 vdd 0 0
esel3     sel3    0 vdd 0 0
esel4     sel4    0 vdd 0 0
esel5     sel5    0 vdd 0 0
esel6     sel6    0 vdd 0 0
esel7     sel7    0 vdd 0 0
* The bit lines follow the code, swept as a voltage
vcode      code     0      dc 0
bbit0      bit0    0      v = {vdd}*(floor(v(code)/1+1e-6) - 2*floor(v(code)/2+1e-6))
bbit1      bit1    0      v = {vdd}*(floor(v(code)/2+1e-6) - 2*floor(v(code)/4+1e-6))
bbit2      bit2    0      v = {vdd}*(floor(v(code)/4+1e-6) - 2*floor(v(code)/8+1e-6))
bbit3      bit3    0      v = {vdd}*(floor(v(code)/8+1e-6) - 2*floor(v(code)/16+1e-6))
bbit4      bit4    0      v = {vdd}*(floor(v(code)/16+1e-6) - 2*floor(v(code)/32+1e-6))

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xunits     vdd 0 q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4
+ bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4
+ bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4
+ bit0 bit1 bit2 bit3 bit4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn cal_bus iu_feed 0 vdd  unit_array

* A trim step is 0.15% of the cell current, so the solution must hold far finer
.options reltol=1e-7 abstol=1e-16 vntol=1e-9

.control
* a failed operating point must fail, not turn into a transient; Newton first
optran 0 1 1 0 10u 0
set numdgt = 12
save i(voutp) i(voutn) i(vcal)

* Reference cell and every cell at mid-scale on the calibration bus
alter vcode dc = 16
foreach cell 7 0 1 2 3 4 5 6
  alter esel$cell gain = 1
  op
  let current = -i(vcal)
  echo "bus_$cell = $&current"
  alter esel$cell gain = 0
end

* Each cell alone, steered to outp at code 0, each bit alone and code 31, then
* to outn at mid-scale. Its share is what it sinks from one side less what its
* open switch leaks from the other. An idle bit dumps its current to vdd, so
* the other codes follow by sum, which code 31 checks.
foreach cell 0 1 2 3 4 5 6
  alter eq$cell gain = 1
  foreach code 0 1 2 4 8 16 31
    alter vcode dc = $code
    op
    let current = i(voutn) - i(voutp)
    echo "cell_$cell = $&current"
  end
  alter eq$cell gain = 0
  alter eqb$cell gain = 1
  alter vcode dc = 16
  op
  let current = i(voutp) - i(voutn)
  echo "cell_outn_$cell = $&current"
  alter eqb$cell gain = 0
end

source benches/cpu_time.sp
.endc
.end
