sauref core loop, double injection at the join of vamp and vg
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
vrange range 0 0
xdut avdd 0 vdl range 0 0 0 0 0 0 0 vamp vg vref vref sauref_chain
rload vref 0 100k
cload vref 0 5p

* vamp drives, vg receives
vprobe vamp vg dc 0 ac 1
iprobe 0 vg dc 0 ac 0

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let core = 1e6*16/5.5*abs(@n.xdut.xbuffer.xmbn_1.nsg13_hv_nmos[ids])
echo "core_ua = $&core"
ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g
let voltage_ratio = -ac1.v(vamp)/ac1.v(vg)
let current_ratio = -ac2.i(vprobe)/(ac2.i(vprobe) + 1)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let amplifier = ac1.v(vamp)/(ac1.v(xdut.vb) - ac1.v(xdut.va))
let amplifier_db = db(amplifier[0])
echo "erramp_gain_db = $&amplifier_db"
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata loop.txt loop_re loop_im
.endc
.end
