sauref model fit, range network and buffer on each range from the core's currents
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd}
vdlsrc vdl 0 dc {vdl}

* 0.6 V range, the string fed from an ideal iref, the buffer loaded as in the chain
ireflow 0 toplow dc {iref} ac 1
xrangelow avdd 0 vdl 0 toplow vtaplow rangenet
ibiaslow 0 biaslow dc {ibias}
xbufferlow avdd 0 vtaplow vreflow vreflow biaslow buffer
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
ioutlow 0 vreflow dc 0 ac 0

* 0.9 V range
irefhigh 0 tophigh dc {iref} ac 1
xrangehigh avdd 0 vdl vdl tophigh vtaphigh rangenet
ibiashigh 0 biashigh dc {ibias}
xbufferhigh avdd 0 vtaphigh vrefhigh vrefhigh biashigh buffer
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p
iouthigh 0 vrefhigh dc 0 ac 0

* range pin swept across the level shifter's threshold
vsweep sweep 0 dc 0
irefsweep 0 topsweep dc {iref}
xrangesweep avdd 0 vdl sweep topsweep vtapsweep rangenet
.csparam logic = {vdl}

.control
set num_threads=1
set wr_singlescale
save v(toplow) v(tophigh) v(vtaplow) v(vtaphigh) v(vreflow) v(vrefhigh) v(vtapsweep)
op
dc temp -40 85 5
wrdata blocks_temp.txt v(toplow) v(tophigh) v(vtaplow) v(vtaphigh) v(vreflow) v(vrefhigh)
dc vsweep 0 $&logic 0.002
wrdata blocks_range.txt v(vtapsweep)
ac dec 20 10 100meg
wrdata blocks_tap.txt v(vtaplow) v(vtaphigh)
alter ireflow acmag=0
alter irefhigh acmag=0
alter ioutlow acmag=1
alter iouthigh acmag=1
ac dec 20 10 100meg
wrdata blocks_out.txt v(vreflow) v(vrefhigh)
.endc
.end
