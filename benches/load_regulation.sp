sauref load regulation, load current stepped 10% about its 100 kOhm value, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 0 0 0 0 0 0 0 vreflow sauref
rloadlow vreflow 0 100k
iloadlow vreflow 0 dc 0 ac 1
xhigh avdd 0 vdl vdl 0 0 0 0 0 0 0 vrefhigh sauref
rloadhigh vrefhigh 0 100k
iloadhigh vrefhigh 0 dc 0 ac 1

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1

* extra sink current stepped by 10% of 6 uA and of 9 uA either way, in one nested DC sweep whose
* points each start from the last: the 0.6 V chain's load steps inside, the 0.9 V chain's outside.
* the first point comes from a full operating point and sits off the continuation by about reltol
* times VREF, far more than the step's change, so the inner sweep starts one step early and is read
* from its second point. every full operating point takes minutes at ff, so there is only this one.
option itl2=1000
save v(vreflow) v(vrefhigh) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
dc iloadlow -0.7u 0.6u 0.1u iloadhigh -0.9u 0.9u 1.8u
let low = v(vreflow)
let high = v(vrefhigh)
* 14 inner points a block, the outer step between the blocks
let change_low = 1e6*(low[13] - low[1])
let change_high = 1e6*(high[15] - high[1])
let rout_low = -change_low/1.2
let rout_high = -change_high/1.8
let core = 1e6*16/5.5*vecmin(abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]))
echo "core_ua = $&core"
echo "range06_change_uv = $&change_low"
echo "range09_change_uv = $&change_high"
echo "range06_rout_ohm = $&rout_low"
echo "range09_rout_ohm = $&rout_high"

* small-signal output impedance at 1 Hz beside the step, from a 1 A ac sink on each chain
alter iloadlow dc=0
alter iloadhigh dc=0
ac lin 1 1 1
let zout_low = abs(v(vreflow))
let zout_high = abs(v(vrefhigh))
echo "range06_zout_ohm = $&zout_low"
echo "range09_zout_ohm = $&zout_high"
.endc
.end
