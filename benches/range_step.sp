sauref range step, every change between the 0.6 V, 0.9 V and 1.2 V ranges once, 15 us apart from 30 us
.include ../circuits/sauref.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup avdd 10
vdlsrc dlsrc 0 pwl(0 0 1u {vdl})
rdl dlsrc vdl 10

* 0.6 to 0.9 at 30 us, to 1.2 at 45, to 0.6 at 60, to 1.2 at 75, to 0.9 at 90 and to 0.6 at 105
vrange rangesrc 0 pwl(0 0 30u 0 30.001u {vdl} 60u {vdl} 60.001u 0 90u 0 90.001u {vdl} 105u {vdl} 105.001u 0)
rrange rangesrc range 1k
vrange12 range12src 0 pwl(0 0 45u 0 45.001u {vdl} 60u {vdl} 60.001u 0 75u 0 75.001u {vdl} 90u {vdl} 90.001u 0)
rrange12 range12src range12 1k

xdut avdd 0 vdl range range12 0 0 0 0 0 0 vref sauref
rload vref 0 100k
cload vref 0 5p

.control
set num_threads=1
save v(vref)
tran 10n 120u 25u

* each step's final value over the last 2 us before the next, and the last time outside 0.5% of it
meas tran final_up avg v(vref) from=43u to=45u
meas tran final_top_from09 avg v(vref) from=58u to=60u
meas tran final_low_from12 avg v(vref) from=73u to=75u
meas tran final_top_from06 avg v(vref) from=88u to=90u
meas tran final_high_from12 avg v(vref) from=103u to=105u
meas tran final_down avg v(vref) from=118u to=120u
let outside = (time ge 30u)*(time lt 45u)*(abs(v(vref) - final_up) gt 0.005*final_up)
let settle_up = 1e6*(vecmax(time*outside) - 30u)
let outside = (time ge 45u)*(time lt 60u)*(abs(v(vref) - final_top_from09) gt 0.005*final_top_from09)
let settle_top_from09 = 1e6*(vecmax(time*outside) - 45u)
let outside = (time ge 60u)*(time lt 75u)*(abs(v(vref) - final_low_from12) gt 0.005*final_low_from12)
let settle_low_from12 = 1e6*(vecmax(time*outside) - 60u)
let outside = (time ge 75u)*(time lt 90u)*(abs(v(vref) - final_top_from06) gt 0.005*final_top_from06)
let settle_top_from06 = 1e6*(vecmax(time*outside) - 75u)
let outside = (time ge 90u)*(time lt 105u)*(abs(v(vref) - final_high_from12) gt 0.005*final_high_from12)
let settle_high_from12 = 1e6*(vecmax(time*outside) - 90u)
let outside = (time ge 105u)*(abs(v(vref) - final_down) gt 0.005*final_down)
let settle_down = 1e6*(vecmax(time*outside) - 105u)
let settle = max(settle_up, settle_down)
let settle_range12 = max(max(settle_top_from09, settle_low_from12), max(settle_top_from06, settle_high_from12))
let levels = (abs(final_up/0.9 - 1) lt 0.05)*(abs(final_top_from09/1.2 - 1) lt 0.05)*(abs(final_low_from12/0.6 - 1) lt 0.05)
let levels = levels*(abs(final_top_from06/1.2 - 1) lt 0.05)*(abs(final_high_from12/0.9 - 1) lt 0.05)*(abs(final_down/0.6 - 1) lt 0.05)
set wr_singlescale
wrdata range_step_wave.txt v(vref)
if levels
  echo "up_settle_us = $&settle_up"
  echo "down_settle_us = $&settle_down"
  echo "settle_us = $&settle"
  echo "range12_up_from09_settle_us = $&settle_top_from09"
  echo "range12_down_to06_settle_us = $&settle_low_from12"
  echo "range12_up_from06_settle_us = $&settle_top_from06"
  echo "range12_down_to09_settle_us = $&settle_high_from12"
  echo "range12_settle_us = $&settle_range12"
else
  echo "error: a range does not reach its level within 5%"
end
.endc
.end
