sauref vref accuracy at 27 C, whole chain from a supply ramp on each range in turn
.include ../circuits/sauref.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup avdd 10
vdlsrc dlsrc 0 pwl(0 0 1u {vdl})
rdl dlsrc vdl 10
vrange rangesrc 0 pwl(0 0 30u 0 30.001u {vdl})
rrange rangesrc range 1k
vrange12 range12src 0 pwl(0 0 40u 0 40.001u {vdl})
rrange12 range12src range12 1k

xdut avdd 0 vdl range range12 0 0 0 0 0 0 vref sauref
rload vref 0 100k
cload vref 0 5p

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
save v(vref) @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
* measure.ramp runs this at a 100 ns maximum step, and again at 20 ns if a die's ramp stops on a time step
tran 20n 50u 0 100n
meas tran vref_low avg v(vref) from=27u to=30u
meas tran vref_high avg v(vref) from=37u to=40u
meas tran vref_top avg v(vref) from=47u to=50u
meas tran core_low avg @n.xdut.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids] from=27u to=30u
let error_low = 100*(vref_low/0.6 - 1)
let error_high = 100*(vref_high/0.9 - 1)
let error_top = 100*(vref_top/1.2 - 1)
let core = 1e6*16/5.5*abs(core_low)
echo "vref06_error_pct = $&error_low"
echo "vref09_error_pct = $&error_high"
echo "vref12_error_pct = $&error_top"
echo "core_ua = $&core"
.endc
.end
