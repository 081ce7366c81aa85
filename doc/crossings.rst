Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run once at each crossing, outside CI, and held to every locked and project row on its figures. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

The figures below come from the extracted netlist of bgcore and from the schematics of startup, rangenet and buffer. The cells, benches and solver options (``method=gear reltol=1e-4 klu``) are those of the sign-off configuration, which is checked before the run. This file was written by ``make crossings`` on 2026-12-25, on commit b2f4b40, in 18.0 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup -j 2 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

Corners
-------

Passives are the corner of the resistors, capacitors and HBTs together, and typ means the kit's typical models. In the MOS skews, sf is slow NMOS with fast PMOS. Only range_step and powerup run at the skews, and those at 3.6 V with vdl at 1.08 V are the level shifter's hard case. ss_3v0_m40c is the locked slow corner itself, run beside its crossings.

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
     - startup, drift, buffer_loop, range_step, powerup
   * - ff_3v0_85c
     - ff
     - 3.0
     - 85
     - bcs
     - 1.32
     - startup, drift, buffer_loop, range_step, powerup
   * - ss_3v0_85c
     - ss
     - 3.0
     - 85
     - wcs
     - 1.08
     - startup, drift, buffer_loop, range_step, powerup
   * - ss_bcs_3v0_m40c
     - ss
     - 3.0
     - -40
     - bcs
     - 1.08
     - startup, drift, buffer_loop, range_step, powerup
   * - ff_wcs_3v6_85c
     - ff
     - 3.6
     - 85
     - wcs
     - 1.32
     - startup, drift, buffer_loop, range_step, powerup
   * - ff_3v0_m40c
     - ff
     - 3.0
     - -40
     - bcs
     - 1.32
     - startup, drift, buffer_loop, range_step, powerup
   * - ff_3v6_m40c
     - ff
     - 3.6
     - -40
     - bcs
     - 1.08
     - startup, drift, buffer_loop, range_step, powerup
   * - sf_3v0_m40c
     - sf
     - 3.0
     - -40
     - typ
     - 1.08
     - range_step, powerup
   * - sf_3v0_85c
     - sf
     - 3.0
     - 85
     - typ
     - 1.08
     - range_step, powerup
   * - fs_3v0_m40c
     - fs
     - 3.0
     - -40
     - typ
     - 1.08
     - range_step, powerup
   * - fs_3v0_85c
     - fs
     - 3.0
     - 85
     - typ
     - 1.08
     - range_step, powerup
   * - sf_3v6_m40c
     - sf
     - 3.6
     - -40
     - typ
     - 1.08
     - range_step, powerup
   * - sf_3v6_85c
     - sf
     - 3.6
     - 85
     - typ
     - 1.08
     - range_step, powerup
   * - fs_3v6_m40c
     - fs
     - 3.6
     - -40
     - typ
     - 1.08
     - range_step, powerup
   * - fs_3v6_85c
     - fs
     - 3.6
     - 85
     - typ
     - 1.08
     - range_step, powerup

Bounds
------

Every row of the sign-off configuration on a figure of these benches is held at every crossing where its bench runs. Mismatch samples, ``at`` conditions and a row's own corner list do not apply at a crossing, so such a row is held on the nominal die at the crossing's own conditions, as the last column says. The power-up rows belong to the crossings alone.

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
     - settle (us)
     - final error (%)
     - overshoot (%)
     - 0.6 V settle (us)
     - 0.9 V settle (us)
     - Status
   * - ss_3v0_m40c
     - 14.52
     - 0.3929
     - 4.29
     - 14.44
     - 14.52
     - met
   * - ff_3v0_85c
     - 18.43
     - 0.3292
     - 4.393
     - 18.34
     - 18.43
     - met
   * - ss_3v0_85c
     - 24.09
     - 0.604
     - 2.95
     - 23.95
     - 24.09
     - met
   * - ss_bcs_3v0_m40c
     - 13.63
     - 0.2414
     - 5.968
     - 13.63
     - 12.89
     - missed: startup_overshoot, startup_overshoot_mismatch
   * - ff_wcs_3v6_85c
     - 18
     - 0.6064
     - 2.753
     - 17.88
     - 18
     - met
   * - ff_3v0_m40c
     - 12.11
     - 0.2394
     - 6.241
     - 12.11
     - 12.03
     - missed: startup_overshoot, startup_overshoot_mismatch
   * - ff_3v6_m40c
     - 10.59
     - 0.2458
     - 5.948
     - 10.59
     - 9.869
     - missed: startup_overshoot, startup_overshoot_mismatch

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
     - 18.14
     - 0.6024
     - 0.6036
     - 4.822
     - met
   * - ff_3v0_85c
     - 11.59
     - 0.5986
     - 0.598
     - 5.837
     - met
   * - ss_3v0_85c
     - 18.14
     - 0.6024
     - 0.6036
     - 4.822
     - met
   * - ss_bcs_3v0_m40c
     - 11.4
     - 0.5986
     - 0.598
     - 5.837
     - met
   * - ff_wcs_3v6_85c
     - 18.11
     - 0.6024
     - 0.6036
     - 4.823
     - met
   * - ff_3v0_m40c
     - 11.59
     - 0.5986
     - 0.598
     - 5.837
     - met
   * - ff_3v6_m40c
     - 11.45
     - 0.5985
     - 0.598
     - 5.837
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
     - 75.98
     - 4.921
     - met
   * - ff_3v0_85c
     - 73.28
     - 5.837
     - met
   * - ss_3v0_85c
     - 77.17
     - 4.822
     - met
   * - ss_bcs_3v0_m40c
     - 72.21
     - 5.973
     - met
   * - ff_wcs_3v6_85c
     - 76.84
     - 4.823
     - met
   * - ff_3v0_m40c
     - 71.85
     - 5.974
     - met
   * - ff_3v6_m40c
     - 71.83
     - 5.973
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
     - 2.331
     - 2.331
     - 1.526
     - 0.9035
     - 0.6024
     - met
   * - ff_3v0_85c
     - 1.596
     - 1.596
     - 1.193
     - 0.897
     - 0.598
     - met
   * - ss_3v0_85c
     - 2.483
     - 2.483
     - 1.916
     - 0.9054
     - 0.6036
     - met
   * - ss_bcs_3v0_m40c
     - 1.525
     - 1.525
     - 0.9761
     - 0.8978
     - 0.5986
     - met
   * - ff_wcs_3v6_85c
     - 2.446
     - 2.446
     - 1.85
     - 0.9054
     - 0.6036
     - met
   * - ff_3v0_m40c
     - 1.511
     - 1.511
     - 0.958
     - 0.8979
     - 0.5986
     - met
   * - ff_3v6_m40c
     - 1.514
     - 1.514
     - 0.9478
     - 0.8978
     - 0.5985
     - met
   * - sf_3v0_m40c
     - 1.898
     - 1.898
     - 1.218
     - 0.9
     - 0.6
     - met
   * - sf_3v0_85c
     - 2.016
     - 2.016
     - 1.53
     - 0.9002
     - 0.6002
     - met
   * - fs_3v0_m40c
     - 1.903
     - 1.903
     - 1.232
     - 0.9
     - 0.6
     - met
   * - fs_3v0_85c
     - 2.022
     - 2.022
     - 1.547
     - 0.9002
     - 0.6002
     - met
   * - sf_3v6_m40c
     - 1.897
     - 1.897
     - 1.206
     - 0.9
     - 0.6
     - met
   * - sf_3v6_85c
     - 2.006
     - 2.006
     - 1.519
     - 0.9002
     - 0.6002
     - met
   * - fs_3v6_m40c
     - 1.898
     - 1.898
     - 1.217
     - 0.9
     - 0.6
     - met
   * - fs_3v6_85c
     - 2.017
     - 2.017
     - 1.532
     - 0.9002
     - 0.6002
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
     - 0.3929
     - 1
     - 0
     - 0.3929
     - 1
     - met
   * - ff_3v0_85c
     - -0.3283
     - 1
     - 0
     - -0.3283
     - 1
     - met
   * - ss_3v0_85c
     - 0.604
     - 1
     - 0
     - 0.604
     - 1
     - met
   * - ss_bcs_3v0_m40c
     - -0.241
     - 1
     - 0
     - -0.241
     - 1
     - met
   * - ff_wcs_3v6_85c
     - 0.6064
     - 1
     - 0
     - 0.6064
     - 1
     - met
   * - ff_3v0_m40c
     - -0.2388
     - 1
     - 0
     - -0.2388
     - 1
     - met
   * - ff_3v6_m40c
     - -0.2447
     - 1
     - 0
     - -0.2447
     - 1
     - met
   * - sf_3v0_m40c
     - 0.002583
     - 1
     - 0
     - 0.002583
     - 1
     - met
   * - sf_3v0_85c
     - 0.0269
     - 1
     - 0
     - 0.0269
     - 1
     - met
   * - fs_3v0_m40c
     - 0.00085
     - 1
     - 0
     - 0.00085
     - 1
     - met
   * - fs_3v0_85c
     - 0.02662
     - 1
     - 0
     - 0.02662
     - 1
     - met
   * - sf_3v6_m40c
     - 0.0005167
     - 1
     - 0
     - 0.0005167
     - 1
     - met
   * - sf_3v6_85c
     - 0.02855
     - 1
     - 0
     - 0.02855
     - 1
     - met
   * - fs_3v6_m40c
     - -0.0004833
     - 1
     - 0
     - -0.0004833
     - 1
     - met
   * - fs_3v6_85c
     - 0.02908
     - 1
     - 0
     - 0.02908
     - 1
     - met

Open items
----------

These rows are missed at a crossing:

- startup_overshoot (startup.overshoot_pct) is 5.968 at ss_bcs_3v0_m40c, against at most 5 %.
- startup_overshoot (startup.overshoot_pct) is 6.241 at ff_3v0_m40c, against at most 5 %.
- startup_overshoot (startup.overshoot_pct) is 5.948 at ff_3v6_m40c, against at most 5 %.
- startup_overshoot_mismatch (startup.overshoot_pct) is 5.968 at ss_bcs_3v0_m40c, against at most 5 %.
- startup_overshoot_mismatch (startup.overshoot_pct) is 6.241 at ff_3v0_m40c, against at most 5 %.
- startup_overshoot_mismatch (startup.overshoot_pct) is 5.948 at ff_3v6_m40c, against at most 5 %.
