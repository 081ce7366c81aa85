sauref model fit, range network and buffer on each range from the core's currents (block 0), trim on the core's vg (block 1)
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd}
vdlsrc vdl 0 dc {vdl}
vsweep sweep 0 dc 0
.csparam logic = {vdl}
.csparam block = {block}

* one deck run once for each block, because the trim's 800 transistors made the range sweep and both
* AC sweeps more than ten times slower
.if (block == 0)

* 0.6 V range, the string fed from an ideal iref, the buffer loaded as in the chain
ireflow 0 toplow dc {iref} ac 1
xrangelow avdd 0 vdl 0 0 toplow vtaplow rangenet
ibiaslow 0 biaslow dc {ibias}
xbufferlow avdd 0 vtaplow vreflow vreflow biaslow buffer
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
ioutlow 0 vreflow dc 0 ac 0

* 0.9 V range
irefhigh 0 tophigh dc {iref} ac 1
xrangehigh avdd 0 vdl vdl 0 tophigh vtaphigh rangenet
ibiashigh 0 biashigh dc {ibias}
xbufferhigh avdd 0 vtaphigh vrefhigh vrefhigh biashigh buffer
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p
iouthigh 0 vrefhigh dc 0 ac 0

* 1.2 V range
ireftop 0 toptop dc {iref} ac 1
xrangetop avdd 0 vdl 0 vdl toptop vtaptop rangenet
ibiastop 0 biastop dc {ibias}
xbuffertop avdd 0 vtaptop vreftop vreftop biastop buffer
rloadtop vreftop 0 100k
cloadtop vreftop 0 5p
iouttop 0 vreftop dc 0 ac 0

* range pin, range12 pin and a trim pin's level shifter swept across their thresholds
irefsweep 0 topsweep dc {iref}
xrangesweep avdd 0 vdl sweep 0 topsweep vtapsweep rangenet
iref12sweep 0 top12sweep dc {iref}
xrange12sweep avdd 0 vdl 0 sweep top12sweep vtap12sweep rangenet
xshift avdd 0 vdl sweep shifton shiftoff trimshift

.else

* trim at code 0, each bit alone and the sign alone, every output into an ammeter at the string top.
* single bits rather than the end codes, so that each leg gets its own weight and the chain's end codes
* check that the legs add. gate() and top() are the chain's vg and string top against temperature, put
* in front by measure/model.py, because the trim's share of iref moves by a few percent over the sweep
bgate gate 0 v = gate(temper)
btop top 0 v = top(temper)
xtrimzero avdd 0 vdl gate outzero 0 0 0 0 0 0 trim
vzero outzero top 0
xtrimbit0 avdd 0 vdl gate outbit0 vdl 0 0 0 0 0 trim
vbit0 outbit0 top 0
xtrimbit1 avdd 0 vdl gate outbit1 0 vdl 0 0 0 0 trim
vbit1 outbit1 top 0
xtrimbit2 avdd 0 vdl gate outbit2 0 0 vdl 0 0 0 trim
vbit2 outbit2 top 0
xtrimbit3 avdd 0 vdl gate outbit3 0 0 0 vdl 0 0 trim
vbit3 outbit3 top 0
xtrimbit4 avdd 0 vdl gate outbit4 0 0 0 0 vdl 0 trim
vbit4 outbit4 top 0
xtrimsign avdd 0 vdl gate outsign 0 0 0 0 0 vdl trim
vsign outsign top 0

.endif

.control
set num_threads=1
set wr_singlescale
if block = 0
  save v(toplow) v(tophigh) v(toptop) v(vtaplow) v(vtaphigh) v(vtaptop) v(vreflow) v(vrefhigh) v(vreftop)
  save v(vtapsweep) v(vtap12sweep) v(shifton)
  op
  dc temp -40 85 5
  wrdata blocks_temp.txt v(toplow) v(tophigh) v(toptop) v(vtaplow) v(vtaphigh) v(vtaptop) v(vreflow) v(vrefhigh) v(vreftop)
  dc vsweep 0 $&logic 0.002
  wrdata blocks_range.txt v(vtapsweep) v(vtap12sweep) v(shifton)
  ac dec 20 10 100meg
  wrdata blocks_tap.txt v(vtaplow) v(vtaphigh) v(vtaptop)
  alter ireflow acmag=0
  alter irefhigh acmag=0
  alter ireftop acmag=0
  alter ioutlow acmag=1
  alter iouthigh acmag=1
  alter iouttop acmag=1
  ac dec 20 10 100meg
  wrdata blocks_out.txt v(vreflow) v(vrefhigh) v(vreftop)
else
  save i(vzero) i(vbit0) i(vbit1) i(vbit2) i(vbit3) i(vbit4) i(vsign)
  * the legs' shares are lines in temperature, so six points are enough
  dc temp -40 85 25
  wrdata blocks_trim.txt i(vzero) i(vbit0) i(vbit1) i(vbit2) i(vbit3) i(vbit4) i(vsign)
end
.endc
.end
