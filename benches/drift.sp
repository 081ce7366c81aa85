sauref drift, box method over -40 C to 85 C on the 0.6 V range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
vrange range 0 0
xdut avdd 0 vdl range vref sauref
rload vref 0 100k

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
save v(vref) @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
* each step starts Newton from the last point; with ngspice's default of 50 iterations a hard step
* fell back to a full operating point from the junction start, which landed in the zero-current or
* another false state, so the sweep has room to stay on the powered-up solution
option itl2=1000
* each point re-evaluates every device at its temperature; on a 5 C grid the box read 9.498 ppm/C
* against 9.457 on 2.5 C (tt, sample 1), a difference at the solver's tolerance
dc temp -40 85 5
let vr = v(vref)
* 27 C lies between the points at 25 C and 30 C
let nominal = vr[13] + 0.4*(vr[14] - vr[13])
let box = 1e6*(vecmax(vr) - vecmin(vr))/(nominal*125)
let core = 1e6*16/5.5*abs(@n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])
let core_nominal = core[13] + 0.4*(core[14] - core[13])
let core_least = vecmin(core)
let cold = vr[0]
let hot = vr[25]
set wr_singlescale
wrdata drift_curve.txt vr
echo "box_ppm = $&box"
echo "vref27_v = $&nominal"
echo "vref_cold_v = $&cold"
echo "vref_hot_v = $&hot"
echo "core_ua = $&core_nominal"
echo "core_least_ua = $&core_least"
.endc
.end
