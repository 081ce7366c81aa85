sauref output noise at vref, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 0 0 0 0 0 0 0 vreflow sauref
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
xhigh avdd 0 vdl vdl 0 0 0 0 0 0 0 vrefhigh sauref
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let core = 1e6*16/5.5*abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])
let low = v(vreflow)
let high = v(vrefhigh)
echo "vref06_v = $&low"
echo "vref09_v = $&high"
echo "core_ua = $&core"

* the last argument asks for each device's contribution, so the rppd unit at the
* 0.6 V tap (xr10) and the top unit (xr15) can be written beside the total. noise
* leaves its summary plot current, and the spectra are in the one before it
set wr_singlescale
noise v(vreflow) vsup dec 20 0.1 10meg 1
setplot previous
wrdata noise_low.txt onoise_spectrum onoise_n.xlow.xchain.xrangenet.xr10.nr1
noise v(vrefhigh) vsup dec 20 0.1 10meg 1
setplot previous
wrdata noise_high.txt onoise_spectrum onoise_n.xhigh.xchain.xrangenet.xr15.nr1
.endc
.end
