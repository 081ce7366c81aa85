sauref supply glitch, 100 mV square wave at 20 MHz with 1 ns edges on avdd from the settled state, one chain on each range
.include ../circuits/sauref.spice

* measure.settled powers the chains up with settled = 0, where the supply ramps from zero and the square
* is held off for a second. This run (settled = 1) starts at 50 mV below vdd, and from 2 us to 22 us the
* square moves the supply between 50 mV below and above.
vsup sup glitch pwl(0 {settled*(vdd-0.05)} 1u {vdd-0.05})
vglitch glitch 0 pulse(0 0.1 {2e-6 + 1 - settled} 1n 1n 24n 50n)
* KLU refuses a .nodeset on a node that only voltage sources touch, so the node between them gets a load
rglitch glitch 0 1k
rsuplow sup avddlow 10
rsuphigh sup avddhigh 10
rsuptop sup avddtop 10
vdlsrc vdl 0 {vdl}

xlow avddlow 0 vdl 0 0 0 0 0 0 0 0 vreflow sauref
rloadlow vreflow 0 100k
cloadlow vreflow 0 5p
xhigh avddhigh 0 vdl vdl 0 0 0 0 0 0 0 vrefhigh sauref
rloadhigh vrefhigh 0 100k
cloadhigh vrefhigh 0 5p
xtop avddtop 0 vdl 0 vdl 0 0 0 0 0 0 vreftop sauref
rloadtop vreftop 0 100k
cloadtop vreftop 0 5p

* core branch current from the buffer's bias diode, a 5.5/16 mirror leg, because the drawn core's own
* devices are renumbered in its extraction
.control
set num_threads=1
save v(vreflow) v(vrefhigh) v(vreftop) v(glitch) @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids]
* the peak grows a little with the maximum step (tt, 0.9 V range: 0.3991 mV at 2 ns, 0.3998 mV at
* 4 ns, shift -0.269 mV at both), and the pulse's breakpoints keep the steps inside each edge under
* 0.5 ns whatever the maximum
tran 0.5n 22u 0 4n

* quiet state against the end of the power-up
meas tran quiet_low avg v(vreflow) from=1u to=2u
meas tran quiet_high avg v(vrefhigh) from=1u to=2u
meas tran quiet_top avg v(vreftop) from=1u to=2u
meas tran core_low avg @n.xlow.xchain.xbuffer.xmbn_1.nsg13_hv_nmos[ids] from=1u to=2u
let start_low = 1000*abs(v(vreflow)[0] - settled_low)
let start_high = 1000*abs(v(vrefhigh)[0] - settled_high)
let start_top = 1000*abs(v(vreftop)[0] - settled_top)
let state_low = 1000*abs(quiet_low - settled_low)
let state_high = 1000*abs(quiet_high - settled_high)
let state_top = 1000*abs(quiet_top - settled_top)
let state_core = 100*abs(core_low/settled_core - 1)

* edges resolved: every edge has points inside it, and no step into or out of one is long
let last = length(time) - 1
let before = last - 1
let inside = (v(glitch) gt 0.001)*(v(glitch) lt 0.099)
let step = time[1,$&last] - time[0,$&before]
let edge_step = 1e9*vecmax(step*(inside[1,$&last] + inside[0,$&before] gt 0))
let entries = inside[1,$&last]*(1 - inside[0,$&before])
let edges = length(entries)*mean(entries)

* peak against the quiet state, and the mean over the last 10 us of the square against it
meas tran square_low avg v(vreflow) from=12u to=22u
meas tran square_high avg v(vrefhigh) from=12u to=22u
meas tran square_top avg v(vreftop) from=12u to=22u
let deviation_low = 1000*vecmax(abs(v(vreflow) - quiet_low))
let deviation_high = 1000*vecmax(abs(v(vrefhigh) - quiet_high))
let deviation_top = 1000*vecmax(abs(v(vreftop) - quiet_top))
let worst = max(max(deviation_low, deviation_high), deviation_top)
let shift_low = 1000*(square_low - quiet_low)
let shift_high = 1000*(square_high - quiet_high)
let shift_top = 1000*(square_top - quiet_top)
let shift = shift_low
if abs(shift_high) > abs(shift)
  let shift = shift_high
end
if abs(shift_top) > abs(shift)
  let shift = shift_top
end
let core = 1e6*16/5.5*abs(core_low)
set wr_singlescale
wrdata supply_glitch_wave.txt v(vreflow) v(vrefhigh) v(vreftop)

let started = (max(max(start_low, start_high), max(state_low, state_high)) lt 0.1)*(state_core lt 0.1)
let started = started*(max(start_top, state_top) lt 0.1)
let resolved = (edge_step lt 0.5)*(edges gt 799.5)
echo "start_mv = $&start_low $&start_high $&start_top, state_mv = $&state_low $&state_high $&state_top, state_core_pct = $&state_core"
echo "edge_step_ns = $&edge_step"
echo "edges = $&edges"
if started
  if resolved
    echo "range06_peak_mv = $&deviation_low"
    echo "range09_peak_mv = $&deviation_high"
    echo "range12_peak_mv = $&deviation_top"
    echo "vref_peak_mv = $&worst"
    echo "range06_shift_mv = $&shift_low"
    echo "range09_shift_mv = $&shift_high"
    echo "range12_shift_mv = $&shift_top"
    echo "shift_mv = $&shift"
    echo "core_ua = $&core"
  else
    echo "error: the square's edges are not resolved"
  end
else
  echo "error: the run does not start from the powered-up state"
end
.endc
.end
