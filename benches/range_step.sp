sauref range step, 0.6 V to 0.9 V at 30 us and back at 45 us
.include ../circuits/sauref.spice

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup avdd 10
vdlsrc dlsrc 0 pwl(0 0 1u {vdl})
rdl dlsrc vdl 10
vrange rangesrc 0 pwl(0 0 30u 0 30.001u {vdl} 45u {vdl} 45.001u 0)
rrange rangesrc range 1k

xdut avdd 0 vdl range 0 0 0 0 0 0 vref sauref
rload vref 0 100k
cload vref 0 5p

.control
set num_threads=1
save v(vref)
tran 10n 60u 25u
meas tran final_up avg v(vref) from=43u to=45u
meas tran final_down avg v(vref) from=58u to=60u
let window_up = (time ge 30u) and (time le 45u)
let window_down = time ge 45u
let outside_up = window_up and (abs(v(vref) - final_up) gt 0.005*final_up)
let outside_down = window_down and (abs(v(vref) - final_down) gt 0.005*final_down)
let settle_up = 1e6*(vecmax(time*outside_up) - 30u)
let settle_down = 1e6*(vecmax(time*outside_down) - 45u)
let settle = max(settle_up, settle_down)
set wr_singlescale
wrdata range_step_wave.txt v(vref)
echo "up_settle_us = $&settle_up"
echo "down_settle_us = $&settle_down"
echo "settle_us = $&settle"
.endc
.end
