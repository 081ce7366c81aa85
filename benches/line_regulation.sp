sauref line regulation, vref at avdd of 3.0 V, 3.3 V and 3.6 V, one chain on each range at each supply
.include ../circuits/sauref.spice

* each supply has chains of its own, all powered up together, because an op after a 0.3 V alter of
* the supply from the settled state fell into the core's zero-current state
vsuplow avddlow 0 dc 3.0 pwl(0 0 1u 3.0)
vsupmid avddmid 0 dc 3.3 pwl(0 0 1u 3.3)
vsuphigh avddhigh 0 dc 3.6 pwl(0 0 1u 3.6)
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow06 avddlow 0 vdl 0 vlow06 sauref
rlow06 vlow06 0 100k
xlow09 avddlow 0 vdl vdl vlow09 sauref
rlow09 vlow09 0 100k
xmid06 avddmid 0 vdl 0 vmid06 sauref
rmid06 vmid06 0 100k
xmid09 avddmid 0 vdl vdl vmid09 sauref
rmid09 vmid09 0 100k
xhigh06 avddhigh 0 vdl 0 vhigh06 sauref
rhigh06 vhigh06 0 100k
xhigh09 avddhigh 0 vdl vdl vhigh09 sauref
rhigh09 vhigh09 0 100k

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let core06 = min(min(abs(@n.xlow06.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]), abs(@n.xmid06.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])), abs(@n.xhigh06.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]))
let core09 = min(min(abs(@n.xlow09.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]), abs(@n.xmid09.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])), abs(@n.xhigh09.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]))
let core_least = 1e6*16/5.5*min(core06, core09)
let slope06 = 1e6*(v(vhigh06) - v(vlow06))/0.6
let slope09 = 1e6*(v(vhigh09) - v(vlow09))/0.6
let spread06 = 1e6*(max(max(v(vlow06), v(vmid06)), v(vhigh06)) - min(min(v(vlow06), v(vmid06)), v(vhigh06)))
let spread09 = 1e6*(max(max(v(vlow09), v(vmid09)), v(vhigh09)) - min(min(v(vlow09), v(vmid09)), v(vhigh09)))
let mid06 = v(vmid06)
let mid09 = v(vmid09)
echo "vref06_3v3_v = $&mid06"
echo "vref09_3v3_v = $&mid09"
echo "range06_uv_per_v = $&slope06"
echo "range09_uv_per_v = $&slope09"
echo "range06_spread_uv = $&spread06"
echo "range09_spread_uv = $&spread09"
echo "core_least_ua = $&core_least"
.endc
.end
