Crossings
=========

The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones with fast passives at the high supply and hot. The specification's ranges also allow the crossings below, where a block can stop working although every locked corner passes. Each block's shortest bench is run once at each crossing, outside CI, and held to every locked and project row on its figures. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached 3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, supply and passives.

The figures below come from the extracted netlist of bgcore and from the schematics of startup, rangenet and buffer. The cells, benches and solver options (``method=gear reltol=1e-4 klu``) are those of the sign-off configuration, which is checked before the run. This file was written by ``make crossings`` on 2026-12-26, on commit 89bf741, in 16.2 minutes. That target runs ``signoff sim crossings/crossings.toml startup drift buffer_loop range_step powerup -j 2 --samples 0 --out build/crossings`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0.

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
     - 18.27
     - 0.4119
     - 2.673e-05
     - 17.97
     - 18.27
     - met
   * - ff_3v0_85c
     - 19.1
     - 0.2767
     - 3.608e-06
     - 18.89
     - 19.1
     - met
   * - ss_3v0_85c
     - 24.81
     - 0.6442
     - 0.0004994
     - 24.51
     - 24.81
     - met
   * - ss_bcs_3v0_m40c
     - 14.83
     - 0.2199
     - -2.766e-07
     - 14.63
     - 14.83
     - met
   * - ff_wcs_3v6_85c
     - 20.96
     - 0.6751
     - 8.522e-05
     - 20.66
     - 20.96
     - met
   * - ff_3v0_m40c
     - 13.74
     - 0.216
     - 5.028e-06
     - 13.54
     - 13.74
     - met
   * - ff_3v6_m40c
     - 12.29
     - 0.2094
     - -6.153e-07
     - 12.09
     - 12.29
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
     - 19.2
     - 0.6025
     - 0.6039
     - 4.824
     - met
   * - ff_3v0_85c
     - 10.08
     - 0.5987
     - 0.5983
     - 5.84
     - met
   * - ss_3v0_85c
     - 19.2
     - 0.6025
     - 0.6039
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 10.12
     - 0.5987
     - 0.5983
     - 5.839
     - met
   * - ff_wcs_3v6_85c
     - 19.7
     - 0.6026
     - 0.604
     - 4.826
     - met
   * - ff_3v0_m40c
     - 10.08
     - 0.5987
     - 0.5983
     - 5.84
     - met
   * - ff_3v6_m40c
     - 9.852
     - 0.5988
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
     - 77.17
     - 4.922
     - met
   * - ff_3v0_85c
     - 74.6
     - 5.84
     - met
   * - ss_3v0_85c
     - 78.27
     - 4.824
     - met
   * - ss_bcs_3v0_m40c
     - 73.58
     - 5.974
     - met
   * - ff_wcs_3v6_85c
     - 78
     - 4.826
     - met
   * - ff_3v0_m40c
     - 73.27
     - 5.975
     - met
   * - ff_3v6_m40c
     - 73.25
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
     - 3.103
     - 3.103
     - 2.279
     - 0.9037
     - 0.6025
     - met
   * - ff_3v0_85c
     - 2.136
     - 2.136
     - 1.617
     - 0.8975
     - 0.5983
     - met
   * - ss_3v0_85c
     - 3.27
     - 3.27
     - 2.513
     - 0.9058
     - 0.6039
     - met
   * - ss_bcs_3v0_m40c
     - 2.066
     - 2.066
     - 1.5
     - 0.898
     - 0.5987
     - met
   * - ff_wcs_3v6_85c
     - 3.222
     - 3.222
     - 2.456
     - 0.9061
     - 0.604
     - met
   * - ff_3v0_m40c
     - 2.057
     - 2.057
     - 1.486
     - 0.8981
     - 0.5987
     - met
   * - ff_3v6_m40c
     - 2.059
     - 2.059
     - 1.481
     - 0.8981
     - 0.5988
     - met
   * - sf_3v0_m40c
     - 2.552
     - 2.552
     - 1.861
     - 0.9002
     - 0.6001
     - met
   * - sf_3v0_85c
     - 2.664
     - 2.664
     - 2.035
     - 0.9007
     - 0.6005
     - met
   * - fs_3v0_m40c
     - 2.558
     - 2.558
     - 1.87
     - 0.9002
     - 0.6001
     - met
   * - fs_3v0_85c
     - 2.671
     - 2.671
     - 2.045
     - 0.9006
     - 0.6004
     - met
   * - sf_3v6_m40c
     - 2.545
     - 2.545
     - 1.848
     - 0.9003
     - 0.6002
     - met
   * - sf_3v6_85c
     - 2.654
     - 2.654
     - 2.025
     - 0.9008
     - 0.6005
     - met
   * - fs_3v6_m40c
     - 2.556
     - 2.556
     - 1.867
     - 0.9003
     - 0.6002
     - met
   * - fs_3v6_85c
     - 2.666
     - 2.666
     - 2.041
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
     - -0.2758
     - 1
     - 0
     - -0.2758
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
     - 0.6753
     - 1
     - 0
     - 0.6753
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
     - 0.07428
     - 1
     - 0
     - 0.07428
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
     - 0.07148
     - 1
     - 0
     - 0.07148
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
     - 0.0898
     - 1
     - 0
     - 0.0898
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
     - 0.08602
     - 1
     - 0
     - 0.08602
     - 1
     - met

Open items
----------

Every row is met at every crossing it runs at.
