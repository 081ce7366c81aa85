sauref power-up on a 1 ms supply ramp, range pins low, vdl absent until 1 ms after avdd is up
.include ../circuits/sauref.spice

* supplies through their source resistance
vsup sup 0 pwl(0 0 1m {vdd})
rsup sup avdd 10
vdlsrc dlsrc 0 pwl(0 0 2m 0 2.1m {vdl})
rdl dlsrc vdl 10
vrange rangesrc 0 0
rrange rangesrc range 1k
rrange12 rangesrc range12 1k

xdut avdd 0 vdl range range12 0 0 0 0 0 0 vref sauref
rload vref 0 100k
cload vref 0 5p

.control
set num_threads=1
save v(vref) v(sup) v(xdut.xchain.xrangenet.sello) v(xdut.xchain.xrangenet.selhi) v(xdut.xchain.xrangenet.selbase) v(xdut.xchain.xrangenet.seltop)
* at the default 1 us maximum step the q2 array stopped the run on a time step at 0.26 to 0.34 ms at three
* cold crossings once the trim block was in
tran 1u 2.2m 0 100n

* vdl absent, from the end of the ramp until vdl starts
meas tran vref_absent avg v(vref) from=1.9m to=2m
meas tran sello_absent find v(xdut.xchain.xrangenet.sello) at=2m
meas tran selhi_absent find v(xdut.xchain.xrangenet.selhi) at=2m
meas tran selbase_absent find v(xdut.xchain.xrangenet.selbase) at=2m
meas tran seltop_absent find v(xdut.xchain.xrangenet.seltop) at=2m

* vdl present, range pins still low
meas tran vref_late avg v(vref) from=2.18m to=2.2m
meas tran sello_late find v(xdut.xchain.xrangenet.sello) at=2.2m
meas tran selhi_late find v(xdut.xchain.xrangenet.selhi) at=2.2m
meas tran selbase_late find v(xdut.xchain.xrangenet.selbase) at=2.2m
meas tran seltop_late find v(xdut.xchain.xrangenet.seltop) at=2.2m

* the tap counts as 0.6 V only with both latches low, each with its two sides at least half a supply apart
let supply = v(sup)[length(v(sup)) - 1]
let error_absent = 100*(vref_absent/0.6 - 1)
let error_late = 100*(vref_late/0.6 - 1)
let low_absent = ((sello_absent - selhi_absent) gt 0.5*supply)*((selbase_absent - seltop_absent) gt 0.5*supply)
let low_late = ((sello_late - selhi_late) gt 0.5*supply)*((selbase_late - seltop_late) gt 0.5*supply)

* from avdd reaching 3.0 V until vref stays within 1% of its value without vdl
let ready = 1m*3.0/supply
let window = time le 2m
let outside = window and (abs(v(vref) - vref_absent) gt 0.01*vref_absent)
let settle = 1e6*(vecmax(time*outside) - ready)
let settle_absent = max(settle, 0)

set wr_singlescale
wrdata powerup_wave.txt v(sup) v(vref) v(xdut.xchain.xrangenet.sello) v(xdut.xchain.xrangenet.selhi) v(xdut.xchain.xrangenet.selbase) v(xdut.xchain.xrangenet.seltop)
echo "absent_error_pct = $&error_absent"
echo "absent_range06 = $&low_absent"
echo "absent_settle_us = $&settle_absent"
echo "late_error_pct = $&error_late"
echo "late_range06 = $&low_late"
.endc
.end
