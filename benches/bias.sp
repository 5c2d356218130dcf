bias generator operating point
vdd     vdd   0     {vdd}
iref    vdd   iref  1u
rref    iref  0     1g
cref    iref  0     1p
xbias   vdd   0     iref nb nbc pb pbc feed bias_gen
vfeed   feed_sense 0 0.7
* feed test load only
rfeed   feed  feed_sense 1k
.control
tran 1u 200u
meas tran vnb   find v(nb)    at=199u
meas tran vnbc  find v(nbc)   at=199u
meas tran vpb   find v(pb)    at=199u
meas tran vpbc  find v(pbc)   at=199u
meas tran vrefmid find v(xbias.ref_mid) at=199u
meas tran vprmid find v(xbias.pr_mid) at=199u
meas tran ifeed find i(vfeed) at=199u
meas tran isup  avg i(vdd) from=150u to=199u
meas tran vsu find v(xbias.su) at=199u
.endc
.end
