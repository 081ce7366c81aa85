Datasheet figures
=================

These figures characterise the whole chain where the specification sets no limit. Every run simulates the drawn core from its extraction (``build/extracted/bgcore_core.spice``), with startup, rangenet and buffer as schematic, at the three locked corners. Each bench powers the chain up in a transient and starts its analysis from the node voltages at the end (``measure.settled``). The noise runs use ngspice's sparse solver, because KLU breaks the noise analysis, so they have a configuration of their own (``datasheet/datasheet.toml``). The regulation runs use KLU (``datasheet/regulation.toml``), as the sign-off does, because under the sparse solver the load bench's operating point fell into the core's zero-current state at ss_3v0_m40c. A run whose core current lies outside 4.4 uA to 6.6 uA is counted as failed.

This file was written by ``make datasheet`` on 2026-12-26, on commit 89bf741, in 17.0 minutes. That target runs ``signoff sim datasheet/datasheet.toml noise -j 2 --samples 0 --out build/datasheet`` and ``signoff sim datasheet/regulation.toml line_regulation load_regulation -j 2 --samples 0 --out build/datasheet`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0 and 0. Min and max are taken over the corners, and the corner of each is given in parentheses.

Every operating point converged from the power-up state without stepping.

Corners
-------

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - avdd (V)
     - Temperature (C)
     - Passives
     - vdl (V)
   * - tt_3v3_27c
     - tt
     - 3.3
     - 27
     - typ
     - 1.20
   * - ss_3v0_m40c
     - ss
     - 3.0
     - -40
     - wcs
     - 1.08
   * - ff_3v6_85c
     - ff
     - 3.6
     - 85
     - bcs
     - 1.32

Output noise
------------

The noise analysis runs from 0.1 Hz to 10 MHz at VREF, loaded with 100 kOhm and 5 pF, on each range. The density at 1 kHz is interpolated on log axes, and the 0.1 Hz to 10 Hz noise is the rms integral of the spectrum over that band. Its peak-to-peak value is 6.6 times the rms, as is usual for gaussian noise. The share of one rppd unit is printed to show that the kit's resistors make noise in this analysis.

.. list-table:: Output noise
   :header-rows: 1

   * - Figure
     - Name
     - Unit
     - Min
     - Typ (tt_3v3_27c)
     - Max
   * - noise density at 1 kHz, 0.6 V range
     - ``range06_nv_1khz``
     - nV/rtHz
     - 443.2 (ss_3v0_m40c)
     - 494.4
     - 532.2 (ff_3v6_85c)
   * - noise density at 1 kHz, 0.9 V range
     - ``range09_nv_1khz``
     - nV/rtHz
     - 661.3 (ss_3v0_m40c)
     - 737.4
     - 793.5 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.6 V range
     - ``range06_uv_rms``
     - uV rms
     - 29.7 (ss_3v0_m40c)
     - 31.65
     - 32.85 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.9 V range
     - ``range09_uv_rms``
     - uV rms
     - 44.19 (ss_3v0_m40c)
     - 47.03
     - 48.75 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.6 V range, 6.6 times rms
     - ``range06_uv_pp``
     - uV p-p
     - 196 (ss_3v0_m40c)
     - 208.9
     - 216.8 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.9 V range, 6.6 times rms
     - ``range09_uv_pp``
     - uV p-p
     - 291.7 (ss_3v0_m40c)
     - 310.4
     - 321.8 (ff_3v6_85c)
   * - share of the rppd unit at the 0.6 V tap at 1 kHz
     - ``range06_rppd_nv_1khz``
     - nV/rtHz
     - 13.09 (ss_3v0_m40c)
     - 14.2
     - 14.78 (ff_3v6_85c)
   * - share of the top rppd unit at 1 kHz, 0.9 V range
     - ``range09_rppd_nv_1khz``
     - nV/rtHz
     - 13.09 (ss_3v0_m40c)
     - 14.2
     - 14.78 (ff_3v6_85c)
   * - core branch current
     - ``core_ua``
     - uA
     - 4.922 (ss_3v0_m40c)
     - 5.342
     - 5.841 (ff_3v6_85c)

Line regulation
---------------

One chain on each range, loaded with 100 kOhm, is powered up at avdd of 3.0 V, and a DC sweep then takes avdd to 3.6 V in 10 mV steps, each starting from the last. The line regulation is the change of VREF from 3.0 V to 3.6 V divided by 0.6 V, and the spread is the largest less the least VREF at 3.0 V, 3.3 V and 3.6 V, which shows a bow that the end points hide.

.. list-table:: Line regulation
   :header-rows: 1

   * - Figure
     - Name
     - Unit
     - Min
     - Typ (tt_3v3_27c)
     - Max
   * - VREF change over avdd from 3.0 V to 3.6 V, 0.6 V range
     - ``range06_uv_per_v``
     - uV/V
     - 120 (ff_3v6_85c)
     - 124.5
     - 124.5 (tt_3v3_27c)
   * - VREF change over avdd from 3.0 V to 3.6 V, 0.9 V range
     - ``range09_uv_per_v``
     - uV/V
     - 171.8 (ff_3v6_85c)
     - 180.6
     - 180.6 (tt_3v3_27c)
   * - VREF spread over avdd of 3.0 V, 3.3 V and 3.6 V, 0.6 V range
     - ``range06_spread_uv``
     - uV
     - 72.01 (ff_3v6_85c)
     - 74.72
     - 74.72 (tt_3v3_27c)
   * - VREF spread over avdd of 3.0 V, 3.3 V and 3.6 V, 0.9 V range
     - ``range09_spread_uv``
     - uV
     - 103 (ff_3v6_85c)
     - 108.4
     - 108.4 (tt_3v3_27c)
   * - least core branch current over the sweep, both chains
     - ``core_least_ua``
     - uA
     - 4.922 (ss_3v0_m40c)
     - 5.341
     - 5.84 (ff_3v6_85c)

Load regulation
---------------

A current sink beside the 100 kOhm load is swept by 10% of the nominal load current either way in a DC sweep, each point starting from the last, one chain at a time. The output resistance is the drop of VREF per uA of added load. The small-signal output impedance at 1 Hz, from an ac current into VREF at the settled point, is given beside it.

.. list-table:: Load regulation
   :header-rows: 1

   * - Figure
     - Name
     - Unit
     - Min
     - Typ (tt_3v3_27c)
     - Max
   * - output impedance at 1 Hz, small signal, 0.6 V range
     - ``range06_zout_ohm``
     - Ohm
     - 0.07199 (ss_3v0_m40c)
     - 0.0836
     - 0.1094 (ff_3v6_85c)
   * - output impedance at 1 Hz, small signal, 0.9 V range
     - ``range09_zout_ohm``
     - Ohm
     - 0.05606 (ss_3v0_m40c)
     - 0.05989
     - 0.06835 (ff_3v6_85c)
   * - output resistance, load 6 uA plus and minus 0.6 uA, 0.6 V range
     - ``range06_rout_ohm``
     - Ohm (uV/uA)
     - 0.06734 (ss_3v0_m40c)
     - 0.08719
     - 0.1093 (ff_3v6_85c)
   * - output resistance, load 9 uA plus and minus 0.9 uA, 0.9 V range
     - ``range09_rout_ohm``
     - Ohm (uV/uA)
     - 0.05201 (ss_3v0_m40c)
     - 0.06423
     - 0.06646 (ff_3v6_85c)
   * - VREF change over the 1.2 uA step, 0.6 V range
     - ``range06_change_uv``
     - uV
     - -0.1311 (ff_3v6_85c)
     - -0.1046
     - -0.08081 (ss_3v0_m40c)
   * - VREF change over the 1.8 uA step, 0.9 V range
     - ``range09_change_uv``
     - uV
     - -0.1196 (ff_3v6_85c)
     - -0.1156
     - -0.09362 (ss_3v0_m40c)
   * - core branch current
     - ``core_ua``
     - uA
     - 4.922 (ss_3v0_m40c)
     - 5.342
     - 5.841 (ff_3v6_85c)

Area
----

The bounding box of the top cell ``bgcore`` in ``build/gds/bgcore.gds``, as drawn by ``make layout``.

.. list-table:: Area of the drawn core
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - width
     - 421.2
     - um
   * - height
     - 447.8
     - um
   * - area
     - 1.886e+05
     - um2
