sauref buffer loop, double injection at the join of out and fb, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 0 0 0 0 0 0 0 vg vg outlow fblow sauref_chain
rloadlow outlow 0 100k
cloadlow outlow 0 5p
xhigh avdd 0 vdl vdl 0 0 0 0 0 0 0 vghigh vghigh outhigh fbhigh sauref_chain
rloadhigh outhigh 0 100k
cloadhigh outhigh 0 5p
xtop avdd 0 vdl 0 vdl 0 0 0 0 0 0 vgtop vgtop outtop fbtop sauref_chain
rloadtop outtop 0 100k
cloadtop outtop 0 5p

* out drives, fb receives
vprobelow outlow fblow dc 0 ac 1
iprobelow 0 fblow dc 0 ac 0
vprobehigh outhigh fbhigh dc 0 ac 1
iprobehigh 0 fbhigh dc 0 ac 0
vprobetop outtop fbtop dc 0 ac 1
iprobetop 0 fbtop dc 0 ac 0

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let core = 1e6*16/5.5*abs(@n.xlow.xbuffer.xmbn_1.nsg13_hv_nmos[ids])
echo "core_ua = $&core"
ac dec 20 1 1g
alter vprobelow acmag=0
alter vprobehigh acmag=0
alter vprobetop acmag=0
alter iprobelow acmag=1
alter iprobehigh acmag=1
alter iprobetop acmag=1
ac dec 20 1 1g
let voltage_ratio = -ac1.v(outlow)/ac1.v(fblow)
let current_ratio = -ac2.i(vprobelow)/(ac2.i(vprobelow) + 1)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
wrdata loop_low.txt loop_re loop_im
let voltage_ratio = -ac1.v(outhigh)/ac1.v(fbhigh)
let current_ratio = -ac2.i(vprobehigh)/(ac2.i(vprobehigh) + 1)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_high.txt loop_re loop_im
let voltage_ratio = -ac1.v(outtop)/ac1.v(fbtop)
let current_ratio = -ac2.i(vprobetop)/(ac2.i(vprobetop) + 1)
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_top.txt loop_re loop_im
.endc
.end
