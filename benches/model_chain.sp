sauref model comparison, whole chain over temperature on one range at one trim code, with the core's iref and ibias on ammeters
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})

* range and trim pins follow vdl, scaled by high, high12 and bit0 to bit5 (0 or 1) from measure/model.py
erange range 0 vdl 0 {high}
erange12 range12 0 vdl 0 {high12}
etrim0 trim0 0 vdl 0 {bit0}
etrim1 trim1 0 vdl 0 {bit1}
etrim2 trim2 0 vdl 0 {bit2}
etrim3 trim3 0 vdl 0 {bit3}
etrim4 trim4 0 vdl 0 {bit4}
etrim5 trim5 0 vdl 0 {bit5}

* chain
xcore avdd 0 vg vg va vb iref ibias holdb bgcore
xstart avdd 0 vg va vb holdb startup
viref iref top 0
xtrim avdd 0 vdl vg top trim0 trim1 trim2 trim3 trim4 trim5 trim
xrange avdd 0 vdl range range12 top vtap rangenet
vibias ibias ibias_in 0
xbuffer avdd 0 vtap vref vref ibias_in buffer
rload vref 0 100k
cload vref 0 5p

.control
set num_threads=1
save v(vref) v(va) v(vg) v(top) i(viref) i(vibias)
* room for Newton at each step, so that the sweep stays on the powered-up solution (see drift.sp). the
* points below -15 C are operating points of their own from the power-up's seed, because a step after an
* operating point at -30 C or colder did not converge on the grouped arrays (see drift.sp); each point
* and then the sweep are written to the one table, the first write starting it afresh
option itl2=1000
set wr_singlescale
unset appendwrite
foreach cold -40 -35 -30 -25 -20
  option temp=$cold
  op
  let temp = $cold
  setscale temp
  wrdata model_chain.txt v(vref) v(va) v(vg) v(top) i(viref) i(vibias)
  set appendwrite
end
dc temp -15 85 5
wrdata model_chain.txt v(vref) v(va) v(vg) v(top) i(viref) i(vibias)
.endc
.end
