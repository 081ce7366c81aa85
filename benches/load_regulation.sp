sauref load regulation, load current stepped 10% about its 100 kOhm value, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 vreflow sauref
rloadlow vreflow 0 100k
iloadlow vreflow 0 dc 0 ac 1
xhigh avdd 0 vdl vdl vrefhigh sauref
rloadhigh vrefhigh 0 100k
iloadhigh vrefhigh 0 dc 0 ac 1

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let core = 1e6*16/5.5*abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])
echo "core_ua = $&core"

* extra sink current of 10% of 6 uA and of 9 uA, first taken away and then added, each
* operating point from the last. the first one's values go to the const plot, because every
* op makes a plot of its own and a string copy would keep only six digits
alter iloadlow dc=-0.6u
alter iloadhigh dc=-0.9u
op
let low = v(vreflow)
let high = v(vrefhigh)
set point = $curplot
setplot const
let light_low = {$point}.low
let light_high = {$point}.high
alter iloadlow dc=0.6u
alter iloadhigh dc=0.9u
op
let change_low = 1e6*(v(vreflow) - const.light_low)
let change_high = 1e6*(v(vrefhigh) - const.light_high)
let rout_low = -change_low/1.2
let rout_high = -change_high/1.8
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
