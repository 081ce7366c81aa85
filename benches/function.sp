sauref function, whole chain from a supply ramp on each range in turn
.include ../circuits/sauref.spice

* supplies through their source resistance, range driven from the vdl domain
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup avdd 10
vdlsrc dlsrc 0 pwl(0 0 1u {vdl})
rdl dlsrc vdl 10
vrange rangesrc 0 pwl(0 0 40u 0 40.001u {vdl})
rrange rangesrc range 1k
vrange12 range12src 0 pwl(0 0 60u 0 60.001u {vdl})
rrange12 range12src range12 1k

* trim code, 0 unless a row sets it
.param trimcode = 0
.include trim_pins.spice
xdut avdd 0 vdl range range12 trim0 trim1 trim2 trim3 trim4 trim5 vref sauref
rload vref 0 100k
cload vref 0 5p

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
save v(vref) i(vsup) @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
* measure.ramp runs this at a 100 ns maximum step, and again at 20 ns if a die's ramp stops on a time step
tran 20n 80u 0 100n
meas tran vref_low avg v(vref) from=36u to=40u
meas tran vref_high avg v(vref) from=56u to=60u
meas tran vref_top avg v(vref) from=76u to=80u
meas tran supply_low avg i(vsup) from=36u to=40u
meas tran supply_high avg i(vsup) from=56u to=60u
meas tran supply_top avg i(vsup) from=76u to=80u
meas tran core_low avg @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids] from=36u to=40u
let error_low = 100*(vref_low/0.6 - 1)
let error_high = 100*(vref_high/0.9 - 1)
let error_top = 100*(vref_top/1.2 - 1)
let worst_top = abs(error_top)
let worst = max(abs(error_low), abs(error_high))
let idd = -1e6*min(supply_low, supply_high)
let idd_top = -1e6*supply_top
let core = 1e6*16/5.5*abs(core_low)
echo "vref06_v = $&vref_low"
echo "vref09_v = $&vref_high"
echo "vref12_v = $&vref_top"
echo "worst_error_pct = $&worst"
echo "range12_error_pct = $&worst_top"
echo "idd_ua = $&idd"
echo "range12_idd_ua = $&idd_top"
echo "core_ua = $&core"
.endc
.end
