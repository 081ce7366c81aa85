Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run once at each crossing, outside CI, and held to the bound of the locked or project row on the same figure. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

The figures below come from the schematic of every block, the drawn core included, and were written by ``make crossings`` on 2026-12-25, on commit 252fdd0, in 6.2 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup -j 3 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

Corners
-------

Passives are the corner of the resistors, capacitors and HBTs together, and typ means the kit's typical models. In the MOS skews, sf is slow NMOS with fast PMOS. Only range_step and powerup run at the skews, and those at 3.6 V with vdl at 1.08 V are the level shifter's hard case.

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

.. list-table:: Bounds
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Held by
   * - start-up time from a 1 us supply ramp
     - ``startup.settle_us``
     - at most 30 us
     - locked limit
   * - VREF error 60 us after the supply ramp, worse range
     - ``startup.final_error_pct``
     - at most 4 %
     - project row
   * - box-method drift over -40 to 85 C, 0.6 V range
     - ``drift.box_ppm``
     - at most 60 ppm/C
     - locked limit
   * - phase margin of the output buffer loop, worse range
     - ``buffer_loop.phase_margin_deg``
     - at least 45 deg
     - locked limit
   * - range pin edge to VREF within 0.5%, worse direction
     - ``range_step.settle_us``
     - at most 5 us
     - locked limit
   * - VREF error from 0.6 V after a 1 ms supply ramp with vdl absent
     - ``powerup.absent_error_pct``
     - -4 to 4 %
     - project row
   * - latch on the 0.6 V tap with vdl absent (1 when sello exceeds selhi by half of avdd)
     - ``powerup.absent_range06``
     - at least 1
     - project row
   * - VREF error from 0.6 V once vdl arrives 1 ms late, range low
     - ``powerup.late_error_pct``
     - -4 to 4 %
     - project row
   * - latch on the 0.6 V tap once vdl arrives (1 when sello exceeds selhi by half of avdd)
     - ``powerup.late_range06``
     - at least 1
     - project row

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
     - 0.6 V settle (us)
     - 0.9 V settle (us)
     - Status
   * - ss_3v0_m40c
     - 12.09
     - 0.3929
     - 12.09
     - 12.09
     - met
   * - ff_3v0_85c
     - 15.23
     - 0.3292
     - 15.13
     - 15.23
     - met
   * - ss_3v0_85c
     - 19.5
     - 0.6039
     - 19.36
     - 19.5
     - met
   * - ss_bcs_3v0_m40c
     - 10.82
     - 0.2415
     - 10.74
     - 10.82
     - met
   * - ff_wcs_3v6_85c
     - 15.33
     - 0.6064
     - 15.23
     - 15.33
     - met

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
     - 18.17
     - 0.6024
     - 0.6036
     - 4.822
     - met
   * - ff_3v0_85c
     - 11.61
     - 0.5986
     - 0.598
     - 5.837
     - met
   * - ss_3v0_85c
     - 18.17
     - 0.6024
     - 0.6036
     - 4.822
     - met
   * - ss_bcs_3v0_m40c
     - 11.37
     - 0.5986
     - 0.598
     - 5.837
     - met
   * - ff_wcs_3v6_85c
     - 18.14
     - 0.6024
     - 0.6036
     - 4.823
     - met

Buffer loop
~~~~~~~~~~~

.. list-table:: Buffer loop
   :header-rows: 1

   * - Corner
     - phase margin (deg)
     - Status
   * - ss_3v0_m40c
     - 75.96
     - met
   * - ff_3v0_85c
     - 73.25
     - met
   * - ss_3v0_85c
     - 77.16
     - met
   * - ss_bcs_3v0_m40c
     - 72.18
     - met
   * - ff_wcs_3v6_85c
     - 76.82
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
     - 2.319
     - 2.319
     - 1.521
     - 0.9035
     - 0.6024
     - met
   * - ff_3v0_85c
     - 1.588
     - 1.588
     - 1.187
     - 0.897
     - 0.598
     - met
   * - ss_3v0_85c
     - 2.478
     - 2.478
     - 1.914
     - 0.9054
     - 0.6036
     - met
   * - ss_bcs_3v0_m40c
     - 1.518
     - 1.518
     - 0.9758
     - 0.8978
     - 0.5986
     - met
   * - ff_wcs_3v6_85c
     - 2.43
     - 2.43
     - 1.839
     - 0.9054
     - 0.6036
     - met
   * - sf_3v0_m40c
     - 1.889
     - 1.889
     - 1.209
     - 0.9
     - 0.6
     - met
   * - sf_3v0_85c
     - 2.004
     - 2.004
     - 1.522
     - 0.9002
     - 0.6002
     - met
   * - fs_3v0_m40c
     - 1.897
     - 1.897
     - 1.221
     - 0.9
     - 0.6
     - met
   * - fs_3v0_85c
     - 2.014
     - 2.014
     - 1.538
     - 0.9002
     - 0.6002
     - met
   * - sf_3v6_m40c
     - 1.891
     - 1.891
     - 1.196
     - 0.9
     - 0.6
     - met
   * - sf_3v6_85c
     - 1.996
     - 1.996
     - 1.504
     - 0.9002
     - 0.6002
     - met
   * - fs_3v6_m40c
     - 1.899
     - 1.899
     - 1.217
     - 0.9
     - 0.6
     - met
   * - fs_3v6_85c
     - 2.006
     - 2.006
     - 1.523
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
     - -0.3282
     - 1
     - 0
     - -0.3282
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
     - 0.6065
     - 1
     - 0
     - 0.6065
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
     - 0.02695
     - 1
     - 0
     - 0.02695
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
     - 0.0286
     - 1
     - 0
     - 0.0286
     - 1
     - met
   * - fs_3v6_m40c
     - -0.0005
     - 1
     - 0
     - -0.0005
     - 1
     - met
   * - fs_3v6_85c
     - 0.02908
     - 1
     - 0
     - 0.0291
     - 1
     - met

Open items
----------

Every row is met at every crossing it runs at.
