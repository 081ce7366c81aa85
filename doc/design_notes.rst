Design notes
============

Failures met while the design was built, each with its cause and fix. Figures are from the schematic at the corner named.

Core
----

Temperature coefficient after the HBT sites grew
   With nine units a site and R1 of 15 units over R0 of 2, the box drift was 6 ppm/C at tt. Sixteen units a site, for matching, lowered Q1's VBE by about 15 mV and the drift rose to 65 ppm/C (CTAT). R1 became 16 units (R1/R0 = 8), which gave 27 to 31 ppm/C at tt, and the iref leg went to 14.6/16 um to centre VREF.

Offset of the first amplifier
   Thirty mismatch samples showed 2.1% sigma of VREF at tt, with about 1 mV of amplifier offset. The folding sinks and mirror loads ran near weak inversion, so their VT mismatch referred to the input almost one to one, and the 12/5 um mirror legs matched to only 0.5%. The sinks and loads now run at gm/ID 5 with L up to 60 um, the mirror legs are 16/16 um, and the HBT sites hold 16 units. The worst of 30 samples then fell within -0.8% to +1.1% at tt and -0.3% to +1.6% at ss_3v0_m40c.

Start-up held back by an unbiased amplifier
   With the strong-inversion amplifier, the kick stayed on from 3 us to about 26 us after the ramp at tt while the core ran at a quarter of its current, and the start-up row read 35 us. The amplifier takes its bias from the core, so during the kick its first-stage output sat low and its PMOS second stage held ``vg`` up against the current-limited pull-down. The start-up now drives ``holdb``, which holds the second stage off until release. Start-up fell to 13 to 15 us at all three corners.

Release current of the pinched pull-up
   A 0.45/40 um PMOS with its gate at avss carried about 1 uA, more than two replica HBTs sink at nominal current, so the kick never released and the core settled 40% high with ``vb`` still pulled down. Two 0.45/60 um devices in series (about 0.35 uA) and six replicas fixed it.

Core loop phase margin
   The first amplifier gave 27 degrees at tt. The second stage's right-half-plane zero and the pole at ``vg`` (hold capacitor and the gates of every leg) were too close to the crossover. The strong-inversion amplifier with the script's Miller capacitor and a four-unit nulling resistor (about 48 kOhm) gives 57 to 58 degrees at tt and ss_3v0_m40c.

Start-up sense after the sites grew to 36 units
   With 36 units a site and the six start-up replicas of the first cut, each replica carried 1/36 of the Q1 branch, the replicas no longer outpulled the 0.35 uA pull-up below about 15 C, and the kick stayed partly on. The drift bench read VREF 13% high at -40 C (1290 ppm/C). Fourteen replicas restore the release at about a quarter of the core current.

Curvature step of one R1 unit
   At 36 units a site, R1 of 16 units gave a falling curve (43.7 ppm/C at tt) and 17 units a rising one (47.5 ppm/C), so one unit moves the box drift by about 45 ppm/C. R1 is 16 units in series with a parallel pair of units, 16.5 units in all, which gives 8.7 ppm/C at tt with the peak near mid-range.

Start-up overshoot
   VREF peaked at 2.7 times its final value after release. The amplifier's bias node carries every sink gate of both stages, about 4000 um2, and is charged by the 1 uA bias leg, so the amplifier stayed dead for about 5 us after the kick released. Its second-stage sink and its first stage then came alive together, and the sink pulled ``vg`` down while ``o1`` slewed from avdd through the Miller capacitor. Clamping ``o1`` one diode drop below avdd during the hold cut the peak to 4.0% at tt and 6.7% at ss_3v0_m40c. Making the bias reference and the copies single units, which halves the bias node's gate area, brought it to 3.2% at tt and 3.7% at ss. A five times larger bias leg made it worse (5.3% at tt), because the amplifier then came alive before the core current had settled. On the extracted core the peak rose to 4.8% at ss_3v0_m40c and to 5.6% on the worst of 30 samples there. A clamp diode of 1/4.5 um instead of 2/4.5 um gave 5.0%, and 0.5/4.5 um gives 4.8% at ss and 4.7% at tt over 30 samples.

Supply rejection above the core loop's bandwidth
   The least rejection at VREF between DC and 10 MHz was 33.9 dB at tt as schematic and 25.3 dB on the extracted core, both near 300 kHz, just above the core loop's 220 kHz crossover. There the loop no longer holds ``vg`` to avdd, and what moves ``vg`` against avdd is any current that the supply couples into ``vg`` or into the amplifier's output stage, over the second stage's gm. With a 2 uA second stage that gm was small. At 10 uA the least rejection as schematic rose to 45 dB at every corner, and the phase margin from 57 to 69 degrees at tt. On the extraction it reached only 35 dB at tt and 33 dB at ff_3v6_85c. An AC probe that weighed the current through every wiring capacitor at 316 kHz found no single culprit: removing all wiring capacitance gave 45.4 dB, but removing any group of capacitors gave a few dB at most. The largest terms were the amplifier's cascode bias ``vbp2`` next to the NMOS cascode bias ``vcn`` (23.7 fF, 4.4 dB), ``vg``, ``o1`` and ``db`` to avss, and, once the filter below was in, its own node ``vg3`` to avss. The layout now runs every net that follows avdd (``vg``, ``vamp``, ``vg3``, ``vbp2``, ``vbp``, ``o1``, ``db``) between avdd lines. Bypass capacitors on the bias nodes gained under 1 dB and slowed start-up by 4 us, so they were left out.

Filter on the iref gate
   The remaining error on ``vg`` reaches VREF only through M3, which is outside the core loop. M3's gate ``vg3`` is therefore ``vg`` through about 370 kOhm and 4 pF to avdd, so above about 100 kHz it follows avdd rather than ``vg``. At DC no current flows in the resistor, so VREF is unchanged. An ideal 500 kOhm with 2 pF raised the least rejection at tt on the extracted core from 33.8 dB to 41.6 dB, and 1 MOhm to 44.4 dB. A PMOS in triode as the resistor gave 33.0 dB, because its gate capacitance to avss sits on ``vg3``. rhigh (1360 ohm/sq) has a temperature coefficient of -2300 ppm/K, so the filter was weakest at ff_3v6_85c and start-up slowest at ss_3v0_m40c. Narrow rppd of the same resistance raised the rejection at ff by 1 dB and shortened start-up at ss by 1 us. A filter twice as slow gained only 0.4 dB more at ff, because at 316 kHz the injection into iref and the range network then set the figure, and it cost 2.4 us of start-up. The tap filter capacitor went from 2.4 pF to 3.2 pF, which gained about 1.5 dB near 300 kHz and moved the range step at ss_3v0_m40c from 2.3 us to 3.1 us.

DC supply rejection at ff
   At ff_3v6_85c the DC rejection was 65.5 dB, with ``va - vb`` moving 83 uV/V. Ammeters on every branch of the first stage showed a current leaving the folding node ``fa`` that grew 1.7 nA/V with avdd, against 0.19 nA/V at ``fb``. It was the substrate current of the ``o1`` cascode ``xmcna``: the output device, 58 um wide at 2 uA, sat 0.4 V nearer avdd than the mirror loads' gate, so ``o1`` stood 0.4 V above ``db`` and ``xmcna`` carried 2.19 V against 1.79 V on ``xmcnb``, where impact ionization grows steeply. The mirror loads now run at gm/ID 8 and the output device is sized by ``make sizes`` to the loads' gate voltage at 10 uA, so ``o1`` sits within 20 mV of ``db`` at every corner and the two cascodes see one drain voltage. The rejection at ff rose to 75 dB. At tt and ss it stays near 75 dB and 77 dB, set by the start-up: its fourteen replicas draw their base current from ``va``, and that current follows the pinched pull-up, which grows with avdd (1.9 nA/V at tt). With the start-up on a supply of its own that did not move, the rejection at tt read 91 dB.

Hold at the amplifier's own bias
   Tying ``o1`` to ``db`` during the kick, instead of clamping it one diode drop below avdd, and dropping the pull-down on ``vb`` cut the start-up overshoot at ff, 3.6 V and -40 C from 7.1% to 3.5% on the extracted core. With it, the operating point of the extracted core at ff_3v6_85c no longer converged from the power-up's nodesets: Newton failed on every strategy and the transient fallback settled at zero current. The change was taken back, because the filter on the iref gate makes VREF rise without overshoot at every corner.

Start-up with the filter on the iref gate
   With the filter, VREF follows the core current about 1.5 us late and no longer overshoots, but start-up at the crossing ss, 3.0 V, 85 C took 30.8 us against 30 us. Most of it was the kick: the 10 uA output device, held at the clamp one diode drop below avdd, carried a few microamps against the 0.45/10 um pull-down on ``vg``, and the core current crept up for 20 us. A switch that shorted the filter while ``holdb`` was low passed the release transient of ``vg`` on to VREF (15% to 48% overshoot), and a wider clamp diode did the same. A 2/10 um pull-down brings that crossing to 24.9 us and ss_3v0_m40c to 18.4 us, still without overshoot.

Trim
----

Size of the least trim current
   A trim step of 0.14% of VREF is about 7 nA, 1/714 of the iref leg, and a PMOS of that current on ``vg`` would be 0.3 um wide and over 200 um long. The trim current is therefore split by a current-division ladder of 1.28/8 um units on one gate, whose legs carry 32, 16, 8, 4, 2 and 1 units of 1/64 of its 0.46 uA. Its steps came to 0.132% to 0.141% at all three corners at 27 C and 3.3 V.

Cascode bias of the ladder legs
   Two stacked NMOS diodes on the 32-LSB leg put the cascode gates at 1.42 V at tt and the leg drains at 2.4 to 2.9 V, within 0.4 V of the ladder's lowest node, so at 3.0 V and ss the legs would have left saturation. One four-unit diode puts the gate at 0.75 to 0.83 V and the leg drains near 2 V.

Step from code -1 to 0
   With the sign copy a single 4/10 um device, its drain at the string top (0.9 V) against the diode's 0.62 V made it 0.24% heavy at ff, and that step read 0.151%. The diode and the copy are now stacks of four 4/10 um units, which also matches them to about 0.2 LSB.

Supply coupling of the steering switches
   1 um NMOS switches into the string top, with their gates at avdd when on, lowered the least band rejection at code 31 at ff from 41.2 dB to 38.6 dB. PMOS switches in a well tied to the string top moved the loss to code 0 (38.7 dB), because an off gate at avdd coupled into the well. Switches of least width and a 1.9 pF capacitor on the cascode bias gave 41.0, 40.2 and 40.0 dB at codes 0, 31 and -32, and the output bus below brought them to 42.4, 41.5 and 40.4 dB.

Glitch on the string top at a code change
   A leg switched onto the string top shares its node's charge with it, and iref dipped by 45 mV at each code change. That glitch reached the core's cascode bias (0.9 mV) and stopped most transient runs of the trim search on a time step in the Q2 array. The legs now meet on a bus that reaches the string top through 370 kOhm with 1 pF to avss, which cut the glitch to 1.8 mV.

Third range
-----------

Figures are the 1.2 V range's least rejection from 1 Hz to 10 MHz at ff_3v6_85c and trim code -32, and range steps at ss_3v0_m40c, unless stated.

Range step into 1.2 V
   With the 3.2 pF filter at ``vtap``, a step from 0.6 V to 1.2 V took 5.86 us and from 0.9 V to 1.2 V 4.92 us against 5 us. The capacitor then sits on the string top, whose 20 units and the 5 uA string current recharge it over several microseconds. The filter now sits on the string top, ahead of the switches, where no tap changes its voltage on a range change, so a change recharges only ``vtap`` and the buffer's input. The worst step fell to 2.7 us.

Filter on the string top with transmission gates
   Moving the 3.2 pF to the top left the 1.2 V range at 39.0 dB, because its pole is 20 units times the capacitor wherever the capacitor sits, and the 0.6 V range fell to 43.6 dB near 1.3 MHz. With 3.2 pF on each tap the 1.2 V range read 41.9 dB. The on NMOS gates at avdd and the PMOS wells coupled the supply into taps that no longer had a capacitor of their own. The switches are now NMOS only and of least size (0.3/0.45 um), which still have 0.75 V of overdrive at 1.26 V and 3.0 V, and the rejection rose to 42.9 dB. A further 370 kOhm and 1 pF after the top switch gained only 0.7 dB, because its node picked up the switches' coupling, and it was left out.

Start-up with capacitors on every tap
   6.3 pF on the top and 3.2 pF on each lower tap gave 45.0 dB, but start-up at ss_3v0_m40c rose from 18.9 us to 24.7 us, because the string current charges every capacitor, and the ss_3v0_85c crossing (25.2 us before) would have passed 30 us. One 5.6 pF capacitor on the top gives 42.4 dB with start-up at 21.2 us, and 27.7 us at that crossing.

Buffer slew into the folding node
   With the filtered string and the first buffer, the step from 1.2 V to 0.6 V took 3.86 us and the output slewed at about 0.3 V/us. The folding sinks carried 6 uA against the 8 uA tail, so the folding node that took the whole tail in a slew rose to 1.7 V, the input device went into triode, and its gate charge pushed the tap up by 55 mV and then down. The sinks now carry 8 uA, the loads 4 uA and the PMOS cascodes are 32 um wide, and that step takes 1.8 us. A compensation capacitor sized for 1.5 MHz (7.05 pF) shortened the steps a little more but cost 3 to 5 dB of rejection near 1.6 MHz and 4 degrees of phase margin, so it stayed at 10.6 pF.

Trim search behind the string filter
   With 5.6 pF on the string top, the trim search's readings came before VREF had settled, because a code change now reaches VREF with the string top's time constant, about 2 us at ss_3v0_m40c against 0.7 us before. The nominal sweep read steps of 0.024% to 0.260% at ss_3v0_m40c, alternating about the true 0.14%, and one sample's trimmed error read -0.103%. The same pole filters the supply ripple on iref and the trim's current, so it cannot be shortened without losing the band's rejection. The search now waits 10 us after a change of trim0 or trim1, 12 us after trim2 or trim3 and 16 us after trim4 or trim5, and 11 to 5 us after the successive-approximation trials, and the steps read 0.133% to 0.147%.

Buffer headroom at 1.26 V
   At ss_3v0_m40c with the input at 1.258 V (1.2 V range, code 31), the output PMOS cascode had -5 mV over its saturation voltage while the loads kept 0.22 V, because the 2/10 um bias diode left the loads about 0.47 V. A 3.5/10 um diode leaves the loads and the output cascode about 0.11 V each (5/10 um left the loads 39 mV), and ``buffer_headroom_12`` holds the least margin at 50 mV.

Simulation
----------

Trim code in a DC sweep
   A DC sweep of the trim code on the extracted core fell back to gmin stepping at each flip of a level shifter's latch and had not finished 64 codes after ten minutes. The trim search reads VREF in a transient instead, one slot a code, and alters the pins between slots through 200 ns of RC.

Readings of the trim search
   A code read twice can differ by a few uV of settling, and printed to six digits a reading can round onto the target, so a later reading once contradicted the search's own decision. The deck now prints each reading as its offset from the target, and the first reading of a code is kept.

Power-up ramp with the trim block
   With the trim block in, the 1 ms power-up bench stopped on a time step in the Q2 array at 0.26 to 0.34 ms at ss_3v0_m40c, ff_3v6_m40c and fs_3v6_m40c, at its default maximum step of 1 us (least step 1e-17 s). At a 100 ns maximum step the three runs came up on the 0.6 V range with errors of 0.41%, -0.21% and 0.03%, as before the trim, in about 2 minutes each.

Operating point of the whole chain
   ngspice's operating point does not converge on the chain from a cold start: Newton fails, gmin and source stepping fail, and the pseudo-transient stops with 'timestep too small'. A transient from a supply ramp settles without trouble. The AC and DC benches therefore run through ``measure/settled.py``, which powers the deck's circuit up from zero and gives the settled node voltages to the deck as ``.nodeset`` lines. The supplies of those benches carry a DC value and a ramp, so the transient ramps and the operating point uses the DC value.

Supply glitch from the settled state
   Powered up from its supply ramp, the supply-glitch bench needed 34 us at a fixed 0.5 ns step and took about 14 minutes a corner, yet held the square wave for only 4 us, while the rectified shift of VREF's mean settles about 6 us after the square starts. The bench now runs through ``measure/settled.py``, which gives the parameter ``settled`` the value 0 in the power-up and 1 in the deck's own run, so the supply ramps from zero only in the power-up and the square runs only in the seeded run, for 20 us. The bench compares VREF at the operating point and over the microsecond before the square, and the core current there, with the last values of the power-up (``--final``), and prints no figure when they differ by more than 0.1 mV or 0.1%. The differences read below 0.02 mV and 0.003% at the three corners. ``measure/settled.py`` also fails a run whose log shows failed source stepping or a transient operating point.

Maximum step under the supply square wave
   The peak and the rectified shift grow with the maximum time step. At tt_3v3_27c on the 0.9 V range, over the first 4 us of the square, the peak read 3.158 mV at a 0.25 ns maximum step, 3.173 mV at 0.5 ns, 3.208 mV at 1 ns, 3.260 mV at 2 ns and 3.307 mV at 5 ns, and the mean from 2 us to 4 us into the square -2.534, -2.550, -2.587, -2.644 and -2.698 mV. Tightening ``trtol`` to 0.5 at a 5 ns maximum step matched 0.5 ns but cost as much. At 1 ns a run took 6.7 to 9.9 minutes a corner on the shared machine, so the bench takes 2 ns (5.2 to 7.6 minutes), which reads the peak 0.05 to 0.07 mV and the shift 0.05 to 0.08 mV larger than 1 ns at the three corners. The breakpoints of the pulse source keep every step inside an edge under 0.5 ns, and the bench checks that.

   Those figures were taken on the drawn core before its routing kept avdd away from the bandgap inputs, where the shift was ten times larger. On the core as now drawn, at tt_3v3_27c on the 0.9 V range over the whole 20 us square, the peak read 0.3991 mV at 2 ns and 0.3998 mV at 4 ns, and the shift -0.269 mV at both, so the bench now takes 4 ns, which saves about a quarter of the run.

KLU and nodesets on source-only nodes
   KLU cannot add a matrix element for a ``.nodeset`` on a node that only voltage sources touch, so it warns that 'the needed element doesn't exist in the matrix', and the analysis then stops with 'out of memory'. The node between the glitch bench's two supply sources is therefore loaded with 1 kOhm.

Power-up raw file
   Written over the whole 40 us, the power-up's raw file of two chains held about 300 MB. The power-up now stores only its last 100 ns, with its maximum step given explicitly, because with a start time ngspice would take (stop - start)/50.

Maximum step of the ramp benches
   The start-up and accuracy benches ran at ngspice's default maximum step, their 20 ns output step, and a run's cost follows its number of time points. A larger maximum step also raises ngspice's least step, which is 1e-11 of the maximum, and during the supply ramp the Q2 array (``xbandgap_xarray_qe``, 288 HBTs, reported at X181) needs steps near 1e-19 s on some dice. At 40 ns the accuracy bench stopped with 'timestep too small' on 3 of the 30 samples at ff_3v6_85c, and the start-up bench on the nominal die at tt_3v3_27c and on 4 of 60 samples, 0.8 us into the ramp. Setting ngspice's least step (delmin) lower did not help.

   The start-up, accuracy and function benches now run at a 100 ns maximum step through ``measure/ramp.py``, which repeats a run whole at 20 ns when it stops on a time step. Such a stop comes within the first microsecond, so the repeat costs little. At 100 ns a sample of the accuracy bench at tt took 1066 time points against 2546, and read the same errors to 1e-4 points of a percent, and the start-up bench at ss_3v0_m40c took half the time with a settle time 0.07 us shorter (the points lie 100 ns apart once VREF is flat) and the same final error. The power-up that seeds the other benches runs at 100 ns first too, then at 20 ns under gear and trapezoidal integration.

Parallel HBT units in every time point
   CI took 193 to 198 CPU-minutes once the trim was in, against 150. Each of the 36 Q1 and 288 Q2 units of the extracted core, and each of the start-up's 14 replicas, was a VBIC instance of its own with its internal nodes, and those instances took most of each time point. The command benches (``measure/settled.py``, which ``measure/ramp.py``, ``measure/trim.py`` and ``measure/model.py`` share) now simulate the instances of npn13G2 that share a subcircuit, their four nets and their parameters as one instance of a run-time copy of the corner's npn13G2 with ``m`` set to their number. Every current, charge and conductance of the unit scales with ``m`` and its resistances with 1/``m``, so the group is the same circuit. ngspice's gmin, 1 pS across each junction of each instance, does not scale: 288 diode-connected units at 9 nA each sat 4.9 uV lower in VBE than one instance of 288 at the default gmin, and within 1 nV of it at a gmin of 1e-16, and at tt_3v3_27c the whole chain's VREF moved by about -20 uV (0.14693% to 0.14348% error on the function bench). In a mismatch sample the kit draws each unit's area with ``agauss(1, 0.1, ...)``, and the group's area is the mean of its units', whose spread is 0.1 over the root of the count, so the copy draws one area with that spread. Over 200 seeds a group of 288 and 288 units apart gave VBE spreads of 0.156 and 0.157 mV and means 12 uV apart. The distribution is the same and the draws are not, so every sample's figures changed, as with other seeds. The deck benches (``range_step``) still simulate the units apart, because signoff writes their netlist.

   In the clean-clone CI run of commit 2d2d67e, CI took 16.0 minutes and 101 CPU-minutes, and the trim bench's 93 runs 35.3 minutes, 19 of them repeated after a stop on a time step. The grouping took the nominal trim sweep at ff_3v6_85c from about 4 minutes to 61 s and a sample's search and drift from 39 s to about 20 s, and the function bench at tt from 46 s to 31 s, the supply-rejection bench from 124 s to 58 s, the supply-glitch bench from 337 s to 201 s and the model bench from 128 s to 60 s (single runs on this machine, with other runs beside them). The Q2 array still stops some transients on a time step, at the same instant as before (the nominal trim sweep at tt at 334.09 us).

   On the grouped arrays, a DC temperature sweep did not take its first step after an operating point at -30 C or colder: 1000 Newton iterations ran out and dynamic gmin stepping followed, 20 to 25 s a sweep. Steps that start at -25 C or warmer converged at once, as did the step into the cold when a sweep came down from 85 C, and an operating point at any temperature from the power-up's seed took under a second. The drift bench and the model bench's chains therefore take the points below -15 C as operating points of their own from the seed and sweep from -15 C upward. A sample's drift deck then took 1.7 s against 25.6 s for the sweep from -40 C, and read the same box to 1e-4 ppm/C.

MIM capacitor orientation
   With the nodesets, the operating point still failed at ff_3v6_85c while it converged at tt, and the core loop bench fell into a zero-current state. The failure went away when the Miller capacitor's top plate, which carries the kit model's 55 mOhm series resistor, was moved off the high-impedance first-stage output. Every MIM in the design now has its top plate on the low-impedance side. The cause inside the solver was not traced further.

Control-block scope in the benches
   A bench that ran two transients and compared a vector of the first with one of the second failed, because each analysis opens a new plot and the first run's vectors are not visible in the second. Benches that measure both ranges now simulate two chains side by side in one analysis.

Cold power-up of the HBT array
   Two of 90 drift runs stopped during the power-up transient at -40 C with 'timestep too small' at a Q1 unit, once the sites held 36 units. ``measure/settled.py`` now retries that power-up once with trapezoidal integration. The power-up only seeds the operating point of the deck, so the method does not reach any figure.

HBTs of the extracted core
   The extracted npn13G2 lost the schematic's ``selft=0``, so every HBT self-heated, and the 76 dummies of the array, with all terminals on one net, kept their internal nodes at zero bias. The core loop's operating point at tt then fell into the zero-current state, and a start-up run stopped on a time step at a dummy. The simulated netlist now restores ``selft=0`` and leaves the shorted dummies out (``layout/extracted.py``).

Operating point of the extracted core at ff
   With the extracted core, the operating point of the core loop bench at ff_3v6_85c converged once and then hung in source stepping when the AC analysis recomputed it. Sparse 1.3 reported a singular matrix at the joint of R0. With ``option klu`` the operating point converges at every corner. KLU also ran the cold transients of the extracted core eight times faster with the same figures, so both configurations now use it for every simulation.

Temperature sweep of the extracted core
   On the extracted core, the drift bench's DC sweep from -40 C to 85 C fell into the core's zero-current solution on a few dice and came back later, which read over 15000 ppm/C (ss_3v0_m40c sample 21 with 2.5 C steps; with 1 C steps the nominal ff_3v6_85c sweep and three samples). ngspice starts each step of a DC sweep from the last point with at most ``itl2`` Newton iterations (50 by default) and, when they run out, recomputes a full operating point from the junction start, which need not find the powered-up solution. At ff_3v6_85c the sweep came back into a third, false state, 1.85 mV below the powered-up one, which the transient of the accuracy bench never reaches (0.59616 V against 0.59801 V at 85 C). With ``option itl2=1000`` in the deck, the sweep stays on the powered-up solution: VREF at 85 C equals the accuracy bench's 0.59801 V at ff_3v6_85c, and the 30 samples at ss_3v0_m40c read 8.1 to 44.5 ppm/C with no step between neighbouring points above 0.12 mV.

   The sweep now takes 12.5 C steps. Each point evaluates every device at its temperature, so the cost follows the points (26 points took 13 s, 11 points 5 s). The box takes each extreme from a parabola through the extreme point and its two neighbours where the vertex falls between them, and from the points themselves otherwise. On six runs of the CI run of commit 815c547 (three nominal corners and samples 20 and 7 at tt, 20 at ss_3v0_m40c, 21 at ff_3v6_85c), the box read within 0.2 ppm/C of the 5 C grid, above it on two and below on four. The two grids share VREF at -40 C and 85 C, and the difference is the continuation's tolerance of about 15 uV, which reaches the same order on either grid. The model bench's chain, block and model sweeps take 5 C steps for the same reason, and the model row read 0.508 mV against 0.520 mV at tt_3v3_27c.

Supply edges rectified by the drawn core
   Under a 100 mV, 20 MHz supply square with 1 ns edges, the extracted core moved the mean of VREF on the 0.9 V range by -2.29 mV at tt and -3.16 mV at ss_3v0_m40c, and VREF peaked 3.18 mV and 3.76 mV off its quiet value, against -0.33 mV and -0.51 mV of shift with the core as schematic. These runs started from the settled state and held the square for 14 us. Copies of the extracted netlist with one group of coupling capacitors removed located the path at tt, with the square held for 8 us. Without every capacitor on avdd, ``vg`` and ``vamp`` the shift fell to -0.42 mV, and without any wiring capacitor to -0.12 mV. Within that group, ``vg`` and ``vamp`` to ``va`` and ``vb`` (26 fF on ``vb``, 9 fF on ``va``) accounted for 1.15 mV, of which the 17.9 fF from ``vg`` to ``vb`` on neighbouring spines gave 0.57 mV. Avdd to the source of the M1 cascode (23 fF, against 5.6 fF on that of M2) gave 0.47 mV, and avdd to the amplifier tail gave 0.18 mV. Removing the 140 fF from avdd to ``vg``, the 95 fF from avdd to the amplifier's ``db`` and ``o1``, or the 98.7 fF from ``va`` to avss left the shift as it was or made it larger. The routing now keeps the nets that follow avdd away from the bandgap inputs (Layout, in the README). The extracted core then moves the mean by -0.44 mV at tt and -0.63 mV at ss_3v0_m40c, with peaks of 1.17 mV and 1.22 mV. The least supply rejection at VREF between 1 kHz and 10 MHz on the 0.9 V range rose from 25.3 dB to 30.8 dB at tt (33.8 dB as schematic). With the Miller capacitor also in the avdd well, the peaks were 0.91 mV and 0.98 mV, but the rejection at 10 kHz fell from 68.0 dB to 66.6 dB at tt, against 72.0 dB with it over the substrate.

First point of the supply sweep
   The DC supply-rejection bench read 77.7 dB at ff_3v6_85c on the 0.9 V range, while the AC supply rejection of the model bench read 65.5 dB, flat from the lowest frequency up to the amplifier's first pole. The bench took the slope between the end points of a 100 mV DC sweep, and the sweep's first point, which comes from a full operating point rather than from the continuation of its neighbour, sat 38 uV off the line of the others, about reltol times VREF. Over the other points the slope gave 65.2 dB. The sweep now starts one step lower and the slope is taken from its second point, which gives 76.7 dB at ss_3v0_m40c as before, and 65.4 dB at ff_3v6_85c against 65.5 dB from the AC bench.

Loop bench on a latched buffer
   With the buffer's inputs swapped, its loop closes with positive feedback, and the power-up transient that seeds the loop bench leaves the buffer latched at a rail. The loop gain then read -243 dB at the lowest frequency, the phase-margin code stopped with an error, and signoff counts a run without a figure as no catch of a planted fault. A loop whose gain is below unity at the lowest frequency does not regulate, so ``measure/loop.py`` now reports it as a phase margin of -180 degrees with no unity-gain frequency, which fails the stability rows.

   Once the power-up's transient operating point was refused, the seeded operating point of the latched chain failed gmin and source stepping at ss_3v0_m40c and at tt_3v3_27c, and the bench gave no figure. Nodes that only leakage sets in that state (the hold clamp's node, floating metal of the extraction) leave the matrix nearly singular. ``measure/settled.py`` now repeats a seeded deck that lost its operating point once, with the kit's HBT start and ``rshunt=1e13`` (0.1 pA at 1 V on each node), where plain Newton finds the latched state in about 5 s with the core at 4.92 uA. No bench of the unchanged design takes that path.

Seeded operating point at ff
   At ff_3v6_85c the seeded operating point of the loop and supply-rejection benches never converged by plain Newton, even from a seed within microvolts of the answer, and fell back to gmin stepping for 80 to 140 s at each ``op`` and each AC analysis. ngspice starts every VBIC junction near 0.9 V forward whatever the nodesets say, and the kit's npn13G2 at hbt_bcs, 60 C or more and below about 0.45 V of bias (the start-up HBTs and the array at ff) then cycles between two points, so the iteration never left its nodeset phase. A single diode-connected device at 0.43 V shows it, and the cycle goes away with the corner's emitter-resistance scale of 0.73 set back to 0.9. Benches that seed an ``op`` or a transient now run with ``--hbt-off``: ``measure/settled.py`` writes a run-time copy of the kit's subcircuit with ``off`` on its transistor, which starts it from zero bias, and points the seeded deck's HBTs at it. The operating point then converges in about 5 s at ff and tt, and VREF and the core current agree with the gmin-stepping answer to eight digits. The drift and model chain sweeps keep the kit's start, because a DC sweep that loses its step recomputes a full operating point, and from ``off`` that can land in the core's zero-current state.

Blocks from the first cut
-------------------------

Buffer pair in strong inversion
   At 20/16 um the buffer pair ran at gm/ID 4, which gave 0.6 MHz of unity-gain frequency. The same area drawn short and wide moved it to moderate inversion.

Buffer cascode headroom
   The mirror-side PMOS cascode nearly left saturation at ff (0.07 V margin). Wider cascodes and a longer bias diode gave at least 0.2 V at every corner. Stacking the NMOS cascode bias on the sink diode tied the folding node to the sink's VGS and left the pair 0.05 V from triode at ff, so the cascode gates got a long, narrow diode of their own.

Sizing script
   The PMOS gm went negative deep in cut-off at reverse body bias, which stopped the sweep, so gm and gds are checked only above 1e-14 A/um. The first current-source rule (longest L, gm/ID between 6 and 12) could not meet the amplifier's offset budget inside an L of 10 um (0.76 mV against 0.35 mV). The table was taken to 60 um, and the sources sit at gm/ID 5 with L walked up until their share fits. Lengths above 10 um lie outside the hv model's stated range, so the table now ends at 10 um and a source that needs more length is drawn as a stack of 10 um units (0.326 mV). Lengths that cannot reach the target fT at any bias are now skipped on the gain locus, where the first version took them as its plateau and chose 60 um pairs 4 mm wide.
