sauref supply rejection at vref, dc and from 1 Hz to 10 MHz, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
* trim code of every chain, 0 unless a row sets it
.param trimcode = 0
.include trim_pins.spice
xlow avdd 0 vdl 0 0 trim0 trim1 trim2 trim3 trim4 trim5 vreflow sauref
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
xhigh avdd 0 vdl vdl 0 trim0 trim1 trim2 trim3 trim4 trim5 vrefhigh sauref
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p
xtop avdd 0 vdl 0 vdl trim0 trim1 trim2 trim3 trim4 trim5 vreftop sauref
rloadtop vreftop 0 100k
cloadtop vreftop 0 5p

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
op
let supply = v(avdd)
* the first point of the sweep comes from a full operating point and sits off the continuation by
* about reltol times VREF, tens of dB of error on a 100 mV span, so it only starts the sweep
let start = supply - 0.06
let above = supply + 0.05
save v(vreflow) v(vrefhigh) v(vreftop) v(avdd) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
dc vsup $&start $&above 0.01
let core = 1e6*16/5.5*abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids][6])
let span = length(v(avdd)) - 1
let slope_low = (v(vreflow)[span] - v(vreflow)[1])/(v(avdd)[span] - v(avdd)[1])
let slope_high = (v(vrefhigh)[span] - v(vrefhigh)[1])/(v(avdd)[span] - v(avdd)[1])
let slope_top = (v(vreftop)[span] - v(vreftop)[1])/(v(avdd)[span] - v(avdd)[1])
let rejection_low = -20*log10(abs(slope_low))
let rejection_high = -20*log10(abs(slope_high))
let rejection_top = -20*log10(abs(slope_top))
let worst = min(min(rejection_low, rejection_high), rejection_top)
echo "range06_db = $&rejection_low"
echo "range09_db = $&rejection_high"
echo "range12_db = $&rejection_top"
echo "dc_db = $&worst"
echo "core_ua = $&core"

* least rejection over the band, with the frequency where it falls
ac dec 20 1 10meg
let band_low = -db(v(vreflow))
let band_high = -db(v(vrefhigh))
let band_top = -db(v(vreftop))
let least_low = vecmin(band_low)
let least_high = vecmin(band_high)
let least_top = vecmin(band_top)
let least = min(min(least_low, least_high), least_top)
let hertz = real(frequency)
let where_low = vecmax(hertz*(band_low le least_low))/1e3
let where_high = vecmax(hertz*(band_high le least_high))/1e3
let where_top = vecmax(hertz*(band_top le least_top))/1e3
echo "range06_band_db = $&least_low"
echo "range09_band_db = $&least_high"
echo "range12_band_db = $&least_top"
echo "range06_band_khz = $&where_low"
echo "range09_band_khz = $&where_high"
echo "range12_band_khz = $&where_top"
echo "band_db = $&least"
set wr_singlescale
wrdata psrr_band.txt band_low band_high band_top
.endc
.end
