sauref supply glitch, 100 mV square wave at 20 MHz with 1 ns edges on avdd, one chain on each range
.include ../circuits/sauref.spice

* the supply ramps to 50 mV below vdd, and from 30 us the square wave moves it between 50 mV below and above
vsup sup glitch pwl(0 0 1u {vdd-0.05})
vglitch glitch 0 pulse(0 0.1 30u 1n 1n 24n 50n)
rsuplow sup avddlow 10
rsuphigh sup avddhigh 10
vdlsrc vdl 0 {vdl}

xlow avddlow 0 vdl 0 vreflow sauref
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
xhigh avddhigh 0 vdl vdl vrefhigh sauref
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
save v(vreflow) v(vrefhigh) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
tran 0.5n 34u 26u
meas tran quiet_low avg v(vreflow) from=28u to=30u
meas tran quiet_high avg v(vrefhigh) from=28u to=30u
meas tran core_low avg @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids] from=28u to=30u
let deviation_low = 1000*vecmax(abs(v(vreflow) - quiet_low))
let deviation_high = 1000*vecmax(abs(v(vrefhigh) - quiet_high))
let worst = max(deviation_low, deviation_high)
let core = 1e6*16/5.5*abs(core_low)
set wr_singlescale
wrdata supply_glitch_wave.txt v(vreflow) v(vrefhigh)
echo "range06_peak_mv = $&deviation_low"
echo "range09_peak_mv = $&deviation_high"
echo "vref_peak_mv = $&worst"
echo "core_ua = $&core"
.endc
.end
