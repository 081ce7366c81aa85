sauref model comparison, whole chain over temperature on one range at one trim code, with the core's iref and ibias on ammeters
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})

* range and trim pins follow vdl, scaled by high and bit0 to bit5 (0 or 1) from measure/model.py
erange range 0 vdl 0 {high}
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
xrange avdd 0 vdl range top vtap rangenet
vibias ibias ibias_in 0
xbuffer avdd 0 vtap vref vref ibias_in buffer
rload vref 0 100k
cload vref 0 5p

.control
set num_threads=1
save v(vref) v(va) v(vg) v(top) i(viref) i(vibias)
* room for Newton at each step, so that the sweep stays on the powered-up solution (see drift.sp)
option itl2=1000
dc temp -40 85 5
set wr_singlescale
wrdata model_chain.txt v(vref) v(va) v(vg) v(top) i(viref) i(vibias)
.endc
.end
