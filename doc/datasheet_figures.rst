Datasheet figures
=================

These figures characterise the whole chain where the specification sets no limit. Every run simulates the drawn core from its extraction (``build/extracted/bgcore_core.spice``), with startup, rangenet and buffer as schematic, at the three locked corners. Each bench powers the chain up in a transient and starts its analysis from the node voltages at the end (``measure.settled``). The noise runs use ngspice's sparse solver, because KLU breaks the noise analysis, so they have a configuration of their own (``datasheet/datasheet.toml``). The regulation runs use KLU (``datasheet/regulation.toml``), as the sign-off does, because under the sparse solver the load bench's operating point fell into the core's zero-current state at ss_3v0_m40c. A run whose core current lies outside 4.4 uA to 6.6 uA is counted as failed.

This file was written by ``make datasheet`` on 2026-12-25, on commit 1910877, in 29.9 minutes. That target runs ``signoff sim datasheet/datasheet.toml noise -j 2 --samples 0 --out build/datasheet`` and ``signoff sim datasheet/regulation.toml line_regulation load_regulation -j 2 --samples 0 --out build/datasheet`` and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code 0 and 0. Min and max are taken over the corners, and the corner of each is given in parentheses.

The operating point needed gmin or source stepping, or ngspice's transient op, in line_regulation at ff_3v6_85c, load_regulation at ff_3v6_85c. The core current beside those figures shows whether the chain came up.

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
     - 412.2 (ss_3v0_m40c)
     - 469.6
     - 512.5 (ff_3v6_85c)
   * - noise density at 1 kHz, 0.9 V range
     - ``range09_nv_1khz``
     - nV/rtHz
     - 614.5 (ss_3v0_m40c)
     - 699.9
     - 763.8 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.6 V range
     - ``range06_uv_rms``
     - uV rms
     - 30.62 (ss_3v0_m40c)
     - 32.98
     - 34.59 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.9 V range
     - ``range09_uv_rms``
     - uV rms
     - 45.58 (ss_3v0_m40c)
     - 49.03
     - 51.38 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.6 V range, 6.6 times rms
     - ``range06_uv_pp``
     - uV p-p
     - 202.1 (ss_3v0_m40c)
     - 217.6
     - 228.3 (ff_3v6_85c)
   * - 0.1 Hz to 10 Hz noise, 0.9 V range, 6.6 times rms
     - ``range09_uv_pp``
     - uV p-p
     - 300.8 (ss_3v0_m40c)
     - 323.6
     - 339.1 (ff_3v6_85c)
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
     - 4.921 (ss_3v0_m40c)
     - 5.34
     - 5.837 (ff_3v6_85c)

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
     - -25.7 (ff_3v6_85c)
     - 2.364
     - 30.14 (ss_3v0_m40c)
   * - VREF change over avdd from 3.0 V to 3.6 V, 0.9 V range
     - ``range09_uv_per_v``
     - uV/V
     - -46.84 (ff_3v6_85c)
     - -2.666
     - 39.63 (ss_3v0_m40c)
   * - VREF spread over avdd of 3.0 V, 3.3 V and 3.6 V, 0.6 V range
     - ``range06_spread_uv``
     - uV
     - 25.79 (ss_3v0_m40c)
     - 25.89
     - 38.76 (ff_3v6_85c)
   * - VREF spread over avdd of 3.0 V, 3.3 V and 3.6 V, 0.9 V range
     - ``range09_spread_uv``
     - uV
     - 37.32 (ss_3v0_m40c)
     - 38.89
     - 60.93 (ff_3v6_85c)
   * - least core branch current over the sweep, both chains
     - ``core_least_ua``
     - uA
     - 4.921 (ss_3v0_m40c)
     - 5.34
     - 5.837 (ff_3v6_85c)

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
     - 0.072 (ss_3v0_m40c)
     - 0.08363
     - 0.1095 (ff_3v6_85c)
   * - output impedance at 1 Hz, small signal, 0.9 V range
     - ``range09_zout_ohm``
     - Ohm
     - 0.05607 (ss_3v0_m40c)
     - 0.05991
     - 0.0684 (ff_3v6_85c)
   * - output resistance, load 6 uA plus and minus 0.6 uA, 0.6 V range
     - ``range06_rout_ohm``
     - Ohm (uV/uA)
     - 0.06921 (ss_3v0_m40c)
     - 0.08214
     - 0.1119 (ff_3v6_85c)
   * - output resistance, load 9 uA plus and minus 0.9 uA, 0.9 V range
     - ``range09_rout_ohm``
     - Ohm (uV/uA)
     - 0.0492 (ss_3v0_m40c)
     - 0.06295
     - 0.07058 (ff_3v6_85c)
   * - VREF change over the 1.2 uA step, 0.6 V range
     - ``range06_change_uv``
     - uV
     - -0.1343 (ff_3v6_85c)
     - -0.09857
     - -0.08306 (ss_3v0_m40c)
   * - VREF change over the 1.8 uA step, 0.9 V range
     - ``range09_change_uv``
     - uV
     - -0.127 (ff_3v6_85c)
     - -0.1133
     - -0.08856 (ss_3v0_m40c)
   * - core branch current
     - ``core_ua``
     - uA
     - 4.921 (ss_3v0_m40c)
     - 5.34
     - 5.837 (ff_3v6_85c)

Area
----

The bounding box of the top cell ``bgcore`` in ``build/gds/bgcore.gds``, as drawn by ``make layout``.

.. list-table:: Area of the drawn core
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - width
     - 360.7
     - um
   * - height
     - 339.5
     - um
   * - area
     - 1.224e+05
     - um2
