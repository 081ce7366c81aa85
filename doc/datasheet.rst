Sauref datasheet
================

Sauref is a buffered sub-1 V bandgap reference for the ADC of a microcontroller on IHP SG13G2. It delivers 0.6 V or 0.9 V at ``vref``, chosen by a range pin in the 1.2 V logic domain, or 1.2 V when a second pin, ``range12``, is high, from a 3.0 V to 3.6 V analog supply over -40 C to 85 C, untrimmed, into 100 kOhm in parallel with 5 pF. A six-bit production trim brings VREF to 0.6 V at 27 C.

Design
------

A Banba current-mode core forces its two branch nodes to the same voltage with an error amplifier. Each branch then carries

.. math::

   I = \frac{V_{BE}}{R_1} + \frac{V_T \ln 8}{R_0}

where Q1 is one site of 36 npn13G2 and Q2 eight such sites, R0 is 2 rppd units and R1 is 16.5 units. A cascoded PMOS leg copies 0.9475 of that current into a string of 20 units of the same rppd, and the tap at 10, 15 or 20 units gives

.. math::

   V_{REF} = 0.9475 \, n_{tap} \left( \frac{V_{BE}}{16.5} + \frac{V_T \ln 8}{2} \right) + V_{OS}

so the resistor's own temperature coefficient cancels and VREF is a unit count times a bandgap voltage. The trim adds a signed current to the string current (Trim, below), and at code 0 it adds none. The range network selects the tap with two stages of NMOS switches behind a level shifter, a 5.6 pF MIM capacitor at the string top filters the supply with the string's resistance, and a unity-gain folded-cascode buffer with an NMOS source follower drives the ADC ladder.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - bandgap
     - Q1 and Q2 at 1:8 in a 3 by 3 common-centroid array of sites, R0 and R1, cascoded mirror legs for both branches, iref, the buffer bias and the amplifier bias, and a hold capacitor from vg to avdd
   * - erramp
     - two-stage Miller amplifier with a PMOS input pair, whose well is tied to its common source, and an avdd-referenced second stage, so a supply edge changes no driver's gate-source voltage
   * - startup
     - pulls vg down until fourteen replicas of a Q1 unit conduct, then releases with no current into the core
   * - trim
     - PMOS current-division ladder of 64 LSB on a filtered copy of vg, legs of 16 to 1 LSB steered into iref or avss, the 32 LSB leg mirrored out of iref for the sign, and a level shifter on every pin that powers up low
   * - rangenet
     - 20 rppd units with taps at 10, 15 and 20 units, two stages of NMOS switches, a level shifter from vdl to avdd for each range pin that powers up low, and the tap filter
   * - buffer
     - folded cascode with a PMOS pair, wide-swing PMOS cascode load and NMOS source follower, compensated at the follower gate to avss

The core (bandgap and error amplifier) is drawn, DRC- and LVS-clean, and every figure below that comes from a simulation of the whole chain uses its extracted netlist, with the start-up circuit, trim, range network and buffer as schematic with estimated wire loads.

.. image:: bgcore_layout.png

Pins
----

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - avdd
     - supply
     - 3.0 V to 3.6 V
     - analog supply
   * - avss
     - ground
     - 0 V
     - analog ground and substrate
   * - vdl
     - supply
     - 1.08 V to 1.32 V
     - logic supply of the range and trim inputs
   * - range
     - input
     - vdl domain
     - while range12 is low, low selects 0.6 V and high selects 0.9 V
   * - range12
     - input
     - vdl domain
     - high selects 1.2 V whatever range is, low at power-up
   * - trim0 to trim5
     - input
     - vdl domain
     - trim code in two's complement, trim0 the LSB and trim5 the sign bit, low at power-up (code 0)
   * - vref
     - output
     - 0.6 V, 0.9 V or 1.2 V
     - reference for 100 kOhm in parallel with 5 pF

.. list-table:: Range pins
   :header-rows: 1

   * - range12
     - range
     - VREF
   * - low
     - low
     - 0.6 V
   * - low
     - high
     - 0.9 V
   * - high
     - either
     - 1.2 V

There is no enable. VREF is valid 30 us after avdd reaches 3.0 V.

Trim
----

The trim changes the current into the string, so VREF moves by the same fraction on every range and the range ratios stay unit counts. Its current comes from a PMOS current-division ladder whose gates sit on a copy of the core's mirror gate ``vg``, filtered by 370 kOhm of narrow rppd and 4 pF to avdd as the iref gate is. The ladder's gates draw no DC current, so the filter moves no bias. Series devices of one gate voltage divide the current as an R-2R string does, so the legs of 32, 16, 8, 4, 2 and 1 LSB and the terminator of 1 LSB are unit counts of one 1.28/8 um device. Each leg of 16 to 1 LSB is cascoded and steered by two switches on its drain, onto an output bus when its bit is high and into avss when it is low, so no switch resistance sets VREF. The 32 LSB leg feeds an NMOS diode, and a copy of its current is drawn from the bus while trim5 is high. The bus reaches ``iref`` through 370 kOhm with 1 pF to avss, so that a code change draws the charge of a switching leg from the string over about 0.4 us rather than at once. The ladder carries its whole current of about 0.46 uA at every code, so the core sees the same load whatever the code. Every pin has its own level shifter of the range pin's kind, an sg13_lv inverter on vdl and an hv latch whose coupling capacitors set it low at power-up.

One LSB is 1/64 of the ladder's current, about 0.14% of the string current and so of VREF (0.84 mV on the 0.6 V range). The code is two's complement, and code 0 is the untrimmed design value, at which no current enters or leaves ``iref``. The last column of the table is VREF against code 0 on the nominal die at tt_3v3_27c, read by the trim bench in the clean-clone CI run of commit c5812e8 (extracted core).

.. list-table:: Trim code
   :header-rows: 1

   * - Code
     - trim5 to trim0
     - Change of VREF (LSB)
     - Change of VREF, nominal (%)
   * - 31
     - 011111
     - +31
     - +4.34
   * - 16
     - 010000
     - +16
     - +2.24
   * - 1
     - 000001
     - +1
     - +0.14
   * - 0
     - 000000
     - 0
     - 0
   * - -1
     - 111111
     - -1
     - -0.14
   * - -16
     - 110000
     - -16
     - -2.24
   * - -32
     - 100000
     - -32
     - -4.47

VREF against trim code on the 0.6 V range at 27 C and 3.3 V, at each corner (trim bench, sign-off run):

.. image:: trim_code.png

The ``trim`` bench finds the code of every die as a production tester would (Production trim, under Application notes) and then sweeps that die from -40 C to 85 C at the corner's own supply. The characteristics below give the least and greatest step and the span on the nominal die of each corner, the trimmed error at 27 C and over temperature over the 30 mismatch samples at each corner, and the supply current and the least supply rejection across the band at codes -32 and 31. Every step must be positive and at most 0.15%, and the span must reach at least 4% each way. After trim the error must stay within 0.1% at 27 C and within 0.75% from -40 C to 85 C, at every corner and sample. The trim removes the offset at 27 C but not the drift, because HBT area mismatch tilts VREF with temperature, so the trimmed error over temperature is bounded by the untrimmed drift's box plus half a step.

Electrical characteristics
--------------------------

The corners are tt_3v3_27c (typical models, 3.3 V, 27 C, vdl 1.2 V), ss_3v0_m40c (slow MOS and worst-case passives and HBTs, 3.0 V, -40 C, vdl 1.08 V) and ff_3v6_85c (fast MOS and best-case passives and HBTs, 3.6 V, 85 C, vdl 1.32 V). Min and max are the least and greatest of the three corners, and typ is tt_3v3_27c. Every figure is taken at trim code 0 (untrimmed) unless its row names a code or a trim. The accuracy and drift figures over mismatch come from 30 fixed-seed samples at each corner, given as the mean and 3 sigma of the samples' own spread.

The two tables below are generated by ``doc/characteristics.py`` from the figures of the clean-clone CI run of commit c5812e8 on 2026-12-26 (``signoff run signoff/sauref.toml``, SIGNOFF PASS). Every figure comes from the whole chain with the extracted core, and the model rows compare the model with that chain.

.. include:: characteristics.rst

Supply rejection across the band, from the AC sweep of the ``psrr`` bench (1 Hz to 10 MHz, 20 points a decade) in the same CI run, worst range at each frequency:

.. list-table:: Supply rejection against frequency (extracted core)
   :header-rows: 1

   * - Corner
     - 1 Hz (dB)
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
     - least (dB)
     - at (kHz)
   * - tt_3v3_27c
     - 72.2
     - 64.0
     - 48.7
     - 47.5
     - 52.0
     - 46.5
     - 1413
   * - ss_3v0_m40c
     - 73.9
     - 57.6
     - 46.3
     - 47.0
     - 52.0
     - 45.8
     - 1413
   * - ff_3v6_85c
     - 72.5
     - 72.3
     - 48.7
     - 47.5
     - 52.0
     - 45.2
     - 200

Noise, line and load regulation and the core's area have no limit in the specification. They come from ``make datasheet`` at commit 89bf741 on 2026-12-26, on the extracted core with the other blocks as schematic, and its generated record (``doc/datasheet_figures.rst``) gives every figure with its corner. That commit came before the trim block, the third range and the present range network and buffer, and ``make datasheet`` was not run again since, so these figures are those of the earlier circuits on the 0.6 V and 0.9 V ranges. At code 0 no trim current reaches the string, but the trim adds its filter, its output bus and about 0.46 uA of supply current. Min and max are over the three corners, and typ is tt_3v3_27c.

.. list-table:: Further characteristics (extracted core, make datasheet)
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - output noise density at 1 kHz
     - 0.6 V range
     - 443
     - 494
     - 532
     - nV/rtHz
   * - output noise density at 1 kHz
     - 0.9 V range
     - 661
     - 737
     - 794
     - nV/rtHz
   * - output noise, 0.1 Hz to 10 Hz
     - 0.6 V range, rms
     - 29.7
     - 31.7
     - 32.9
     - uV
   * - output noise, 0.1 Hz to 10 Hz
     - 0.9 V range, rms
     - 44.2
     - 47.0
     - 48.8
     - uV
   * - line regulation, 3.0 V to 3.6 V
     - 0.6 V range, end points
     - 120
     - 125
     - 125
     - uV/V
   * - line regulation, 3.0 V to 3.6 V
     - 0.9 V range, end points
     - 172
     - 181
     - 181
     - uV/V
   * - VREF spread over avdd of 3.0, 3.3 and 3.6 V
     - 0.6 V range
     - 72.0
     - 74.7
     - 74.7
     - uV
   * - VREF spread over avdd of 3.0, 3.3 and 3.6 V
     - 0.9 V range
     - 103
     - 108
     - 108
     - uV
   * - load regulation, load current stepped 10% either way
     - 0.6 V range, 6 uA
     - 0.067
     - 0.087
     - 0.109
     - Ohm
   * - load regulation, load current stepped 10% either way
     - 0.9 V range, 9 uA
     - 0.052
     - 0.064
     - 0.066
     - Ohm
   * - area of the drawn core
     - bounding box, 421.2 by 447.8 um
     -
     - 0.189
     -
     - mm2

The noise comes from ``.noise`` on the transistors with the sparse solver, and one rppd unit contributes about 14 nV/rtHz at 1 kHz, as 4kTR of its 11.9 kOhm gives. The peak-to-peak noise from 0.1 Hz to 10 Hz is about 6.6 times the rms (196 to 322 uV). VREF rises with the supply by about 0.02% a volt, which is the DC supply rejection of 75 to 78 dB, and the spread over three supplies is given beside the end-point line regulation. The load regulation is the drop of VREF per uA of added load in a DC sweep, and agrees within 8% with the small-signal output impedance at 1 Hz in the same record.

Curves
------

Every curve is drawn by ``make plots`` (``doc/plots.py``), and each PNG names its source in its metadata. The curves of the temperature sweep, start-up, range step, supply glitch and noise come from ``signoff sim`` runs of their benches on the extracted core with the other blocks as schematic, and the drift spread, the supply rejection and VREF against trim code (under Trim) come from the sign-off run named above.

VREF error from its nominal value against temperature on each range at each corner (drift bench, with the range pins set by ``--at level09=1`` and ``--at level12=1``):

.. image:: vref_temperature.png

Drift over the 30 mismatch samples at each corner (drift bench, sign-off run):

.. image:: drift_spread.png

Supply rejection against frequency at each corner on every range, from 1 Hz to 10 MHz (psrr bench, sign-off run):

.. image:: psrr.png

Start-up on every range from a 1 us supply ramp at tt_3v3_27c (startup bench):

.. image:: startup.png

Range steps at tt_3v3_27c, every change between two ranges once, 15 us apart from 30 us (range_step bench):

.. image:: range_step.png

VREF under the 100 mV, 20 MHz supply square wave with 1 ns edges at tt_3v3_27c (supply_glitch bench):

.. image:: supply_glitch.png

Output noise density at tt_3v3_27c on the 0.6 V and 0.9 V ranges (noise bench, sparse solver):

.. image:: noise.png

Behavioural model
-----------------

``model/sauref.va`` is a Verilog-A model of VREF against temperature, supply, range and trim code for OpenVAF, with ports ``avdd avss range range12 trim0 trim1 trim2 trim3 trim4 trim5 vref``, meant for long supply-noise records that the transistors cannot run. ``make model`` compiles it to ``build/model/sauref.osdi``. Its equations, the bench behind each parameter and its agreement at each corner are given in the model's own reference (``doc/model.rst``).

The model holds the Banba current with VBE(T) in its usual bandgap form, the mirror ratio, the tap ratio of each range, the buffer's offset and output resistance, and the supply transfer. That transfer is flat at the DC rejection up to the error amplifier's first pole, rises where the loop gain falls, and falls again above the tap filter's corner. Its parameters are fitted at each corner by the ``model`` bench from simulations of the blocks at that corner, and are never typed in. The same bench compares the model with the transistors over -40 C to 85 C on every range at code 0 and on the 1.2 V range at codes -32 and 31 (the model rows of the characteristics above, at most 1.5 mV) and compares the supply rejection at DC and a decade above the first pole (``model_psrr_gap``, at most 3 dB).

A 10 ms record of Gaussian supply noise, 10 mV rms and flat up to 1 MHz (seed 1, a seeded PWL source), run on the model alone with the 100 kOhm and 5 pF load by ``make noise-record`` at commit 89bf741 on 2026-12-26, with the parameters fitted at tt_3v3_27c, gives the deviation of VREF below. It comes from the model only.

.. list-table:: Supply-noise record on the model
   :header-rows: 1

   * - Range
     - rms (uV)
     - peak (uV)
     - rms from the model's AC gain (uV)
   * - 0.6 V
     - 49.75
     - 200.6
     - 52.36
   * - 0.9 V
     - 56.67
     - 234.0
     - 59.47

The record reads about 5% below the AC prediction, because the PWL source's linear interpolation attenuates the noise towards 1 MHz.

Application notes
-----------------

Load
   The buffer is designed for the ADC ladder that the specification names, 100 kOhm in parallel with 5 pF, and every figure above is taken with that load. Its loop keeps 68.4 to 69.5 degrees of phase margin there at the three corners on the worst range, which is the 0.6 V range, and 75.9 to 77.8 degrees on the 1.2 V range. The load regulation above gives the output resistance about that operating point. Other loads were not simulated.

Start-up
   There is no enable. After a 1 us avdd ramp, VREF stays within 1% of its final value after at most 21.2 us at the corners on every range and 21.4 us over the 60 start-up mismatch samples (clean-clone CI run of c5812e8, extracted core), against 30 us, and it rises without overshoot (less than 0.0003% there). The filter capacitor on the string top is charged by the string current, which adds about 2 us to the start-up at the slow corner. At the crossings of the specified ranges (``make crossings`` at commit c5812e8) the slowest start-up took 27.7 us at code 0 and 27.8 us at code 31 (ss_3v0_85c), with an overshoot below 0.003% at code 0 at every crossing. At code -32 the copy of the sign leg comes up late, and VREF overshoots by up to 0.99% (ss_3v0_m40c) (Crossings, start-up results, extracted core). The start-up circuit draws no current into the core once the core runs.

Range pin
   The range and range12 pins are static CMOS inputs in the vdl domain, each read by an sg13_lv inverter on vdl and a level-shifting latch on avdd. Every tap keeps its voltage whatever the range, so a range change charges only the buffer's input. VREF settles to 0.5% within 1.1 us of an edge between the 0.6 V and 0.9 V ranges (0.84 us at ff_3v6_85c, 0.98 us at tt_3v3_27c and 1.08 us at ss_3v0_m40c), and within 2.7 us of a change into or out of the 1.2 V range (2.28, 2.50 and 2.70 us), in the CI run of c5812e8. Both pins may change at the same edge. They have no clock, and a change may come at any time after start-up.

Production trim
   The code is found once for every die at 27 C and 3.3 V on the 0.6 V range (range pin low). Power the IP up and wait at least 27 us before the first reading. After a change of code, VREF follows the string current through the filter capacitor on the string top, with a time constant of about 2 us at ss_3v0_m40c, so allow 10 us after a change of one or two codes and 16 us after a change of 16 or more before reading. A successive approximation on the offset-binary code (code + 32, so VREF rises with it) keeps each bit whose trial leaves VREF at or below 0.6 V, which gives the highest code at or below 0.6 V in six readings. A seventh reading of the code above it lets the tester pick the nearer of the two codes around 0.6 V. A sweep of every code finds the same code and gives the step and span, and it settles fastest in Gray order, where one pin changes at a time. Store the six bits in non-volatile memory and drive trim0 to trim5 from the SoC's logic domain on vdl. The pins power up low, so an undriven trim gives code 0, the untrimmed value. Because the trim scales the string current, the code found on the 0.6 V range serves the 0.9 V and 1.2 V ranges as well.

Logic supply absent or late
   With vdl absent, the coupling capacitors and hold device of each range latch set it low while avdd rises, so the network powers up on the 0.6 V tap, and the trim pins' latches are built the same way to set code 0. On a 1 ms avdd ramp, with vdl absent and with vdl arriving 1 ms after avdd, VREF came up on the 0.6 V range within -0.28% to +0.68% of 0.6 V with both range latches low at all fifteen crossings of the specified ranges (Crossings, power-up results, ``make crossings`` at commit c5812e8, extracted core with the other blocks as schematic). When vdl arrives with both range pins low, the range stays at 0.6 V. A high range pin is obeyed only once vdl is up.

Supply noise
   The reference is meant to stay quiet while the logic beside it switches. The supply rejection is highest at DC, 72 to 74 dB on the worst range (the 1.2 V range), falls above the error amplifier's first pole (4.2 kHz at tt_3v3_27c) and reaches its least, 45.2 to 46.5 dB on the worst range at code 0, near 200 kHz on the 1.2 V range at ff_3v6_85c and near 1.4 MHz on the 0.6 V range at the other corners, where the core loop's gain has fallen and the filters on the mirror gate and the string top take over. At code -32 it falls to 42.4 dB (1.2 V range, ff_3v6_85c), because the sign copy adds the ripple of its own mirror. It stays at least 40 dB from DC to 10 MHz at every corner. A 100 mV, 20 MHz square wave with 1 ns edges moves VREF by at most 0.66 mV peak and its mean by at most 0.54 mV (1.2 V range, ss_3v0_m40c). In the model's 10 ms record, 10 mV rms of supply noise flat to 1 MHz gave 50 uV rms on the 0.6 V range and 57 uV rms on the 0.9 V range.
