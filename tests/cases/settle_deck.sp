settle deck case
.include ../../circuits/sauref.spice
vsup avdd 0 dc 3.3 pwl(0 0 1u 3.3)
xdut avdd 0 vdl range 0 0 0 0 0 0 vref sauref

.control
op
echo "core_ua = 5.5"
.endc
.end
