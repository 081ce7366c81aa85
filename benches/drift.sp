sauref drift, box method over -40 C to 85 C, on the 0.6 V range unless a range pin is set
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})

* range pins, 0.6 V unless the datasheet's curves set level09 or level12
.param level09 = 0
.param level12 = 0
erange range 0 vdl 0 {level09}
erange12 range12 0 vdl 0 {level12}

* trim code, 0 unless the trim search sets it
.param trimcode = 0
.include trim_pins.spice
xdut avdd 0 vdl range range12 trim0 trim1 trim2 trim3 trim4 trim5 vref sauref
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
* each point re-evaluates every device at its temperature, so the sweep takes 12.5 C steps and a
* parabola through each extreme and its neighbours gives the peak that falls between two points.
* with the core's arrays simulated as one instance a group (measure.settled), the step after an operating
* point at -30 C or colder did not converge in those 1000 iterations, and the gmin stepping that followed
* took 20 s, while steps that start at -25 C or warmer converged at once. so -40 C and -27.5 C are operating
* points of their own from the power-up's seed, and the sweep starts at -15 C. vectors made before the
* first analysis stay in the constants plot, which every analysis sees, so the points are gathered there
let vr = vector(11)
let branch = vector(11)
option temp=-40
op
let vr[0] = v(vref)
let branch[0] = @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
option temp=-27.5
op
let vr[1] = v(vref)
let branch[1] = @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
dc temp -15 85 12.5
let warm = v(vref)
let warm_branch = @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
let point = 2
while point lt 11
  let vr[point] = warm[point - 2]
  let branch[point] = warm_branch[point - 2]
  let point = point + 1
end
let temps = 12.5*vector(11) - 40
setscale temps
let curve = vr
let index = vector(length(vr))
let last = length(vr) - 2
let top = max(1, min(last, vecmax(index*(vr ge vecmax(vr)))))
let bottom = max(1, min(last, vecmax(index*(vr le vecmin(vr)))))
let top_before = top - 1
let top_after = top + 1
let bottom_before = bottom - 1
let bottom_after = bottom + 1

* vertex of y0, y1, y2 at -1, 0, 1 step: y1 - lean^2/(2 bend), used only inside those steps
let bend = vr[$&top_before] - 2*vr[$&top] + vr[$&top_after]
let lean = (vr[$&top_after] - vr[$&top_before])/2
let inside = (bend lt 0)*(abs(lean) le -bend)
let vertex = vr[$&top] - lean*lean/(2*(bend - (bend ge 0)))
let highest = vecmax(vr) + inside*max(vertex - vecmax(vr), 0)
let bend = vr[$&bottom_before] - 2*vr[$&bottom] + vr[$&bottom_after]
let lean = (vr[$&bottom_after] - vr[$&bottom_before])/2
let inside = (bend gt 0)*(abs(lean) le bend)
let vertex = vr[$&bottom] - lean*lean/(2*(bend + (bend le 0)))
let lowest = vecmin(vr) - inside*max(vecmin(vr) - vertex, 0)

* 27 C lies between the points at 22.5 C and 35 C
let nominal = vr[5] + 0.36*(vr[6] - vr[5])
let box = 1e6*(highest - lowest)/(nominal*125)
let core = 1e6*16/5.5*abs(branch)
let core_nominal = core[5] + 0.36*(core[6] - core[5])
let core_least = vecmin(core)
let cold = vr[0]
let hot = vr[10]
set wr_singlescale
wrdata drift_curve.txt curve
echo "box_ppm = $&box"
echo "vref27_v = $&nominal"
echo "vref_cold_v = $&cold"
echo "vref_hot_v = $&hot"
echo "vref_high_v = $&highest"
echo "vref_low_v = $&lowest"
echo "core_ua = $&core_nominal"
echo "core_least_ua = $&core_least"
.endc
.end
