Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run at each crossing on the nominal die, outside CI, and held to every locked and project row on its figures. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

Every bench except the trim bench holds the trim pins at code 0, the untrimmed design value, unless a row below sets another code. The trim bench runs at every crossing. It reads VREF on the 0.6 V range at 27 C and 3.3 V at every code from -32 to 31, which gives the least and greatest step between consecutive codes and VREF at both ends of the code against code 0. It then keeps the code whose reading is nearest 0.6 V and runs the drift deck at that code from -40 C to 85 C at the crossing's own supply. The startup bench also runs at trimcode -32 and 31 at each of its crossings. At either end of the code the trim moves VREF away from its design value on purpose, so an error from 0.6 V or 0.9 V read there (``startup.final_error_pct``) contains that shift.

The figures below come from the extracted netlist of bgcore and from the schematics of startup, trim, rangenet and buffer. The cells, benches and solver options (``method=gear reltol=1e-4 klu``) are those of the sign-off configuration, which is checked before the run. This file was written by ``make crossings`` on 2026-12-26, on commit c5812e8, in 42.5 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup trim -j 3 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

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
   * - startup_12
     - ``startup.range12_settle_us``
     - at most 30 us
     - project row
     - as signed off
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
   * - range_step_12
     - ``range_step.range12_settle_us``
     - at most 5 us
     - project row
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
     - range12_settle_us
     - Status
   * - ss_3v0_m40c
     - 0
     - 21.18
     - 0.407
     - 0.0001573
     - 21.18
     - 21.18
     - 21.18
     - met
   * - ss_3v0_m40c
     - -32
     - 17.05
     - 4.158
     - 0.9926
     - 17.05
     - 17.05
     - 16.95
     - missed: startup_final
   * - ss_3v0_m40c
     - 31
     - 21.31
     - 4.836
     - 0.0001786
     - 21.31
     - 21.21
     - 21.21
     - missed: startup_final
   * - ff_3v0_85c
     - 0
     - 20.98
     - 0.2805
     - 1.163e-05
     - 20.98
     - 20.98
     - 20.98
     - met
   * - ff_3v0_85c
     - -32
     - 20.12
     - 4.694
     - 0.0002055
     - 20.12
     - 20.12
     - 20.12
     - missed: startup_final
   * - ff_3v0_85c
     - 31
     - 21.05
     - 4.002
     - 1.492e-05
     - 21.05
     - 21.05
     - 21.05
     - missed: startup_final
   * - ss_3v0_85c
     - 0
     - 27.66
     - 0.6347
     - 0.002848
     - 27.66
     - 27.66
     - 27.66
     - met
   * - ss_3v0_85c
     - -32
     - 25.59
     - 3.808
     - 0.003031
     - 25.59
     - 25.49
     - 25.49
     - met
   * - ss_3v0_85c
     - 31
     - 27.78
     - 4.952
     - 0.003012
     - 27.78
     - 27.78
     - 27.78
     - missed: startup_final
   * - ss_bcs_3v0_m40c
     - 0
     - 16.59
     - 0.2242
     - 1.101e-06
     - 16.59
     - 16.59
     - 16.59
     - met
   * - ss_bcs_3v0_m40c
     - -32
     - 13.99
     - 4.757
     - 0.3636
     - 13.99
     - 13.99
     - 13.99
     - missed: startup_final
   * - ss_bcs_3v0_m40c
     - 31
     - 16.68
     - 4.175
     - 3.706e-05
     - 16.68
     - 16.68
     - 16.68
     - missed: startup_final
   * - ff_wcs_3v6_85c
     - 0
     - 23.87
     - 0.6708
     - 0.0005347
     - 23.87
     - 23.87
     - 23.77
     - met
   * - ff_wcs_3v6_85c
     - -32
     - 22.08
     - 3.785
     - 3.357e-05
     - 22.08
     - 21.98
     - 21.98
     - met
   * - ff_wcs_3v6_85c
     - 31
     - 23.98
     - 4.989
     - 0.0005712
     - 23.98
     - 23.98
     - 23.88
     - missed: startup_final
   * - ff_3v0_m40c
     - 0
     - 15.59
     - 0.2202
     - 5.619e-06
     - 15.59
     - 15.59
     - 15.59
     - met
   * - ff_3v0_m40c
     - -32
     - 13.25
     - 4.761
     - 0.08874
     - 13.25
     - 13.25
     - 13.23
     - missed: startup_final
   * - ff_3v0_m40c
     - 31
     - 15.71
     - 4.184
     - 5.566e-06
     - 15.71
     - 15.69
     - 15.69
     - missed: startup_final
   * - ff_3v6_m40c
     - 0
     - 14.16
     - 0.2133
     - 1.728e-05
     - 14.16
     - 14.16
     - 14.16
     - met
   * - ff_3v6_m40c
     - -32
     - 11.59
     - 4.753
     - 0.3688
     - 11.59
     - 11.57
     - 11.55
     - missed: startup_final
   * - ff_3v6_m40c
     - 31
     - 14.23
     - 4.19
     - -4.019e-06
     - 14.23
     - 14.23
     - 14.23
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
     - 19.31
     - 0.6025
     - 0.6038
     - 4.824
     - met
   * - ff_3v0_85c
     - 10.09
     - 0.5987
     - 0.5983
     - 5.84
     - met
   * - ss_3v0_85c
     - 19.31
     - 0.6025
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
     - 19.77
     - 0.6026
     - 0.604
     - 4.826
     - met
   * - ff_3v0_m40c
     - 10.09
     - 0.5987
     - 0.5983
     - 5.84
     - met
   * - ff_3v6_m40c
     - 9.876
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
     - 69.45
     - 4.921
     - met
   * - ff_3v0_85c
     - 68.18
     - 5.84
     - met
   * - ss_3v0_85c
     - 73.41
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 64.46
     - 5.974
     - met
   * - ff_wcs_3v6_85c
     - 72.9
     - 4.826
     - met
   * - ff_3v0_m40c
     - 63.41
     - 5.975
     - met
   * - ff_3v6_m40c
     - 63.55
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
     - range12_settle_us
     - Status
   * - ss_3v0_m40c
     - 1.081
     - 1.019
     - 1.081
     - 0.9037
     - 0.6025
     - 2.699
     - met
   * - ff_3v0_85c
     - 0.8468
     - 0.803
     - 0.8468
     - 0.8975
     - 0.5983
     - 2.296
     - met
   * - ss_3v0_85c
     - 1.43
     - 1.383
     - 1.43
     - 0.9058
     - 0.6039
     - 2.789
     - met
   * - ss_bcs_3v0_m40c
     - 0.6929
     - 0.6648
     - 0.6929
     - 0.898
     - 0.5987
     - 2.093
     - met
   * - ff_wcs_3v6_85c
     - 1.362
     - 1.272
     - 1.362
     - 0.9061
     - 0.604
     - 2.852
     - met
   * - ff_3v0_m40c
     - 0.8809
     - 0.8669
     - 0.8809
     - 0.8981
     - 0.5987
     - 2.095
     - met
   * - ff_3v6_m40c
     - 0.8797
     - 0.8355
     - 0.8797
     - 0.8981
     - 0.5988
     - 2.086
     - met
   * - sf_3v0_m40c
     - 0.8606
     - 0.8173
     - 0.8606
     - 0.9002
     - 0.6001
     - 2.422
     - met
   * - sf_3v0_85c
     - 1.11
     - 1.036
     - 1.11
     - 0.9007
     - 0.6005
     - 2.64
     - met
   * - fs_3v0_m40c
     - 0.8642
     - 0.8138
     - 0.8642
     - 0.9002
     - 0.6001
     - 2.39
     - met
   * - fs_3v0_85c
     - 1.133
     - 1.053
     - 1.133
     - 0.9006
     - 0.6004
     - 2.583
     - met
   * - sf_3v6_m40c
     - 0.8518
     - 0.8126
     - 0.8518
     - 0.9003
     - 0.6002
     - 2.412
     - met
   * - sf_3v6_85c
     - 1.114
     - 1.037
     - 1.114
     - 0.9008
     - 0.6005
     - 2.619
     - met
   * - fs_3v6_m40c
     - 0.8538
     - 0.8209
     - 0.8538
     - 0.9003
     - 0.6002
     - 2.37
     - met
   * - fs_3v6_85c
     - 1.129
     - 1.054
     - 1.129
     - 0.9008
     - 0.6005
     - 2.565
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
     - 0.4121
     - 1
     - 0
     - 0.4121
     - 1
     - met
   * - ff_3v0_85c
     - -0.2763
     - 1
     - 0
     - -0.2763
     - 1
     - met
   * - ss_3v0_85c
     - 0.6455
     - 1
     - 0
     - 0.6455
     - 1
     - met
   * - ss_bcs_3v0_m40c
     - -0.2194
     - 1
     - 0
     - -0.2194
     - 1
     - met
   * - ff_wcs_3v6_85c
     - 0.6754
     - 1
     - 0
     - 0.6754
     - 1
     - met
   * - ff_3v0_m40c
     - -0.2152
     - 1
     - 0
     - -0.2152
     - 1
     - met
   * - ff_3v6_m40c
     - -0.2072
     - 1
     - 0
     - -0.2072
     - 1
     - met
   * - sf_3v0_m40c
     - 0.024
     - 1
     - 0
     - 0.024
     - 1
     - met
   * - sf_3v0_85c
     - 0.07445
     - 1
     - 0
     - 0.07445
     - 1
     - met
   * - fs_3v0_m40c
     - 0.02172
     - 1
     - 0
     - 0.02172
     - 1
     - met
   * - fs_3v0_85c
     - 0.07142
     - 1
     - 0
     - 0.07142
     - 1
     - met
   * - sf_3v6_m40c
     - 0.03455
     - 1
     - 0
     - 0.03455
     - 1
     - met
   * - sf_3v6_85c
     - 0.09053
     - 1
     - 0
     - 0.09053
     - 1
     - met
   * - fs_3v6_m40c
     - 0.03123
     - 1
     - 0
     - 0.03123
     - 1
     - met
   * - fs_3v6_85c
     - 0.08653
     - 1
     - 0
     - 0.08653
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
     - 0.1326
     - 0.1471
     - -4.472
     - 4.331
     - -5
     - 0.6371
     - -0.06919
     - -0.303
     - 4.331
     - 4.824
     - met
   * - ff_3v0_85c
     - 0.1353
     - 0.1408
     - -4.475
     - 4.339
     - 1
     - -0.1561
     - -0.01554
     - -0.142
     - 4.339
     - 5.84
     - met
   * - ss_3v0_85c
     - 0.1326
     - 0.1471
     - -4.472
     - 4.331
     - -5
     - 0.6371
     - -0.06919
     - -0.303
     - 4.331
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 0.1351
     - 0.1408
     - -4.47
     - 4.336
     - 1
     - -0.1612
     - -0.02067
     - -0.146
     - 4.336
     - 5.839
     - met
   * - ff_wcs_3v6_85c
     - 0.1331
     - 0.1468
     - -4.477
     - 4.334
     - -5
     - 0.6454
     - -0.06349
     - -0.2842
     - 4.334
     - 4.826
     - met
   * - ff_3v0_m40c
     - 0.1353
     - 0.1408
     - -4.475
     - 4.339
     - 1
     - -0.1561
     - -0.01554
     - -0.142
     - 4.339
     - 5.84
     - met
   * - ff_3v6_m40c
     - 0.1355
     - 0.1408
     - -4.475
     - 4.339
     - 1
     - -0.1561
     - -0.01554
     - -0.1295
     - 4.339
     - 5.84
     - met
   * - sf_3v0_m40c
     - 0.1356
     - 0.142
     - -4.474
     - 4.337
     - -1
     - 0.1458
     - 0.007983
     - -0.1185
     - 4.337
     - 5.276
     - met
   * - sf_3v0_85c
     - 0.1356
     - 0.142
     - -4.474
     - 4.337
     - -1
     - 0.1458
     - 0.007983
     - -0.1185
     - 4.337
     - 5.276
     - met
   * - fs_3v0_m40c
     - 0.1355
     - 0.142
     - -4.474
     - 4.336
     - -1
     - 0.1429
     - 0.004065
     - -0.122
     - 4.336
     - 5.275
     - met
   * - fs_3v0_85c
     - 0.1355
     - 0.142
     - -4.474
     - 4.336
     - -1
     - 0.1429
     - 0.004065
     - -0.122
     - 4.336
     - 5.275
     - met
   * - sf_3v6_m40c
     - 0.1356
     - 0.142
     - -4.474
     - 4.337
     - -1
     - 0.1458
     - 0.007983
     - -0.1087
     - 4.337
     - 5.276
     - met
   * - sf_3v6_85c
     - 0.1356
     - 0.142
     - -4.474
     - 4.337
     - -1
     - 0.1458
     - 0.007983
     - -0.1087
     - 4.337
     - 5.276
     - met
   * - fs_3v6_m40c
     - 0.1355
     - 0.142
     - -4.474
     - 4.336
     - -1
     - 0.1429
     - 0.004065
     - -0.1132
     - 4.336
     - 5.276
     - met
   * - fs_3v6_85c
     - 0.1355
     - 0.142
     - -4.474
     - 4.336
     - -1
     - 0.1429
     - 0.004065
     - -0.1132
     - 4.336
     - 5.276
     - met

Open items
----------

These rows are missed at a crossing:

- startup_final (startup.final_error_pct) is 4.158 at ss_3v0_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.836 at ss_3v0_m40c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.694 at ff_3v0_85c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.002 at ff_3v0_85c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.952 at ss_3v0_85c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.757 at ss_bcs_3v0_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.175 at ss_bcs_3v0_m40c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.989 at ff_wcs_3v6_85c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.761 at ff_3v0_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.184 at ff_3v0_m40c trimcode=31, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.753 at ff_3v6_m40c trimcode=-32, against at most 4 %.
- startup_final (startup.final_error_pct) is 4.19 at ff_3v6_m40c trimcode=31, against at most 4 %.
