sauref trim search at 27 C and 3.3 V on the 0.6 V range, whole chain from a supply ramp
.include ../circuits/sauref.spice

* the tester's conditions, whatever the corner's own supply and temperature
.param trimsweep = 0
vsup sup 0 pwl(0 0 1u 3.3)
rsup sup avdd 10
vdlsrc dlsrc 0 pwl(0 0 1u {vdl})
rdl dlsrc vdl 10

* decoupling, as the tester's board has it: a latch that flips draws a short spike from avdd, which through
* 10 ohm alone stopped most searches on a time step in the q2 array soon after a pin changed
cdecouple avdd 0 10n
cdecouplel vdl 0 10n

* trim pins, altered by the search between slots, each through 200 ns of rc as from a tester's driver
vt0 pin0 0 dc 0
vt1 pin1 0 dc 0
vt2 pin2 0 dc 0
vt3 pin3 0 dc 0
vt4 pin4 0 dc 0
vt5 pin5 0 dc 0
rt0 pin0 trim0 200k
rt1 pin1 trim1 200k
rt2 pin2 trim2 200k
rt3 pin3 trim3 200k
rt4 pin4 trim4 200k
rt5 pin5 trim5 200k
ct0 trim0 0 1p
ct1 trim1 0 1p
ct2 trim2 0 1p
ct3 trim3 0 1p
ct4 trim4 0 1p
ct5 trim5 0 1p

xdut avdd 0 vdl 0 0 trim0 trim1 trim2 trim3 trim4 trim5 vref sauref
rload vref 0 100k
cload vref 0 5p
.csparam logic = {vdl}
.csparam sweep = {trimsweep}

.control
set num_threads=1
option temp=27
save v(vref)

* one reading at the end of each slot, printed in uV from the target so that its sign is the search's own.
* trial is the offset-binary code, code + 32, so VREF rises with it, and code 0 is read at 30 us.
* with sweep set every code is read, in gray order so that one pin changes a slot, 19 us for the jump from
* code 0, 10 us after a change of trim0 or trim1, 12 us after trim2 or trim3 and 16 us after trim4 or trim5.
* a code change moves the string top, whose filter capacitor and 20 units settle with about 2 us at
* ss_3v0_m40c, so those are the times to come within about 1% of an lsb. otherwise a successive
* approximation keeps each bit whose trial leaves VREF at or below the target, 11, 9.5, 8, 6.5 and 5 us for
* the trials of 16, 8, 4, 2 and 1 codes, and then reads, 7.5 us later, the code above the one kept if the
* last trial was kept, or the kept code itself if not
let target = 0.6
let trial = 32
let kept = 0
let accepted = 0
let weight = 32
let last = 0
let slot = 30e-6
let done = 0
let finish = 78e-6 + sweep*643e-6
stop when time > 30u
* measure.ramp runs this at a 100 ns maximum step, and again at 20 ns if the ramp stops on a time step
tran 20n $&finish 0 100n
while done eq 0
  let reading = v(vref)[length(v(vref)) - 1]
  let code = trial - 32
  let offset = 1e6*(reading - target)
  * a sweep reads code 0 again later, so the power-up's own reading, still settling, is not given
  if sweep*(last eq 0) eq 0
    echo "trim reading $&code $&offset"
  end
  if sweep gt 0
    let done = last gt 63
    let bit0 = last - 2*floor(last/2)
    let bit1 = floor(last/2) - 2*floor(last/4)
    let bit2 = floor(last/4) - 2*floor(last/8)
    let bit3 = floor(last/8) - 2*floor(last/16)
    let bit4 = floor(last/16) - 2*floor(last/32)
    let bit5 = floor(last/32) - 2*floor(last/64)
    let trial = (bit0 + bit1 - 2*bit0*bit1) + 2*(bit1 + bit2 - 2*bit1*bit2) + 4*(bit2 + bit3 - 2*bit2*bit3)
    let trial = trial + 8*(bit3 + bit4 - 2*bit3*bit4) + 16*(bit4 + bit5 - 2*bit4*bit5) + 32*bit5
    let span = 10e-6 + 2e-6*(floor(last/4)*4 eq last) + 4e-6*(floor(last/16)*16 eq last) + 3e-6*(last eq 0)
    let last = last + 1
  else
    if weight gt 0
      let accepted = reading le target
      if accepted
        let kept = trial
      end
      let weight = floor(weight/2)
      let trial = kept + weight
      let span = 5e-6 + 6e-6*(weight eq 16) + 4.5e-6*(weight eq 8) + 3e-6*(weight eq 4) + 1.5e-6*(weight eq 2) + 2.5e-6*(weight eq 0)
      if weight eq 0
        let trial = kept + accepted*(kept lt 63)
      end
    else
      let done = 1
    end
  end
  if done eq 0
    let level5 = logic*(1 - floor(trial/32))
    let level4 = logic*(floor(trial/16) - 2*floor(trial/32))
    let level3 = logic*(floor(trial/8) - 2*floor(trial/16))
    let level2 = logic*(floor(trial/4) - 2*floor(trial/8))
    let level1 = logic*(floor(trial/2) - 2*floor(trial/4))
    let level0 = logic*(trial - 2*floor(trial/2))
    alter vt5 dc = $&level5
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    let slot = slot + span
    delete all
    stop when time > $&slot
    resume
  end
end
.endc
.end
