sauref model comparison, whole chain on each range over temperature with the core's iref and ibias on ammeters
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})

* 0.6 V range
xcorelow avdd 0 vglow vglow valow vblow ireflow ibiaslow holdblow bgcore
xstartlow avdd 0 vglow valow vblow holdblow startup
vireflow ireflow ireflow_in 0
xrangelow avdd 0 vdl 0 ireflow_in vtaplow rangenet
vibiaslow ibiaslow ibiaslow_in 0
xbufferlow avdd 0 vtaplow vreflow vreflow ibiaslow_in buffer
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p

* 0.9 V range
xcorehigh avdd 0 vghigh vghigh vahigh vbhigh irefhigh ibiashigh holdbhigh bgcore
xstarthigh avdd 0 vghigh vahigh vbhigh holdbhigh startup
virefhigh irefhigh irefhigh_in 0
xrangehigh avdd 0 vdl vdl irefhigh_in vtaphigh rangenet
vibiashigh ibiashigh ibiashigh_in 0
xbufferhigh avdd 0 vtaphigh vrefhigh vrefhigh ibiashigh_in buffer
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p

.control
set num_threads=1
save v(vreflow) v(vrefhigh) v(valow) v(vahigh) v(vtaplow) v(vtaphigh) v(ireflow) v(irefhigh) i(vireflow) i(virefhigh) i(vibiaslow) i(vibiashigh)
* room for Newton at each step, so that the sweep stays on the powered-up solution (see drift.sp)
option itl2=1000
dc temp -40 85 5
let core_low = 1e6*16/5.5*i(vibiaslow)
let core_least = vecmin(core_low)
echo "core_least_ua = $&core_least"
set wr_singlescale
wrdata model_chain.txt v(vreflow) v(vrefhigh) v(valow) v(vahigh) v(vtaplow) v(vtaphigh) v(ireflow) v(irefhigh) i(vireflow) i(virefhigh) i(vibiaslow) i(vibiashigh)
.endc
.end
