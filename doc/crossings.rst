Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run at each crossing on the nominal die, outside CI, and held to every locked and project row on its figures. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

Every bench except the trim bench holds the trim pins at code 0, the untrimmed design value, unless a row below sets another code. The trim bench runs at every crossing. It reads VREF on the 0.6 V range at 27 C and 3.3 V at every code from -32 to 31, which gives the least and greatest step between consecutive codes and VREF at both ends of the code against code 0. It then keeps the code whose reading is nearest 0.6 V and runs the drift deck at that code from -40 C to 85 C at the crossing's own supply. The startup bench also runs at trimcode -32 and 31 at each of its crossings. At either end of the code the trim moves VREF away from its design value on purpose, so an error from 0.6 V or 0.9 V read there (``startup.final_error_pct``) contains that shift.

The figures below come from the extracted netlist of bgcore and from the schematics of startup, trim, rangenet and buffer. The cells, benches and solver options (``method=gear reltol=1e-4 klu``) are those of the sign-off configuration, which is checked before the run. This file was written by ``make crossings`` on 2026-12-26, on commit 7e9f487, in 13.4 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup trim -j 6 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

Bounds were missed in 12 runs, listed with their figures under Open items: startup_final at ss_3v0_m40c trimcode=-32, ss_3v0_m40c trimcode=31, ff_3v0_85c trimcode=-32, ff_3v0_85c trimcode=31, ss_3v0_85c trimcode=31, ss_bcs_3v0_m40c trimcode=-32, ss_bcs_3v0_m40c trimcode=31, ff_wcs_3v6_85c trimcode=31, ff_3v0_m40c trimcode=-32, ff_3v0_m40c trimcode=31, ff_3v6_m40c trimcode=-32 and ff_3v6_m40c trimcode=31.

Corners
-------

Passives are the corner of the resistors, capacitors and HBTs together, and typ means the kit's typical models. In the MOS skews, sf is slow NMOS with fast PMOS. Only range_step, powerup and trim run at the skews, and those at 3.6 V with vdl at 1.08 V are the level shifter's hard case. ss_3v0_m40c is the locked slow corner itself, run beside its crossings.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - MOS
     - avdd (V)
     - Temperature (C)
     - Passives
     - vdl (V)
     - Benches
   * - ss_3v0_m40c
     - ss
     - 3.0
     - -40
     - wcs
     - 1.08
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - ff_3v0_85c
     - ff
     - 3.0
     - 85
     - bcs
     - 1.32
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - ss_3v0_85c
     - ss
     - 3.0
     - 85
     - wcs
     - 1.08
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - ss_bcs_3v0_m40c
     - ss
     - 3.0
     - -40
     - bcs
     - 1.08
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - ff_wcs_3v6_85c
     - ff
     - 3.6
     - 85
     - wcs
     - 1.32
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - ff_3v0_m40c
     - ff
     - 3.0
     - -40
     - bcs
     - 1.32
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - ff_3v6_m40c
     - ff
     - 3.6
     - -40
     - bcs
     - 1.08
     - startup (trimcode 0, -32 and 31), drift, buffer_loop, range_step, powerup, trim
   * - sf_3v0_m40c
     - sf
     - 3.0
     - -40
     - typ
     - 1.08
     - range_step, powerup, trim
   * - sf_3v0_85c
     - sf
     - 3.0
     - 85
     - typ
     - 1.08
     - range_step, powerup, trim
   * - fs_3v0_m40c
     - fs
     - 3.0
     - -40
     - typ
     - 1.08
     - range_step, powerup, trim
   * - fs_3v0_85c
     - fs
     - 3.0
     - 85
     - typ
     - 1.08
     - range_step, powerup, trim
   * - sf_3v6_m40c
     - sf
     - 3.6
     - -40
     - typ
     - 1.08
     - range_step, powerup, trim
   * - sf_3v6_85c
     - sf
     - 3.6
     - 85
     - typ
     - 1.08
     - range_step, powerup, trim
   * - fs_3v6_m40c
     - fs
     - 3.6
     - -40
     - typ
     - 1.08
     - range_step, powerup, trim
   * - fs_3v6_85c
     - fs
     - 3.6
     - 85
     - typ
     - 1.08
     - range_step, powerup, trim

Bounds
------

Every row of the sign-off configuration on a figure of these benches is held at every run of its bench, including the startup runs at trimcode -32 and 31 at each of its crossings. Mismatch samples, ``at`` conditions and a row's own corner list do not apply at a crossing, so such a row is held on the nominal die at the crossing's own conditions, as the last column says. The power-up rows belong to the crossings alone.

.. list-table:: Bounds
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - From
     - At the crossings
   * - startup
     - ``startup.settle_us``
     - at most 30 us
     - locked limit
     - as signed off
   * - startup_mismatch
     - ``startup.settle_us``
     - at most 30 us
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than ss_3v0_m40c and tt_3v3_27c
   * - startup_overshoot
     - ``startup.overshoot_pct``
     - at most 5 %
     - project row
     - as signed off
   * - startup_overshoot_mismatch
     - ``startup.overshoot_pct``
     - at most 5 %
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than ss_3v0_m40c and tt_3v3_27c
   * - startup_final
     - ``startup.final_error_pct``
     - at most 4 %
     - project row
     - as signed off
   * - startup_overshoot_margin
     - ``startup.overshoot_pct``
     - at most 4 %
     - project row
     - as signed off
   * - startup_overshoot_margin_mismatch
     - ``startup.overshoot_pct``
     - at most 4 %
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than ss_3v0_m40c
   * - drift_06
     - ``drift.box_ppm``
     - at most 60 ppm/C
     - locked limit
     - as signed off
   * - drift_06_mismatch
     - ``drift.box_ppm``
     - at most 60 ppm/C
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than tt_3v3_27c, ss_3v0_m40c and ff_3v6_85c
   * - core_current_drift
     - ``drift.core_least_ua``
     - 4.4 to 6.6 uA
     - project row
     - as signed off
   * - buffer_loop_stability
     - ``buffer_loop.phase_margin_deg``
     - at least 45 deg
     - locked limit
     - as signed off
   * - core_current_buffer_loop
     - ``buffer_loop.core_ua``
     - 4.4 to 6.6 uA
     - project row
     - as signed off
   * - range_step
     - ``range_step.settle_us``
     - at most 5 us
     - locked limit
     - as signed off
   * - powerup_absent
     - ``powerup.absent_error_pct``
     - -4 to 4 %
     - crossings row
     - crossings only
   * - powerup_absent_range
     - ``powerup.absent_range06``
     - at least 1
     - crossings row
     - crossings only
   * - powerup_late
     - ``powerup.late_error_pct``
     - -4 to 4 %
     - crossings row
     - crossings only
   * - powerup_late_range
     - ``powerup.late_range06``
     - at least 1
     - crossings row
     - crossings only
   * - trim_step
     - ``trim.step_pct``
     - 0 to 0.15 %
     - project row
     - as signed off
   * - trim_span
     - ``trim.reach_pct``
     - at least 4 %
     - project row
     - as signed off
   * - trimmed_27c
     - ``trim.trimmed_pct``
     - -0.1 to 0.1 %
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than tt_3v3_27c, ss_3v0_m40c and ff_3v6_85c
   * - trimmed_temperature
     - ``trim.trimmed_temperature_pct``
     - -0.75 to 0.75 %
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than tt_3v3_27c, ss_3v0_m40c and ff_3v6_85c
   * - core_current_trim
     - ``trim.core_least_ua``
     - 4.4 to 6.6 uA
     - project row
     - the nominal die rather than 30 mismatch samples and every crossing of its bench rather than tt_3v3_27c, ss_3v0_m40c and ff_3v6_85c

These sign-off rows on the same benches are not held at the crossings:

- drift_06_typical (``drift.box_ppm``, at most 30 ppm/C), a stretch row, which gates nothing.

Results
-------

A figure is met when it lies within every bound on it. A run that failed is marked so, and its log is kept under ``build/crossings/spec``.

Start-up
~~~~~~~~

.. list-table:: Start-up
   :header-rows: 1

   * - Corner
     - trimcode
     - settle (us)
     - final error (%)
     - overshoot (%)
     - 0.6 V settle (us)
     - 0.9 V settle (us)
     - Status
   * - ss_3v0_m40c
     - 0
     - 18.73
     - 0.4072
     - 2.416e-05
     - 18.33
     - 18.73
     - met
   * - ss_3v0_m40c
     - -32
     - 20.91
     - 4.152
     - 2.384
     - 20.71
     - 20.91
     - missed: startup_final
   * - ss_3v0_m40c
     - 31
     - 18.88
     - 4.836
     - 2.593e-05
     - 18.48
     - 18.88
     - missed: startup_final
   * - ff_3v0_85c
     - 0
     - 19.35
     - 0.2799
     - 4.789e-06
     - 19.15
     - 19.35
     - met
   * - ff_3v0_85c
     - -32
     - 18.35
     - 4.69
     - 0.005254
     - 18.05
     - 18.35
     - missed: startup_final
   * - ff_3v0_85c
     - 31
     - 19.41
     - 4.002
     - 5.177e-06
     - 19.21
     - 19.41
     - missed: startup_final
   * - ss_3v0_85c
     - 0
     - 25.23
     - 0.6412
     - 0.0004648
     - 24.73
     - 25.23
     - met
   * - ss_3v0_85c
     - -32
     - 22.73
     - 3.803
     - 0.2038
     - 22.23
     - 22.73
     - met
   * - ss_3v0_85c
     - 31
     - 25.27
     - 4.959
     - 0.0004804
     - 24.87
     - 25.27
     - missed: startup_final
   * - ss_bcs_3v0_m40c
     - 0
     - 15.11
     - 0.2237
     - 4.584e-06
     - 14.86
     - 15.11
     - met
   * - ss_bcs_3v0_m40c
     - -32
     - 15.23
     - 4.75
     - 1.327
     - 15.23
     - 15.23
     - missed: startup_final
   * - ss_bcs_3v0_m40c
     - 31
     - 15.19
     - 4.175
     - 4.887e-06
     - 14.89
     - 15.19
     - missed: startup_final
   * - ff_wcs_3v6_85c
     - 0
     - 21.38
     - 0.6712
     - 7.784e-05
     - 20.98
     - 21.38
     - met
   * - ff_wcs_3v6_85c
     - -32
     - 19.14
     - 3.78
     - 0.03025
     - 18.64
     - 19.14
     - met
   * - ff_wcs_3v6_85c
     - 31
     - 21.48
     - 4.99
     - 8.101e-05
     - 21.09
     - 21.48
     - missed: startup_final
   * - ff_3v0_m40c
     - 0
     - 14
     - 0.2198
     - 3.548e-06
     - 13.8
     - 14
     - met
   * - ff_3v0_m40c
     - -32
     - 11.59
     - 4.754
     - 0.8506
     - 11.29
     - 11.59
     - missed: startup_final
   * - ff_3v0_m40c
     - 31
     - 14.09
     - 4.184
     - 3.724e-06
     - 13.89
     - 14.09
     - missed: startup_final
   * - ff_3v6_m40c
     - 0
     - 12.53
     - 0.2131
     - -2.094e-06
     - 12.33
     - 12.53
     - met
   * - ff_3v6_m40c
     - -32
     - 12.83
     - 4.747
     - 1.451
     - 12.83
     - 12.83
     - missed: startup_final
   * - ff_3v6_m40c
     - 31
     - 12.64
     - 4.189
     - 3.488e-06
     - 12.35
     - 12.64
     - missed: startup_final

Drift
~~~~~

.. list-table:: Drift
   :header-rows: 1

   * - Corner
     - box drift (ppm/C)
     - VREF at -40 C (V)
     - VREF at 85 C (V)
     - least core current (uA)
     - Status
   * - ss_3v0_m40c
     - 19.3
     - 0.6024
     - 0.6038
     - 4.824
     - met
   * - ff_3v0_85c
     - 10.07
     - 0.5987
     - 0.5983
     - 5.84
     - met
   * - ss_3v0_85c
     - 19.3
     - 0.6024
     - 0.6038
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 10.06
     - 0.5987
     - 0.5983
     - 5.839
     - met
   * - ff_wcs_3v6_85c
     - 19.79
     - 0.6026
     - 0.604
     - 4.826
     - met
   * - ff_3v0_m40c
     - 10.07
     - 0.5987
     - 0.5983
     - 5.84
     - met
   * - ff_3v6_m40c
     - 9.843
     - 0.5987
     - 0.5984
     - 5.84
     - met

Buffer loop
~~~~~~~~~~~

.. list-table:: Buffer loop
   :header-rows: 1

   * - Corner
     - phase margin (deg)
     - core current (uA)
     - Status
   * - ss_3v0_m40c
     - 77
     - 4.921
     - met
   * - ff_3v0_85c
     - 74.74
     - 5.84
     - met
   * - ss_3v0_85c
     - 78.4
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 73.4
     - 5.974
     - met
   * - ff_wcs_3v6_85c
     - 78.1
     - 4.826
     - met
   * - ff_3v0_m40c
     - 73.04
     - 5.975
     - met
   * - ff_3v6_m40c
     - 73.01
     - 5.975
     - met

Range step
~~~~~~~~~~

.. list-table:: Range step
   :header-rows: 1

   * - Corner
     - settle (us)
     - up (us)
     - down (us)
     - VREF high (V)
     - VREF low (V)
     - Status
   * - ss_3v0_m40c
     - 4.055
     - 4.055
     - 3.152
     - 0.9037
     - 0.6025
     - met
   * - ff_3v0_85c
     - 2.816
     - 2.816
     - 2.215
     - 0.8975
     - 0.5983
     - met
   * - ss_3v0_85c
     - 4.244
     - 4.244
     - 3.331
     - 0.9058
     - 0.6039
     - met
   * - ss_bcs_3v0_m40c
     - 2.73
     - 2.73
     - 2.121
     - 0.898
     - 0.5987
     - met
   * - ff_wcs_3v6_85c
     - 4.2
     - 4.2
     - 3.302
     - 0.9061
     - 0.604
     - met
   * - ff_3v0_m40c
     - 2.713
     - 2.713
     - 2.11
     - 0.8981
     - 0.5987
     - met
   * - ff_3v6_m40c
     - 2.713
     - 2.713
     - 2.105
     - 0.8981
     - 0.5988
     - met
   * - sf_3v0_m40c
     - 3.346
     - 3.346
     - 2.6
     - 0.9002
     - 0.6001
     - met
   * - sf_3v0_85c
     - 3.489
     - 3.489
     - 2.734
     - 0.9007
     - 0.6005
     - met
   * - fs_3v0_m40c
     - 3.355
     - 3.355
     - 2.603
     - 0.9002
     - 0.6001
     - met
   * - fs_3v0_85c
     - 3.492
     - 3.492
     - 2.747
     - 0.9006
     - 0.6004
     - met
   * - sf_3v6_m40c
     - 3.348
     - 3.348
     - 2.595
     - 0.9003
     - 0.6002
     - met
   * - sf_3v6_85c
     - 3.483
     - 3.483
     - 2.731
     - 0.9008
     - 0.6005
     - met
   * - fs_3v6_m40c
     - 3.344
     - 3.344
     - 2.598
     - 0.9003
     - 0.6002
     - met
   * - fs_3v6_85c
     - 3.488
     - 3.488
     - 2.742
     - 0.9008
     - 0.6005
     - met

Power-up
~~~~~~~~

.. list-table:: Power-up
   :header-rows: 1

   * - Corner
     - error, vdl absent (%)
     - 0.6 V, vdl absent
     - settle after 3.0 V (us)
     - error, vdl late (%)
     - 0.6 V, vdl late
     - Status
   * - ss_3v0_m40c
     - 0.4119
     - 1
     - 0
     - 0.4119
     - 1
     - met
   * - ff_3v0_85c
     - -0.2765
     - 1
     - 0
     - -0.2765
     - 1
     - met
   * - ss_3v0_85c
     - 0.6453
     - 1
     - 0
     - 0.6453
     - 1
     - met
   * - ss_bcs_3v0_m40c
     - -0.2195
     - 1
     - 0
     - -0.2195
     - 1
     - met
   * - ff_wcs_3v6_85c
     - 0.6745
     - 1
     - 0
     - 0.6745
     - 1
     - met
   * - ff_3v0_m40c
     - -0.2154
     - 1
     - 0
     - -0.2154
     - 1
     - met
   * - ff_3v6_m40c
     - -0.2083
     - 1
     - 0
     - -0.2083
     - 1
     - met
   * - sf_3v0_m40c
     - 0.02378
     - 1
     - 0
     - 0.02378
     - 1
     - met
   * - sf_3v0_85c
     - 0.07423
     - 1
     - 0
     - 0.07423
     - 1
     - met
   * - fs_3v0_m40c
     - 0.02148
     - 1
     - 0
     - 0.02148
     - 1
     - met
   * - fs_3v0_85c
     - 0.0712
     - 1
     - 0
     - 0.0712
     - 1
     - met
   * - sf_3v6_m40c
     - 0.03355
     - 1
     - 0
     - 0.03355
     - 1
     - met
   * - sf_3v6_85c
     - 0.08975
     - 1
     - 0
     - 0.08975
     - 1
     - met
   * - fs_3v6_m40c
     - 0.03028
     - 1
     - 0
     - 0.03028
     - 1
     - met
   * - fs_3v6_85c
     - 0.08572
     - 1
     - 0
     - 0.08572
     - 1
     - met

Trim
~~~~

.. list-table:: Trim
   :header-rows: 1

   * - Corner
     - least step (%)
     - greatest step (%)
     - code -32 (%)
     - code 31 (%)
     - code
     - untrimmed (%)
     - trimmed at 27 C (%)
     - trimmed, -40 to 85 C (%)
     - reach (%)
     - least core current (uA)
     - Status
   * - ss_3v0_m40c
     - 0.1337
     - 0.146
     - -4.472
     - 4.332
     - -5
     - 0.6361
     - -0.06488
     - -0.2973
     - 4.332
     - 4.824
     - met
   * - ff_3v0_85c
     - 0.1331
     - 0.1414
     - -4.471
     - 4.339
     - 1
     - -0.1567
     - -0.01622
     - -0.1422
     - 4.339
     - 5.84
     - met
   * - ss_3v0_85c
     - 0.1337
     - 0.146
     - -4.472
     - 4.332
     - -5
     - 0.6361
     - -0.06488
     - -0.2973
     - 4.332
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 0.1307
     - 0.1415
     - -4.466
     - 4.336
     - 1
     - -0.1616
     - -0.0212
     - -0.1462
     - 4.336
     - 5.839
     - met
   * - ff_wcs_3v6_85c
     - 0.1345
     - 0.1454
     - -4.477
     - 4.336
     - -5
     - 0.6441
     - -0.05882
     - -0.2797
     - 4.336
     - 4.826
     - met
   * - ff_3v0_m40c
     - 0.1331
     - 0.1414
     - -4.471
     - 4.339
     - 1
     - -0.1567
     - -0.01622
     - -0.1422
     - 4.339
     - 5.84
     - met
   * - ff_3v6_m40c
     - 0.1332
     - 0.1412
     - -4.471
     - 4.339
     - 1
     - -0.1567
     - -0.01622
     - -0.1302
     - 4.339
     - 5.84
     - met
   * - sf_3v0_m40c
     - 0.1328
     - 0.1422
     - -4.472
     - 4.338
     - -1
     - 0.1451
     - 0.01205
     - -0.1132
     - 4.338
     - 5.276
     - met
   * - sf_3v0_85c
     - 0.1328
     - 0.1422
     - -4.472
     - 4.338
     - -1
     - 0.1451
     - 0.01205
     - -0.1132
     - 4.338
     - 5.276
     - met
   * - fs_3v0_m40c
     - 0.1337
     - 0.1421
     - -4.471
     - 4.336
     - -1
     - 0.1421
     - 0.008202
     - -0.1165
     - 4.336
     - 5.275
     - met
   * - fs_3v0_85c
     - 0.1337
     - 0.1421
     - -4.471
     - 4.336
     - -1
     - 0.1421
     - 0.008202
     - -0.1165
     - 4.336
     - 5.275
     - met
   * - sf_3v6_m40c
     - 0.1328
     - 0.1422
     - -4.472
     - 4.338
     - -1
     - 0.1451
     - 0.01205
     - -0.104
     - 4.338
     - 5.276
     - met
   * - sf_3v6_85c
     - 0.1328
     - 0.1422
     - -4.472
     - 4.338
     - -1
     - 0.1451
     - 0.01205
     - -0.104
     - 4.338
     - 5.276
     - met
   * - fs_3v6_m40c
     - 0.1337
     - 0.1421
     - -4.471
     - 4.336
     - -1
     - 0.1421
     - 0.008202
     - -0.1085
     - 4.336
     - 5.276
     - met
   * - fs_3v6_85c
     - 0.1337
     - 0.1421
     - -4.471
     - 4.336
     - -1
     - 0.1421
     - 0.008202
     - -0.1085
     - 4.336
     - 5.276
     - met

Open items
----------

These rows are missed at a crossing:

- startup_final (startup.final_error_pct) is 4.152 at ss_3v0_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.836 at ss_3v0_m40c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.69 at ff_3v0_85c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.002 at ff_3v0_85c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.959 at ss_3v0_85c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.75 at ss_bcs_3v0_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.175 at ss_bcs_3v0_m40c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.99 at ff_wcs_3v6_85c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.754 at ff_3v0_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.184 at ff_3v0_m40c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.747 at ff_3v6_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.189 at ff_3v6_m40c trimcode=31, against at most 4 %.
