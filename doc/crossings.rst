Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run once at each crossing, outside CI, and held to the bound of the locked or project row on the same figure. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

The figures below come from the schematic (no block is drawn yet) and were written by ``make crossings`` on 2026-12-25, on the working tree of commit e2b3b1b, with uncommitted changes in ``circuits/`` and ``crossings/``, in 6.2 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup -j 3 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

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
     - 13.53
     - 0.3877
     - 13.51
     - 13.53
     - met
   * - ff_3v0_85c
     - 16.95
     - 0.3465
     - 16.86
     - 16.95
     - met
   * - ss_3v0_85c
     - 21.66
     - 0.5903
     - 21.5
     - 21.66
     - met
   * - ss_bcs_3v0_m40c
     - 12.7
     - 0.2471
     - 12.7
     - 12.04
     - met
   * - ff_wcs_3v6_85c
     - 17.07
     - 0.5929
     - 16.95
     - 17.07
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
     - 17.71
     - 0.6023
     - 0.6035
     - 4.802
     - met
   * - ff_3v0_85c
     - 12.24
     - 0.5985
     - 0.5979
     - 5.812
     - met
   * - ss_3v0_85c
     - 17.71
     - 0.6023
     - 0.6035
     - 4.802
     - met
   * - ss_bcs_3v0_m40c
     - 11.89
     - 0.5985
     - 0.5979
     - 5.812
     - met
   * - ff_wcs_3v6_85c
     - 17.54
     - 0.6024
     - 0.6036
     - 4.802
     - met

Buffer loop
~~~~~~~~~~~

.. list-table:: Buffer loop
   :header-rows: 1

   * - Corner
     - phase margin (deg)
     - Status
   * - ss_3v0_m40c
     - 76.37
     - met
   * - ff_3v0_85c
     - 73.69
     - met
   * - ss_3v0_85c
     - 77.5
     - met
   * - ss_bcs_3v0_m40c
     - 72.68
     - met
   * - ff_wcs_3v6_85c
     - 77.17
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
     - 2.322
     - 2.322
     - 1.721
     - 0.9035
     - 0.6023
     - met
   * - ff_3v0_85c
     - 1.596
     - 1.596
     - 1.287
     - 0.8969
     - 0.5979
     - met
   * - ss_3v0_85c
     - 2.489
     - 2.489
     - 2.036
     - 0.9053
     - 0.6035
     - met
   * - ss_bcs_3v0_m40c
     - 1.518
     - 1.518
     - 1.103
     - 0.8978
     - 0.5985
     - met
   * - ff_wcs_3v6_85c
     - 2.444
     - 2.444
     - 1.976
     - 0.9053
     - 0.6036
     - met
   * - sf_3v0_m40c
     - 1.894
     - 1.894
     - 1.381
     - 0.9
     - 0.6
     - met
   * - sf_3v0_85c
     - 2.018
     - 2.018
     - 1.638
     - 0.9001
     - 0.6001
     - met
   * - fs_3v0_m40c
     - 1.905
     - 1.905
     - 1.395
     - 0.9
     - 0.6
     - met
   * - fs_3v0_85c
     - 2.028
     - 2.028
     - 1.656
     - 0.9001
     - 0.6001
     - met
   * - sf_3v6_m40c
     - 1.891
     - 1.891
     - 1.367
     - 0.9
     - 0.6
     - met
   * - sf_3v6_85c
     - 2.016
     - 2.016
     - 1.626
     - 0.9001
     - 0.6001
     - met
   * - fs_3v6_m40c
     - 1.9
     - 1.9
     - 1.385
     - 0.9
     - 0.6
     - met
   * - fs_3v6_85c
     - 2.026
     - 2.026
     - 1.64
     - 0.9001
     - 0.6001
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
     - 0.3877
     - 1
     - 0
     - 0.3877
     - 1
     - met
   * - ff_3v0_85c
     - -0.3454
     - 1
     - 0
     - -0.3454
     - 1
     - met
   * - ss_3v0_85c
     - 0.5903
     - 1
     - 0
     - 0.5903
     - 1
     - met
   * - ss_bcs_3v0_m40c
     - -0.2466
     - 1
     - 0
     - -0.2466
     - 1
     - met
   * - ff_wcs_3v6_85c
     - 0.593
     - 1
     - 0
     - 0.593
     - 1
     - met
   * - sf_3v0_m40c
     - -0.0031
     - 1
     - 0
     - -0.0031
     - 1
     - met
   * - sf_3v0_85c
     - 0.01162
     - 1
     - 0
     - 0.01162
     - 1
     - met
   * - fs_3v0_m40c
     - -0.00485
     - 1
     - 0
     - -0.00485
     - 1
     - met
   * - fs_3v0_85c
     - 0.0116
     - 1
     - 0
     - 0.0116
     - 1
     - met
   * - sf_3v6_m40c
     - -0.0024
     - 1
     - 0
     - -0.0024
     - 1
     - met
   * - sf_3v6_85c
     - 0.01517
     - 1
     - 0
     - 0.01517
     - 1
     - met
   * - fs_3v6_m40c
     - -0.0038
     - 1
     - 0
     - -0.0038
     - 1
     - met
   * - fs_3v6_85c
     - 0.01573
     - 1
     - 0
     - 0.01573
     - 1
     - met

Open items
----------

Every row is met at every crossing it runs at.
