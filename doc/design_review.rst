Design review
=============

The plan was reviewed before design work. Each finding below gives the failing case, its severity, the fix that the design carries or the reason for none, and the test or run that covers it. Rows named in the last column are in ``signoff/sauref.toml`` (locked rows from the limits, project rows below them).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up at ss_3v0_m40c released at a third of nominal current leaves the HBTs off, so the amplifier sees only its offset and half the parts hang near 0.3 V.
     - binding rows missed
     - Release is decided by six replicas of a Q1 unit whose bases sit on ``va``: they pull the kick node down only once the core HBTs conduct, so the threshold tracks VBE at every temperature. The plan's sense leg and R1-type resistor were replaced by this direct sense, which needs no 1 MOhm resistor.
     - ``startup`` and ``startup_final`` at every corner, ``startup_mismatch`` (30 samples at ss_3v0_m40c and tt_3v3_27c)
   * - R2
     - DC benches can converge on a false state and pass or fail at random.
     - rows that cannot be trusted
     - The AC, DC and supply-glitch benches are seeded from a settled power-up transient and print the core branch current, and the supply-glitch bench checks that it starts where the power-up ended. The other transient benches start from a 1 us supply ramp.
     - ``core_current_vref``, ``core_current_drift``, ``core_current_psrr``, ``core_current_core_loop``, ``core_current_buffer_loop``, ``core_current_glitch``, each within 20% of the 5.5 uA nominal
   * - R3
     - Planted faults in the drawn core never reach its extraction, and a kind-models configuration cannot run LVS.
     - checks that cannot run
     - Faults go into blocks simulated as schematic (0.6 V tap moved one unit, buffer inputs swapped) and the layout fault into the layout script, with ``bgcore`` in a configuration of kind analog of its own.
     - not built yet, listed in ``signoff/pending``
   * - R4
     - The core loop cannot be broken on a flat extracted core, and a wrapped phase can pass a loop of positive-feedback sign.
     - check that cannot run or cannot fail
     - ``bgcore`` brings out ``vamp`` and ``vg`` and the buffer ``out`` and ``fb``, joined in ``sauref.spice``. The loop benches break the join with a 0 V source and a 0 A source (Middlebrook's double injection), and the phase-margin code returns a negative margin for a loop of positive-feedback sign.
     - ``core_loop_stability``, ``buffer_loop_stability``, ``tests/test_loop.py`` (two-pole loops of each sign and an unstable three-pole loop)
   * - R5
     - A level shifter with under 2 times pull-down margin never flips at slow NMOS, fast PMOS, -40 C, 3.6 V and vdl 1.08 V.
     - block fails at an allowed condition
     - Pull-downs of 8/0.45 um against 0.5/2 um latch PMOS.
     - crossing run outside CI (mos_sf, -40 C, 3.6 V, vdl 1.08 V): flips both ways, worst flip current 31.6 uA against about 254 uA of pull-down, and still flips with the pull-downs cut to a third
   * - R6
     - With the amplifier pair's well at avdd, supply edges rectify at Q1 and shift VREF by 10 mV.
     - binding row missed
     - The erramp and buffer pairs have their wells tied to their common source.
     - ``supply_glitch`` at every corner
   * - R7
     - An NMOS second stage rectifies supply edges through the Miller capacitor.
     - binding row missed
     - The second stage is a PMOS common source from avdd with a cascoded NMOS sink, and the Miller capacitor sits between its gate and drain.
     - ``supply_glitch`` at every corner
   * - R8
     - An NMOS output stage and uncascoded legs leave DC supply rejection at 51 dB.
     - budget does not close
     - avdd-referenced second stage, every leg on ``vg`` cascoded, amplifier gain above 80 dB.
     - ``psrr_dc`` and ``erramp_gain``
   * - R9
     - NMOS mirror loads sized from the gain locus alone add up to 0.9 mV of offset.
     - budget does not close
     - The sizing script puts the folding sinks and mirror loads in strong inversion (gm/ID 5) and walks L up until each device's referred sigma fits its share, which needed L up to 60 um. HBT sites hold 16 units, and the mirror legs are 16/16 um.
     - ``vref_06``, ``vref_09`` (30 samples at each corner), ``tests/test_sizing.py``
   * - R10
     - Supply current once every leg on ``vg`` is counted is about 73 uA.
     - margin smaller than planned
     - Every leg is counted, follower bias 6 uA.
     - ``supply_current``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Below HBT conduction the amplifier sees only its offset and, with adverse sign or no bias yet, its PMOS second stage pulls ``vg`` up against the current-limited kick.
     - binding rows missed on some dice
     - The case held in simulation: with the first strong-inversion amplifier and no hold, the core stayed near a quarter of its current, kick still on, until about 26 us after the ramp at tt. While the kick is on, the start-up now holds the second stage off through ``holdb`` and pulls ``vb`` below ``va``, so the amplifier itself asks for more current.
     - ``startup_mismatch`` at ss_3v0_m40c (-40 C) and tt_3v3_27c
   * - S2
     - A model whose supply term is a low-pass has the wrong sense above the amplifier's first pole and still passes the temperature comparison.
     - model wrong for its purpose
     - The model's supply gain has the loop's two poles as zeros, rises to the loop's crossover and falls above the tap filter's corner (``doc/model.rst``). The model bench fits it to the transistors' AC rejection and compares the two at DC and a decade above the first pole on both ranges.
     - ``model_psrr_gap`` at every corner, ``tests/test_model_va.py``

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_3v0_m40c the start-up bench peaked at 1.690 V on the 0.9 V range and 1.605 V on the 0.6 V range. The hold pulled ``o1`` to avdd, and the amplifier's bias node, loaded by about 4000 um2 of sink gates and charged by 1 uA, kept the amplifier dead for about 5 us after release. When it came alive, the second-stage sink pulled ``vg`` down while ``o1`` was still slewing from avdd, and the core current doubled.
     - harm in use
     - The hold now clamps ``o1`` one drop of a narrow PMOS diode (0.5/4.5 um) below avdd, where the output device is just off, so ``o1`` has only a few hundred mV to move after release. The amplifier's bias reference and its copies are single 10 um units at the sinks' current density, so only the folding sinks load the bias node. Peak over final on the extracted core: at most 4.85% over 30 samples at ss_3v0_m40c, 4.72% over 30 samples at tt_3v3_27c, and 3.87% at ff_3v6_85c.
     - ``startup_overshoot`` (at most 5%, 30 samples at every corner), and the start-up bench at the crossings
   * - T2
     - With one Q1 unit removed, the drift at ss_3v0_m40c read 97.4 ppm/C, and every drift curve rose monotonically.
     - binding row weaker than it looks
     - 36 npn13G2 a site, which halves the Q1 to Q2 area-ratio sigma to about 1.8%, and R1 of 16.5 units (16 in series and a parallel pair) against R0 of 2, which centres the curvature near 25 C at tt. The iref leg moved to 15.16/16 um to centre VREF. The start-up sense grew to 14 replicas, because each Q1 unit now carries 1/36 of the branch. On the extracted core, in the clean-clone CI run at commit d68c659, the drift over 30 samples was at most 44.5 ppm/C at ss_3v0_m40c, 43.8 ppm/C at tt_3v3_27c and 53.6 ppm/C at ff_3v6_85c, and 8.7 ppm/C on the nominal die at tt.
     - ``drift_06_mismatch`` (at most 60 ppm/C, 30 samples at every corner), ``drift_06_typical``
   * - T3
     - The simulated netlists carried no wire load.
     - requirement not met
     - Every net of every block carries an estimate inside its subcircuit, at 0.09 fF/um of Metal1 (the kit's extraction rules give 35 aF/um2 of area and 40 aF/um of fringe) over its expected route length. A drawn block drops its estimates with its schematic, because its extraction replaces them.
     - every row, on the schematic blocks
   * - T4
     - Devices of L 16 to 60 um and single fingers up to 147 um lay outside the hv model's stated range.
     - model used outside its range
     - Every device is drawn as fingers of at most 10 um and series stacks of equal units of at most 10 um. The gm/ID sweep ends at 10 um, and the sizing script walks series units at 10 um where a current source needs more length, taking a stack of ns units as one device ns times as long.
     - ``tests/test_sizing.py`` (every unit present with the printed size, and every device inside the range), LVS of the drawn core
   * - T5
     - The comment on ``xmnhold`` was wrong, and power-up on slow ramps was never simulated.
     - possible wrong range at power-up
     - The comment now says that ``xmnhold`` conducts whenever ``sello`` is high and opposes ``xmphi`` at the start of a flip to 0.9 V. Power-up on a 1 ms avdd ramp with vdl absent and with vdl 1 ms late chose 0.6 V at every crossing, so the latch was left as it is. Runs with devices removed showed that the two couplers set the state (without them the latch came up on 0.9 V at sf and -40 C on 1 ms and 10 ms ramps), and that ``xmnhold`` does not.
     - the power-up bench in ``make crossings`` (``doc/crossings.rst``)
   * - T6
     - Off-grid pmos gm/Cgg was up to 73% off in weak inversion, and a driven lookup just above the gm/ID peak returned ID/W 277% off.
     - sizing tool wrong in part of its range
     - Each quantity is interpolated on a log scale where it is positive above the table's current floor, with cells below the floor treated as off. A driven lookup solves the same interpolated curve that the forward lookup uses, and is refused on the ambiguous branch below the gm/ID peak and where ID/W moves more than 15 times faster than gm/ID.
     - ``tests/test_lookup_direct.py`` (off-grid points against direct ngspice runs of the same 10 um device, both kinds, short and long L, weak and strong inversion)

Review of the finished specification
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The least supply rejection at VREF fell to 24.5 to 26.9 dB between 250 and 400 kHz on the extracted core, just above the core loop's crossover, where the loop no longer holds ``vg`` to avdd.
     - harm in use
     - The second stage runs at 10 uA, so its gm holds ``vg`` to avdd above the loop's bandwidth. M3's gate is ``vg`` through about 370 kOhm and 4 pF to avdd, so iref does not follow what error remains on ``vg`` above about 100 kHz. The tap filter grew from 2.4 pF to 3.2 pF. The layout runs every net that follows avdd between avdd lines (design notes, Core). In the clean-clone CI run of commit 89bf741, the least rejection from 1 Hz to 10 MHz on the worse range was 43.0 dB at tt_3v3_27c (near 280 kHz), 44.1 dB at ss_3v0_m40c (near 140 kHz) and 41.2 dB at ff_3v6_85c (near 320 kHz). The core loop kept 65.9 to 72.3 degrees of phase margin, and VREF started within 18.3 us at the corners and 18.5 us over the 60 start-up samples.
     - ``psrr_band`` (at least 40 dB from 1 Hz to 10 MHz, both ranges, every corner, extracted core) in the clean-clone CI run of commit 89bf741, and ``doc/psrr.png``
   * - U2
     - The DC rejection at ff_3v6_85c was 65.4 dB, set by the amplifier's offset moving with avdd.
     - margin thin
     - The moving offset was the substrate current of the ``o1`` cascode, which saw 0.4 V more drain voltage than its partner. The output device is now sized to the mirror loads' gate voltage, so ``o1`` sits within 20 mV of ``db``. In that run the DC rejection on the worse range was 74.8 dB at tt_3v3_27c, 76.6 dB at ss_3v0_m40c and 75.2 dB at ff_3v6_85c. What remains at tt and ss is the start-up replicas' base current, which follows the pull-up's supply dependence (design notes, DC supply rejection at ff).
     - ``psrr_dc_margin`` (at least 70 dB, every corner) in the clean-clone CI run of commit 89bf741
   * - U3
     - The start-up overshoot reached 4.85% over 30 samples at ss_3v0_m40c against 5%.
     - margin thin
     - The filter on the iref gate makes VREF rise without overshoot. In that run the overshoot stayed below 0.0001% at the three corners and over the 60 start-up samples.
     - ``startup_overshoot_margin`` (at most 4%, every corner) and ``startup_overshoot_margin_mismatch`` (30 samples at ss_3v0_m40c) in the clean-clone CI run of commit 89bf741
   * - U4
     - The supply-glitch peak was 3.76 mV at ss_3v0_m40c on the extracted core against 0.69 mV as schematic, and the mean of VREF moved by -2.38 mV at tt while the square lasted.
     - harm in use, margin lost in layout
     - Copies of the extraction with one group of coupling capacitors removed located the path in ``vg`` and ``vamp`` reaching ``vb`` and ``va`` and in avdd reaching one cascode source (design notes, Simulation). The inputs now run between avss lines and the nets that follow avdd between avdd lines. The glitch bench starts from the settled state, holds the square for 20 us and prints the shift of the mean. In that run the peak on the worse range was 0.40 mV at tt_3v3_27c, 0.53 mV at ss_3v0_m40c and 0.42 mV at ff_3v6_85c, and the mean moved by -0.27 mV, -0.41 mV and -0.20 mV.
     - ``supply_glitch_margin`` (at most 1.5 mV, every corner, extracted core) in the clean-clone CI run of commit 89bf741
   * - U5
     - The crossings ran the core as schematic, held the start-up bench to neither overshoot row, and ran no fast corner when cold. On the extracted core the overshoot exceeded 5% at three cold crossings.
     - project row missed at an allowed condition
     - The crossings now simulate the core from its extraction with the sign-off's own cells and solver options, hold each bench to every row of ``signoff/sauref.toml`` and its limits on the bench's figures, and run ff at -40 C at 3.0 V and 3.6 V. ``make crossings`` at commit 89bf741 met every bound at every crossing. The start-up overshoot stayed below 0.001% (against 5.95% to 6.24% at the three cold crossings before), and the slowest start-up took 24.8 us at ss_3v0_85c.
     - ``make crossings`` (``doc/crossings.rst``)
