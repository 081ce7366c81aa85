sauref start-up from a 1 us supply ramp, one chain on each range
.include ../circuits/sauref.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsuplow sup avddlow 10
rsuphigh sup avddhigh 10
rsuptop sup avddtop 10
vdlsrc dlsrc 0 pwl(0 0 1u {vdl})
rdl dlsrc vdl 10

* trim code of every chain, 0 unless a row sets it
.param trimcode = 0
.include trim_pins.spice
xlow avddlow 0 vdl 0 0 trim0 trim1 trim2 trim3 trim4 trim5 vreflow sauref
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
xhigh avddhigh 0 vdl vdl 0 trim0 trim1 trim2 trim3 trim4 trim5 vrefhigh sauref
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p
* the 1.2 V chain, left out of the mismatch rows' runs (twelve = 0) to save a third of their time
.param twelve = 1
.csparam twelve = {twelve}
.if (twelve == 1)
xtop avddtop 0 vdl 0 vdl trim0 trim1 trim2 trim3 trim4 trim5 vreftop sauref
rloadtop vreftop 0 100k
cloadtop vreftop 0 5p
.endif

.control
set num_threads=1
if twelve eq 1
  save v(vreflow) v(vrefhigh) v(vreftop)
else
  save v(vreflow) v(vrefhigh)
end
* measure.ramp runs this at a 100 ns maximum step, and again at 20 ns if a die's ramp stops on a time step
* the slowest crossing (ss MOS at 3.0 V and 85 C) settles by about 25 us, so 40 us leaves 15 us for the final value
tran 20n 40u 0 100n
meas tran final_low avg v(vreflow) from=38u to=40u
meas tran final_high avg v(vrefhigh) from=38u to=40u
let outside_low = abs(v(vreflow) - final_low) gt 0.01*final_low
let outside_high = abs(v(vrefhigh) - final_high) gt 0.01*final_high
let settle_low = 1e6*vecmax(time*outside_low)
let settle_high = 1e6*vecmax(time*outside_high)
let error_low = 100*abs(final_low/0.6 - 1)
let error_high = 100*abs(final_high/0.9 - 1)
let settle = max(settle_low, settle_high)
let final_error = max(error_low, error_high)
let overshoot_low = 100*(vecmax(v(vreflow))/final_low - 1)
let overshoot_high = 100*(vecmax(v(vrefhigh))/final_high - 1)
let overshoot = max(overshoot_low, overshoot_high)
set wr_singlescale
if twelve eq 1
  meas tran final_top avg v(vreftop) from=38u to=40u
  let outside_top = abs(v(vreftop) - final_top) gt 0.01*final_top
  let settle_top = 1e6*vecmax(time*outside_top)
  let error_top = 100*abs(final_top/1.2 - 1)
  let overshoot_top = 100*(vecmax(v(vreftop))/final_top - 1)
  let final_error = max(final_error, error_top)
  let overshoot = max(overshoot, overshoot_top)
  wrdata startup_wave.txt v(vreflow) v(vrefhigh) v(vreftop)
  echo "range12_settle_us = $&settle_top"
  echo "range12_overshoot_pct = $&overshoot_top"
else
  wrdata startup_wave.txt v(vreflow) v(vrefhigh)
end
echo "range06_settle_us = $&settle_low"
echo "range09_settle_us = $&settle_high"
echo "settle_us = $&settle"
echo "final_error_pct = $&final_error"
echo "range06_overshoot_pct = $&overshoot_low"
echo "range09_overshoot_pct = $&overshoot_high"
echo "overshoot_pct = $&overshoot"
.endc
.end
