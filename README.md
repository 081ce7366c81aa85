# Sauref

Sauref is a buffered sub-1 V bandgap reference for the ADC of a microcontroller on IHP SG13G2. It delivers 0.6 V or 0.9 V at `vref`, chosen by a range pin in the 1.2 V logic domain, or 1.2 V when a second pin, `range12`, is high, from a 3.0 V to 3.6 V analog supply over -40 C to 85 C, untrimmed, into 100 kOhm in parallel with 5 pF. Every analog device is an sg13_hv transistor, an npn13G2, an rppd resistor or a MIM capacitor of the kit, except the input inverters of the range and trim pins, which use sg13_lv devices on the logic supply. A six-bit trim in the same logic domain brings VREF to 0.6 V at 27 C in production.

```
            avdd                      vdl  trim0..trim5                  vdl   range
             |                         |     |                            |      |
   +---------+-----------+      +------+-----+-------+          +---------+------+---------+
   | bgcore              |  vg  | trim               |          | rangenet                 |
   |  bandgap  erramp    |----->|  64 LSB ladder     |          |  20 rppd units,          |
   |  va vb -> vamp      |      |  6 level shifters  |------+   |  taps 10, 15 and 20      |
   |                     |      +--------------------+      |   |  5.6 pF on top, switches |
   |                     |     iref (5 uA)    -32 to 31 LSB v   |  level shifter vdl->avdd |
   |                     |--------------------------------->+-->|                          |
   |                     |     ibias (2 uA)                     +------------+-------------+
   +--+------+---+---+---+-----------+                                       | vtap
  vamp|    vg|   va  vb  holdb       |                          +------------+---------------------+
      +------+   |   |   |           +------------------------->| buffer          out --+--> vref  |
   +-------------+---+---+--+                                   |  folded cascode, fb <-+          |
   | startup                |                                   |  NMOS source follower            |
   +------------------------+                                   +----------------------------------+
```

The Banba core forces its two branch nodes to the same voltage, so each branch carries dVBE/R0 plus VBE/R1. A cascoded PMOS leg copies 0.9475 of that current into a string of the same rppd unit, and VREF is a resistor ratio times a bandgap voltage. The trim adds -32 to 31 LSB of about 0.14% each to that current, from a ladder on a filtered copy of `vg`, and adds nothing at code 0. The range network picks the 0.6 V, 0.9 V or 1.2 V tap, a MIM capacitor on the string top filters the supply noise with the string's resistance, and the unity-gain buffer drives the ADC ladder. Both loops are closed at the top level (`vamp` to `vg`, `out` to `fb`) in `circuits/sauref.spice`, so the loop benches can break them there.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| avdd | supply | 3.0 V to 3.6 V | analog supply |
| avss | ground | 0 V | analog ground and substrate |
| vdl | supply | 1.08 V to 1.32 V | logic supply of the range and trim inputs |
| range | input | vdl domain | while range12 is low, low selects 0.6 V and high selects 0.9 V |
| range12 | input | vdl domain | high selects 1.2 V, whatever range is. With vdl absent or late both range latches power up low (0.6 V) |
| trim0 to trim5 | input | vdl domain | trim code in two's complement, trim0 the LSB and trim5 the sign bit. With vdl absent or late every bit powers up low (code 0, untrimmed) |
| vref | output | 0.6 V, 0.9 V or 1.2 V | reference, for 100 kOhm in parallel with 5 pF |

| range12 | range | VREF |
|---|---|---|
| low | low | 0.6 V |
| low | high | 0.9 V |
| high | either | 1.2 V |

There is no enable. VREF is valid 30 us after avdd reaches 3.0 V.

## Blocks

| Block | Ports | Content |
|---|---|---|
| bandgap | avdd avss vg va vb iref ibias iamp | Q1 and Q2 at 1:8 in a 3 by 3 array of sites of 36 npn13G2 each, R0 of 2 and each R1 of 16.5 rppd units (2/92 um, 16 in series and a parallel pair), cascoded 16/16 um PMOS legs on vg for the two branches, iref (15.16/16 um) with its gate vg3 on vg through a filter of about 370 kOhm (narrow rppd in an avdd well) and 4 pF to avdd, the buffer bias (ibias, 2 uA) and the amplifier bias (iamp, 1 uA), and a 1.9 pF hold capacitor from vg to avdd |
| erramp | avdd avss inp inn vamp bias holdb | folded-cascode first stage with a PMOS pair whose well is tied to its common source, PMOS common-source second stage of 10 uA from avdd with a cascoded sink, sized to the mirror loads' gate voltage, Miller capacitor with a nulling resistor; holdb low clamps the second stage's gate one diode drop below avdd |
| bgcore | avdd avss vamp vg va vb iref ibias holdb | bandgap and erramp, the drawn core |
| startup | avdd avss vg va vb holdb | pinched pull-up of 0.35 uA into a kick node that fourteen replicas of a Q1 unit pull down once the core HBTs conduct; while the kick is on it pulls vg down through a long NMOS, pulls vb below va and holds the amplifier's second stage off |
| trim | avdd avss vdl vg iref trim0 trim1 trim2 trim3 trim4 trim5 | PMOS current-division ladder of 1.28/8 um units on vgt, a copy of vg through about 370 kOhm of narrow rppd with 4 pF to avdd, with legs of 32, 16, 8, 4, 2 and 1 LSB and a terminator of 1 LSB (about 0.46 uA in all, at every code). The legs of 16 to 1 LSB are cascoded and switched at their drains onto an output bus (bit high) or into avss (bit low), the 32 LSB leg feeds an NMOS diode whose copy is drawn from the bus while trim5 is high, the bus reaches iref through 370 kOhm with 1 pF to avss, and every pin has a level shifter of the range pin's kind that powers up low |
| rangenet | avdd avss vdl range range12 iref vtap | 20 rppd units with taps at 10, 15 and 20 units, a 5.6 pF MIM filter capacitor at the string top, two stages of least-size hv NMOS switches, and for each range pin an lv input inverter on vdl and an hv latch whose couplers set its power-up state |
| buffer | avdd avss inp fb out ibias | folded cascode with a PMOS pair and folding sinks at the tail's current, wide-swing PMOS cascode load, NMOS source follower, compensation capacitor from the follower gate to avss |

Every MOS device lies inside the hv model card's range: fingers of at most 10 um and series stacks of equal units of at most 10 um (a stack `X` is written `X_1` to `X_n`, `X_1` at the source end). The amplifier's pair, folding sinks, mirror loads, second stage and Miller capacitor, and the buffer's pair, folding sinks, loads, follower and compensation capacitor take the sizes that `make sizes` prints, and `tests/test_sizing.py` holds the netlists to them. The HBT sites and the core resistors are typed out by `circuits/bandgap_array.py` into `circuits/bandgap_array.spice`; every other netlist is hand-written. The schematics of startup, trim, rangenet and buffer carry an estimated wire load on every net (Metal1 at 0.09 fF/um over the expected route). The drawn core carries none in its schematic, because its extraction replaces them.

## Layout

The core is drawn by `layout/bgcore.py` (KLayout Python, run with `$PYTHON_EXE`) from the kit's PCells and the npn13G2 cell of `sg13g2_pr.gds`. The HBTs form a 20 by 20 array of cells: Q1 in the centre site of 6 by 6, Q2 in the eight sites around it, each site fed by one via stack, and a ring of 76 dummies. R1a and R1b are interleaved about R0 with dummies at the ends, M1, M2 and M3 are placed ABCCBA, and the amplifier's input pair, folding sinks and mirror loads are common-centroid groups with dummies at the ends of each row. Every group has a guard ring, and the nine ports are labelled on Metal3 in the top cell.

Nets that leave a group run in a channel beside it to a vertical Metal3 spine between the two columns. The routing keeps supply steps away from the bandgap inputs, because a step that reaches `va` and `vb` unevenly shifts the mean of VREF. `va` and `vb` have spines of equal length, each between two avss lines, and `vg` and `vamp`, which follow avdd, run between two avdd lines over an avdd plate on Metal1. In every channel the avdd, `vg` and `vamp` tracks come first and the `va` and `vb` tracks last, each set apart from the other tracks by a spare track. The hold capacitor sits in an NWell tied to its avdd plate, so its bottom plate (`vg`) faces avdd rather than the substrate. The narrow rppd of the iref gate's filter is folded in an NWell of its own, tied to avdd, so the filtered gate couples to avdd rather than to the substrate. The Miller capacitor stays over the substrate, because its bottom plate (`o1`) coupled to avdd lowered the supply rejection from 10 kHz up. The mirror row has the drain-side units of M1, M2 and M3 nearest the spines, and the tail source of the amplifier starts its row, so that the cascode sources and the tail cross little of the avdd well.

![bgcore layout](doc/bgcore_layout.png)

`make layout` writes `build/gds/bgcore.gds`, and `make extract` writes the netlist that every bench simulates for the core. That netlist is Magic's extraction from `signoff extract`, with two changes made by `layout/extracted.py`. Every npn13G2 gets back the schematic's `selft=0`, because the extraction carries no instance parameter that the layout does not draw (self-heating at 70 nA a unit is under 1 mK). The 76 shorted dummy HBTs are left out, as LVS leaves them out, because their internal nodes at zero bias stopped ngspice's operating point at tt. Both configurations name this netlist as the core's `extracted` netlist, and signoff holds it to the schematic. The command benches (`measure/settled.py`) simulate the units of each array, and the start-up's replicas, as one instance of a run-time copy of the corner's npn13G2 with `m` set to their number, which is the same circuit but for ngspice's gmin on each junction (about 20 uV on VREF), and in a mismatch sample draws the group's area with the spread of the mean of its units' areas (design notes, "Parallel HBT units in every time point"); `range_step` and the crossings' power-up bench, whose decks signoff runs itself, simulate the units apart.

Two of the kit's rules are also measured by the project's own script, `layout/rules.py`, which `make rules` runs on `build/gds/bgcore.gds`. It prints one count a rule and exits non-zero on any violation, on a missing file or cell, on unreadable GDS, and when Activ, pSD or Metal1 has no shapes in the cell.

| Rule | Measured |
|---|---|
| LU.b | N+ active areas (Activ without pSD or nSD:block, outside NWell and PWell:block) with any part more than 20 um from a substrate tie (Activ under pSD, outside NWell and PWell:block) |
| M1.e | gaps under 0.22 um beside Metal1 wider than 0.3 um, over a parallel run above 1 um |
| M2.e to M5.e | gaps under 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a run above 1 um |
| M1.f to M5.f | gaps under 0.6 um beside a line wider than 10 um, over a run above 10 um |
| TM2.bR | gaps under 5 um beside TopMetal2 wider than 5 um, over a run above 50 um |

The distance of LU.b is Euclidean, and every part of the N+ area must be in reach, which is stricter than the kit's deck, whose LU.b passes an area that any tie reaches. The core has no TopMetal2, and the script says so.

## Results

Figures from one run of `.ci/run` on a clean clone of commit c5812e8, on 2026-12-26, with 8 cores and an empty HOME. `make crossings` ran on three cores beside it, so its 27.9 minutes and 150 CPU-minutes (user 148.6 and system 1.3) are more than a run alone takes. Every row of `signoff/sauref.toml` simulates the drawn core from its extraction, with startup, trim, rangenet and buffer as schematic, although signoff's own table words every row as met on the schematic. Each row runs at the three corners of the locked limits unless it names fewer, with 30 fixed-seed mismatch samples where it asks for them, and at trim code 0 unless it names a code. Its verdict was SIGNOFF PASS: every row was met, and the four planted circuit faults were caught. `signoff/pending` holds no row. In that run the start-up rows over mismatch still ran the 1.2 V chain beside the other two. Since then they run the 0.6 V and 0.9 V chains alone (`twelve = 0`), to save about 9 CPU-minutes, and the nominal start-up runs keep all three; no circuit changed.

| Row | Limit | Worst figure | Unit | Where | Status |
|---|---|---|---|---|---|
| VREF error, worse of both ranges, whole chain, typical corner | at most 4 | 0.14387 | % | tt_3v3_27c | met on the extracted core |
| VREF error, worse of both ranges, whole chain, each corner at its own temperature | at most 4 | 0.40676 | % | ss_3v0_m40c | met on the extracted core |
| AVDD current with the 100 kOhm load, worse range | at most 80 | 68.966 | uA | tt_3v3_27c | met on the extracted core |
| VREF error from 0.6 V at 27 C, before trim | at least -4, at most 4 | 1.9001 | % | ss_3v0_m40c temp=27 sample 15 | met on the extracted core |
| VREF error from 0.9 V at 27 C, before trim | at least -4, at most 4 | 2.1355 | % | ss_3v0_m40c temp=27 sample 15 | met on the extracted core |
| box-method drift of VREF over -40 to 85 C, 0.6 V range | at most 60 | 19.308 | ppm/C | ss_3v0_m40c | met on the extracted core |
| box-method drift at the typical corner | at most 30 | 9.6768 | ppm/C | tt_3v3_27c | met on the extracted core (stretch) |
| DC supply rejection at VREF, worse range | at least 50 | 72.201 | dB | tt_3v3_27c | met on the extracted core |
| DC supply rejection at VREF, stretch | at least 65 | 72.201 | dB | tt_3v3_27c | met on the extracted core (stretch) |
| peak VREF deviation under a 100 mV, 20 MHz supply square wave with 1 ns edges, worse range | at most 10 | 0.65502 | mV | ss_3v0_m40c | met on the extracted core |
| from the start of a 1 us supply ramp until VREF stays within 1% of final, worse range | at most 30 | 21.183 | us | ss_3v0_m40c | met on the extracted core |
| from the range pin edge until VREF stays within 0.5% of final, worse direction | at most 5 | 1.0813 | us | ss_3v0_m40c | met on the extracted core |
| phase margin of the bandgap core loop | at least 45 | 65.5 | deg | ff_3v6_85c | met on the extracted core |
| phase margin of the output buffer loop with 100 kOhm and 5 pF, worse range | at least 45 | 68.39 | deg | ff_3v6_85c | met on the extracted core |
| largest difference between the Verilog-A model and the transistors over -40 to 85 C | at most 1.5 | 0.7748 | mV | ff_3v6_85c | met on the extracted core |
| start-up time over 30 mismatch samples, cold slow corner and typical | at most 30 | 21.415 | us | ss_3v0_m40c sample 23 | met on the extracted core |
| peak VREF over its final value after a 1 us supply ramp, less one, worst of the three ranges | at most 5 | 0.00015731 | % | ss_3v0_m40c | met on the extracted core |
| start-up overshoot over the 30 mismatch samples of the start-up time row | at most 5 | 0.00022553 | % | ss_3v0_m40c sample 15 | met on the extracted core |
| VREF error 40 us after the supply ramp, worst of the three ranges, so a start-up into a false state fails | at most 4 | 0.40702 | % | ss_3v0_m40c | met on the extracted core |
| box-method drift on the 0.6 V range over 30 mismatch samples at each corner | at most 60 | 40.893 | ppm/C | ss_3v0_m40c sample 15 | met on the extracted core |
| open-loop gain of the error amplifier in the closed core loop, which sets the supply rejection | at least 80 | 117.31 | dB | tt_3v3_27c | met on the extracted core |
| core branch current beside the accuracy figures, within 20% of its 5.5 uA nominal | at least 4.4, at most 6.6 | 4.8124 | uA | ss_3v0_m40c temp=27 sample 1 | met on the extracted core |
| least core branch current over the temperature sweep, within 20% of nominal | at least 4.4, at most 6.6 | 4.824 | uA | ss_3v0_m40c | met on the extracted core |
| core branch current at the supply-rejection operating point, within 20% of nominal | at least 4.4, at most 6.6 | 4.9214 | uA | ss_3v0_m40c | met on the extracted core |
| core branch current at the core loop's operating point, within 20% of nominal | at least 4.4, at most 6.6 | 4.9214 | uA | ss_3v0_m40c | met on the extracted core |
| core branch current at the buffer loop's operating point, within 20% of nominal | at least 4.4, at most 6.6 | 4.9214 | uA | ss_3v0_m40c | met on the extracted core |
| core branch current before the supply square wave, within 20% of nominal | at least 4.4, at most 6.6 | 4.9214 | uA | ss_3v0_m40c | met on the extracted core |
| tap ratio of the 0.6 V range, vtap over the top of the string, fitted from a simulation of rangenet (10/20 by design) | at least 0.495, at most 0.505 | 0.5 | V/V | tt_3v3_27c | met on the extracted core |
| largest difference between the Verilog-A model and the transistors over -40 to 85 C on the 1.2 V range, at trim codes 0, -32 and 31 | at most 1.5 | 0.7748 | mV | ff_3v6_85c | met on the extracted core |
| largest difference between the model's and the transistors' supply rejection, at DC and a decade above the amplifier's first pole, every range | at most 3 | 2.829 | dB | ff_3v6_85c | met on the extracted core |
| core branch current at the model bench's operating point, within 20% of nominal | at least 4.4, at most 6.6 | 4.921 | uA | ss_3v0_m40c | met on the extracted core |
| least supply rejection at VREF from 1 Hz to 10 MHz, worst of the three ranges, with 100 kOhm and 5 pF | at least 40 | 45.236 | dB | ff_3v6_85c | met on the extracted core |
| DC supply rejection at VREF, worst of the three ranges, with margin over the stretch row | at least 70 | 72.201 | dB | tt_3v3_27c | met on the extracted core |
| start-up overshoot, worst of the three ranges, with margin under the 5% row | at most 4 | 0.00015731 | % | ss_3v0_m40c | met on the extracted core |
| start-up overshoot over 30 mismatch samples at the corner where it is greatest | at most 4 | 0.00022553 | % | ss_3v0_m40c sample 15 | met on the extracted core |
| peak VREF deviation under the 100 mV, 20 MHz supply square wave, worst of the three ranges, drawn core from its extraction | at most 1.5 | 0.65502 | mV | ss_3v0_m40c | met on the extracted core |
| least and greatest step of VREF between consecutive trim codes, at 27 C and 3.3 V, every step positive | at least 0, at most 0.15 | 0.14708 | % | ss_3v0_m40c | met on the extracted core |
| lesser of the two ends of the trim code, VREF at code -32 below and at code 31 above code 0, at 27 C and 3.3 V | at least 4 | 4.3309 | % | ss_3v0_m40c | met on the extracted core |
| AVDD current with the 100 kOhm load, worse of 0.6 V and 0.9 V, at both ends of the trim code | at most 80 | 69.357 | uA | tt_3v3_27c trimcode=31 | met on the extracted core |
| least supply rejection at VREF from 1 Hz to 10 MHz, worst of the three ranges, at both ends of the trim code | at least 40 | 42.41 | dB | ff_3v6_85c trimcode=-32 | met on the extracted core |
| VREF error from 0.6 V at 27 C and 3.3 V at the code that the tester's search chose | at least -0.1, at most 0.1 | -0.089812 | % | ss_3v0_m40c sample 23 | met on the extracted core |
| worst VREF error from 0.6 V over -40 to 85 C at the corner's supply, at the code chosen at 27 C | at least -0.75, at most 0.75 | -0.4285 | % | ss_3v0_m40c sample 15 | met on the extracted core |
| least core branch current over the trimmed temperature sweep, within 20% of nominal | at least 4.4, at most 6.6 | 4.7537 | uA | ss_3v0_m40c sample 1 | met on the extracted core |
| VREF error from 1.2 V at 27 C, before trim | at least -4, at most 4 | 2.1378 | % | ss_3v0_m40c temp=27 sample 15 | met on the extracted core |
| VREF error from 1.2 V, whole chain from power-up, each corner at its own temperature | at most 4 | 0.40633 | % | ss_3v0_m40c | met on the extracted core |
| from the pin edge until VREF stays within 0.5% of final, for a step between 1.2 V and each other range, worst of the four | at most 5 | 2.6989 | us | ss_3v0_m40c | met on the extracted core |
| peak VREF deviation on the 1.2 V range under the 100 mV, 20 MHz supply square wave with 1 ns edges | at most 10 | 0.65502 | mV | ss_3v0_m40c | met on the extracted core |
| from the start of a 1 us supply ramp until VREF on the 1.2 V range stays within 1% of final | at most 30 | 21.183 | us | ss_3v0_m40c | met on the extracted core |
| least margin of drain-source over saturation voltage of the buffer's signal-path devices, the buffer alone with its input at 1.26 V | at least 50 | 109.84 | mV | ss_3v0_m40c | met on the extracted core |
| AVDD current with the 100 kOhm load on the 1.2 V range | at most 80 | 71.974 | uA | tt_3v3_27c | met on the extracted core |


`signoff/bgcore.toml` judges the drawn core alone, and its verdict in the same run was SIGNOFF PASS bgcore.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and Netgen | match |
| area | 421.2 by 447.8 um (0.189 mm2) |
| phase margin of the core loop, extracted core | 68.3 deg at tt_3v3_27c, 72.12 deg at ss_3v0_m40c, 65.5 deg at ff_3v6_85c (at least 45) |
| layout fault (the via stack feeding the ne Q2 site left out) | caught by LVS |
| LU.b and wide-metal spacing, the project's own script (`make rules`, in the same CI run) | 0 violations of each rule |

A row not yet met would be listed with its reason in `signoff/pending`, which CI prints, and the list is empty. The crossings of the specification's ranges (slow and cold, fast and hot at 3.0 V, slow and hot at 3.0 V, fast and cold at both supplies, the MOS skews, and passives against transistors) are recorded in `doc/crossings.rst` from `make crossings CROSSINGS_JOBS=3` at commit c5812e8, the circuits and benches of the run above, with the core from its extraction and the other blocks as schematic, in 42.5 minutes beside that CI run. There the trim bench reads every code at every crossing, and the start-up bench runs at codes -32 and 31 as well as at code 0, on all three ranges. Every bound on the trim bench's figures was met at every crossing (steps 0.133% to 0.147%, trimmed error at 27 C -0.069% to +0.008%, over temperature -0.303% to -0.109%), the range step settled within 1.43 us between 0.6 V and 0.9 V and within 2.85 us into or out of 1.2 V at every crossing, and the power-up bench, a 1 ms supply ramp with vdl absent and then late, came up on the 0.6 V range within -0.28% to +0.68% with both range latches low at all 15 crossings. One kind of bound was missed, an open item of that record: the start-up bench's final error from the nominal value of each range (`startup_final`, at most 4%) reads more than 4% at twelve of the fourteen end-code runs, because the trim moves VREF by about -4.5% and +4.3% there on purpose, so that bound does not apply at the ends of the code. The start-up time and overshoot bounds were met there: the slowest start-up took 27.7 us at code 0 and 27.8 us at code 31 (ss_3v0_85c), and at code -32 the overshoot reached 0.99% (ss_3v0_m40c), because the copy of the sign leg comes up late.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must make a check fail that passes without it. The first lines of every patch say that it is a deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| the via stack feeding the ne Q2 site left out of the layout script | `q2_via.patch` | LVS in `signoff/bgcore.toml` |
| the buffer's inputs swapped, so its loop closes with positive feedback | `buffer_inputs.patch` | `buffer_loop_stability`: the buffer latches at a rail, and the loop bench reads its loop gain far below unity, which it reports as -180 degrees. At ss_3v0_m40c and tt_3v3_27c the latched chain's operating point is found only on the settling script's repeat with 10 TOhm on every node (design notes, Simulation) |
| the 0.6 V switch moved one unit up the string (11 of 20 units) | `range_tap.patch` | the `function` row (VREF about 10% high on the 0.6 V range), and in a second entry the model's fitted tap ratio of the 0.6 V range (`model_tap06`, 11/20 against 0.495 to 0.505) |
| the steering switches of trim bits 0 and 1 swapped, so the 1 LSB leg follows trim1 and the 2 LSB leg trim0 | `trim_bits.patch` | `trim_step`: the code sweep steps by about +2, -1 and +2 LSB, and a step that is not positive fails the row |

Sauref has no clocked logic. The range and trim pins drive transistor-level level shifters inside `rangenet` and `trim`, which the benches simulate as transistors, so there is no logic and no logic fault.

## Datasheet

The reference manual of the IP is `doc/datasheet.rst`: the design, pins, the trim and its code, electrical characteristics (generated from the run above by `doc/characteristics.py`, and from `make datasheet` for noise, line and load regulation and area), the curves, the behavioural model and application notes, among them the production trim. Its curves are drawn by `make plots` (`doc/plots.py`). VREF against temperature on each range at each corner, as its error from the nominal value (drift bench, extracted core):

![VREF against temperature](doc/vref_temperature.png)

## Model

`model/sauref.va` is a Verilog-A model of VREF against temperature, supply, range and trim code, with the supply rejection's dynamics, for long supply-noise records. The `model` bench fits its parameters to block simulations at each corner (extracted core), compares it with the whole chain over -40 to 85 C on each of the three ranges at code 0 and on the 1.2 V range at codes -32 and 31, and writes the supply-rejection curves of every range to `psrr_curve.txt` in its run folder. Its equations, the source of each parameter, the agreement at each corner and a 10 ms noise record are in `doc/model.rst`.

## Use

Two commands set up and check a fresh clone on a machine with the tools below.

| Command | What it does |
|---|---|
| `make run` | the main job: the whole chain at tt, 3.3 V, 27 C and trim code 0 from a supply ramp, printing VREF on each range (`vref06_v`, `vref09_v`, `vref12_v`) and the supply current (`idd_ua`, and `range12_idd_ua` on 1.2 V) |
| `make test` | installs the Python packages, builds the gm/ID tables and runs the unit tests (`python3 -m pytest`) |

`signoff sim signoff/sauref.toml trim --samples 0` runs the trim search on the nominal die of each corner, prints the step, span, chosen code and trimmed errors, and leaves VREF at every code in `trim_readings.txt` of each run folder. `make model` compiles the model with OpenVAF, `make noise-record` fits it at tt and runs a seeded supply-noise record on it (outside CI), `make sizes` prints every size that the sizing script sets, `make layout` and `make extract` build the drawn core and its netlist, `make rules` measures LU.b and the wide-metal spacing on it, `make crossings` reruns the crossings and rewrites their record (`CROSSINGS_JOBS=N` runs N simulations at a time, 2 by default), `make datasheet` runs the datasheet's own benches (noise, line and load regulation, area) at the three corners and rewrites `doc/datasheet_figures.rst` (about 20 minutes, outside CI), `make plots` redraws the curves (VREF against trim code from the trim bench's runs of a sign-off run), and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs `make test`, `make extract`, `make rules`, `make model` and `signoff run` on `signoff/sauref.toml` and `signoff/bgcore.toml`; the run above took 27.9 minutes and 150 CPU-minutes on 8 cores with `make crossings` on three of them.

### Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches over corners and mismatch, checks the drawn core's DRC and LVS, and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| KLayout 0.30 with its Python module (`$PYTHON_EXE`) | the layout script, and the kit's DRC through signoff |
| Magic and Netgen | extraction and LVS through signoff |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Python 3.11 with numpy, scipy and pytest | lookup tables, sizing, measurements and tests (`requirements.txt`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `bandgap` (with `bandgap_array`, typed out by its script), `erramp`, `bgcore`, `startup`, `trim`, `rangenet`, `buffer`, and the top levels in `sauref.spice` |
| `benches/` | plain ngspice decks, one a bench, and `trim_pins.spice`, which drives the trim pins at a bench's `trimcode` |
| `layout/` | the core's layout script, its picture, the rework of its extraction for simulation, and the LU.b and wide-metal spacing script |
| `gmid/` | the gm/ID sweep (`sweep.py`), `lookup` and `lookup_vgs` (`lookup.py`) and the sizing script (`size.py`) |
| `model/` | the Verilog-A model |
| `measure/` | the phase-margin measurement of the loop benches, the operating-point seeding of the AC and DC benches, the model's fit and comparison, the trim search (`trim.py`), and the noise record |
| `signoff/` | the sign-off configurations, the locked limits copied from the lock, and the pending list |
| `crossings/` | the configuration and runner of the crossing runs, outside CI |
| `datasheet/` | the configurations and runner of the datasheet's own benches, outside CI |
| `doc/` | the datasheet with its generated tables and curves, the model, the design review table, the design notes and the crossing record |
| `tests/` | unit tests, with the inputs that the project wrote in `tests/cases/` and the planted faults in `tests/faults/` |

The sizing follows P. G. A. Jespers, "Systematic Design of Analog CMOS Circuits with Lookup Tables", sections 1.2 and 1.3. The lookup tables are built by `make` and never committed.
