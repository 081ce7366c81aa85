sauref line regulation, vref over avdd from 3.0 V to 3.6 V, one chain on each range
.include ../circuits/sauref.spice

* powered up at 3.0 V at every corner, so that one sweep upward covers the whole range by continuation
vsup avdd 0 dc 3.0 pwl(0 0 1u 3.0)
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 0 0 0 0 0 0 0 vreflow sauref
rloadlow vreflow 0 100k
xhigh avdd 0 vdl vdl 0 0 0 0 0 0 0 vrefhigh sauref
rloadhigh vrefhigh 0 100k

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
save v(vreflow) v(vrefhigh) v(avdd) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids] @n.xhigh.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
* the first point comes from a full operating point and sits off the continuation by about reltol
* times VREF, so the sweep starts one step below 3.0 V and reads from its second point.
* itl2 keeps each step on the powered-up solution.
option itl2=1000
dc vsup 2.99 3.6 0.01
let low = v(vreflow)
let high = v(vrefhigh)
let last = length(low) - 1
* points 1, 31 and 61 are 3.0 V, 3.3 V and 3.6 V
let slope06 = 1e6*(low[last] - low[1])/0.6
let slope09 = 1e6*(high[last] - high[1])/0.6
let spread06 = 1e6*(max(max(low[1], low[31]), low[last]) - min(min(low[1], low[31]), low[last]))
let spread09 = 1e6*(max(max(high[1], high[31]), high[last]) - min(min(high[1], high[31]), high[last]))
let mid06 = low[31]
let mid09 = high[31]
let core06 = vecmin(abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]))
let core09 = vecmin(abs(@n.xhigh.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]))
let core_least = 1e6*16/5.5*min(core06, core09)
echo "vref06_3v3_v = $&mid06"
echo "vref09_3v3_v = $&mid09"
echo "range06_uv_per_v = $&slope06"
echo "range09_uv_per_v = $&slope09"
echo "range06_spread_uv = $&spread06"
echo "range09_spread_uv = $&spread09"
echo "core_least_ua = $&core_least"
.endc
.end
