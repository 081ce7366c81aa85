sauref supply rejection against frequency at vref, one chain on each range
.include ../circuits/sauref.spice

vsup avdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vdlsrc vdl 0 dc {vdl} pwl(0 0 1u {vdl})
xlow avdd 0 vdl 0 0 0 0 0 0 0 0 vreflow sauref
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
xhigh avdd 0 vdl vdl 0 0 0 0 0 0 0 vrefhigh sauref
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p
xtop avdd 0 vdl 0 vdl 0 0 0 0 0 0 vreftop sauref
rloadtop vreftop 0 100k
cloadtop vreftop 0 5p

.control
set num_threads=1
save v(vreflow) v(vrefhigh) v(vreftop) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
op
let core = 1e6*16/5.5*abs(@n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids])
echo "core_ua = $&core"
ac dec 10 10 100meg
let rejection_low = -db(v(vreflow))
let rejection_high = -db(v(vrefhigh))
let rejection_top = -db(v(vreftop))
let low_re = real(v(vreflow))
let low_im = imag(v(vreflow))
let high_re = real(v(vrefhigh))
let high_im = imag(v(vrefhigh))
let top_re = real(v(vreftop))
let top_im = imag(v(vreftop))
let dc_low = rejection_low[0]
let dc_high = rejection_high[0]
let dc_top = rejection_top[0]
echo "range06_db = $&dc_low"
echo "range09_db = $&dc_high"
echo "range12_db = $&dc_top"
set wr_singlescale
wrdata psrr_ac.txt low_re low_im high_re high_im top_re top_im
.endc
.end
