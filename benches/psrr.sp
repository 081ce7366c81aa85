sauref dc supply rejection at vref, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 vreflow sauref
rloadlow vreflow 0 100k
xhigh avdd 0 vdl vdl vrefhigh sauref
rloadhigh vrefhigh 0 100k

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let supply = v(avdd)
* the first point of the sweep comes from a full operating point and sits off the continuation by
* about reltol times VREF, tens of dB of error on a 100 mV span, so it only starts the sweep
let start = supply - 0.06
let above = supply + 0.05
save v(vreflow) v(vrefhigh) v(avdd) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
dc vsup $&start $&above 0.01
let core = 1e6*16/5.5*abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids][6])
let span = length(v(avdd)) - 1
let slope_low = (v(vreflow)[span] - v(vreflow)[1])/(v(avdd)[span] - v(avdd)[1])
let slope_high = (v(vrefhigh)[span] - v(vrefhigh)[1])/(v(avdd)[span] - v(avdd)[1])
let rejection_low = -20*log10(abs(slope_low))
let rejection_high = -20*log10(abs(slope_high))
let worst = min(rejection_low, rejection_high)
echo "range06_db = $&rejection_low"
echo "range09_db = $&rejection_high"
echo "dc_db = $&worst"
echo "core_ua = $&core"
.endc
.end
