Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run once at each crossing, outside CI, and held to the bound of the locked or project row on the same figure. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

The figures below come from the schematic of every block, the drawn core included, and were written by ``make crossings`` on 2026-12-25, on commit 8b54213, in 5.3 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup -j 3 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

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
     - 13.83
     - 0.3929
     - 13.83
     - 13.77
     - met
   * - ff_3v0_85c
     - 17.68
     - 0.3292
     - 17.57
     - 17.68
     - met
   * - ss_3v0_85c
     - 23.03
     - 0.6039
     - 22.91
     - 23.03
     - met
   * - ss_bcs_3v0_m40c
     - 12.28
     - 0.2415
     - 12.24
     - 12.28
     - met
   * - ff_wcs_3v6_85c
     - 17.45
     - 0.6064
     - 17.35
     - 17.45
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
     - 11.39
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

Buffer loop
~~~~~~~~~~~

.. list-table:: Buffer loop
   :header-rows: 1

   * - Corner
     - phase margin (deg)
     - Status
   * - ss_3v0_m40c
     - 75.97
     - met
   * - ff_3v0_85c
     - 73.26
     - met
   * - ss_3v0_85c
     - 77.16
     - met
   * - ss_bcs_3v0_m40c
     - 72.19
     - met
   * - ff_wcs_3v6_85c
     - 76.83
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
     - 2.33
     - 2.33
     - 1.522
     - 0.9035
     - 0.6024
     - met
   * - ff_3v0_85c
     - 1.592
     - 1.592
     - 1.195
     - 0.897
     - 0.598
     - met
   * - ss_3v0_85c
     - 2.474
     - 2.474
     - 1.919
     - 0.9054
     - 0.6036
     - met
   * - ss_bcs_3v0_m40c
     - 1.527
     - 1.527
     - 0.9757
     - 0.8978
     - 0.5986
     - met
   * - ff_wcs_3v6_85c
     - 2.433
     - 2.433
     - 1.843
     - 0.9054
     - 0.6036
     - met
   * - sf_3v0_m40c
     - 1.9
     - 1.9
     - 1.209
     - 0.9
     - 0.6
     - met
   * - sf_3v0_85c
     - 2.009
     - 2.009
     - 1.528
     - 0.9002
     - 0.6002
     - met
   * - fs_3v0_m40c
     - 1.902
     - 1.902
     - 1.223
     - 0.9
     - 0.6
     - met
   * - fs_3v0_85c
     - 2.022
     - 2.022
     - 1.538
     - 0.9002
     - 0.6002
     - met
   * - sf_3v6_m40c
     - 1.89
     - 1.89
     - 1.205
     - 0.9
     - 0.6
     - met
   * - sf_3v6_85c
     - 1.996
     - 1.996
     - 1.509
     - 0.9002
     - 0.6002
     - met
   * - fs_3v6_m40c
     - 1.904
     - 1.904
     - 1.218
     - 0.9
     - 0.6
     - met
   * - fs_3v6_85c
     - 2.013
     - 2.013
     - 1.528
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
     - 0.02692
     - 1
     - 0
     - 0.02692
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
     - 0.02857
     - 1
     - 0
     - 0.02857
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
     - 0.02908
     - 1
     - met

Open items
----------

Every row is met at every crossing it runs at.
