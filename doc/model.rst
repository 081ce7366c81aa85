Behavioural model
=================

``model/sauref.va`` gives VREF against temperature, supply and range in continuous time, for OpenVAF. ``make model`` compiles it to ``build/model/sauref.osdi``, which a deck loads with ``pre_osdi`` in its control block and instantiates as an N device of model type ``sauref`` (ports ``avdd avss range vref``). Temperature comes from the simulator.

Equations
---------

The core current is the Banba sum of a CTAT and a PTAT part, with Q1's VBE in its usual bandgap form:

.. math::

   V_{BE}(T) = V_{G0} - (V_{G0} - V_{BE0}) \frac{T}{T_0} - X_{TI} V_T \ln\frac{T}{T_0}

   I_{core} = \frac{V_{BE}}{R_1 \rho(T)} + \frac{V_T \ln N}{R_0 \rho(T)}, \qquad \rho(T) = 1 + TC_1 \Delta T + TC_2 \Delta T^2

The iref leg copies the core current with the mirror ratio into the string, so the tap voltage is ``tap * mirror * Icore * rstring * rho``, and rho cancels between R1, R0 and the string. The range pin selects the tap through a smooth step at the level shifter's threshold ``vth``. The buffer adds its offset (linear in temperature) and drives the pin through ``rout``.

The supply gain from avdd to VREF is the DC gain ``psrr06`` or ``psrr09`` times a transfer that rises where the core loop gain falls:

.. math::

   H(s) = H_0 \frac{(1 \pm s/\omega_{p1})(1 \pm s/\omega_{p2})}{1 + s/(Q\omega_L) + s^2/\omega_L^2} \cdot \frac{1}{1 + s/\omega_{tap}} + H_{hf} \frac{s/\omega_{hf}}{1 + s/\omega_{hf}}

Each pole of the loop gain (``fpole1``, the error amplifier's first pole, and ``fpole2``) is a zero of the supply gain, until the loop's crossover ``floop`` with its peaking ``qloop``. The tap filter (``ftap06``, ``ftap09``) then rolls the gain off, and a feed-through of the buffer (``psrrhf06``, ``psrrhf09`` above ``fhf``) sets the floor at tens of MHz. The signs ``sign1`` and ``sign2`` are negative where the zero lies in the right half plane, which the transistors show as a phase lag while the gain rises. The supply term acts on avdd less ``vnom``, the supply of the fit, so the model is linear about that supply.

The model has no noise, no start-up and no range transient beyond the tap filter.

Parameters and their benches
----------------------------

The model bench (``python3 -m measure.model``, bench ``model`` of ``signoff/sauref.toml``) fits every parameter at the corner that it runs at and writes the card to ``sauref_fit.spice`` in its run folder.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Source
     - Fit
   * - ``vg0``, ``vbe0``, ``xti``
     - Q1's VBE (``va``) over -40 to 85 C in the whole chain, extracted core (``benches/model_chain.sp``)
     - linear least squares of the VBE form, T0 = 300.15 K
   * - ``r1``, ``r0``
     - the iref leg's current on an ammeter in the same sweep
     - least squares of ``iref * rho`` on VBE and VT, split with the mirror ratio
   * - ``mirror``
     - iref over the core current read from the buffer's bias leg (times 16/5.5), at the corner's temperature
     - ratio
   * - ``rstring``, ``tc1``, ``tc2``
     - rangenet alone on an ideal current of the chain's iref (``benches/model_blocks.sp``), -40 to 85 C
     - quadratic in temperature
   * - ``tap06``, ``tap09``
     - the same run, vtap over the top of the string
     - ratio at the corner's temperature
   * - ``vth``
     - rangenet with its range pin swept upward from 0 V to vdl
     - half-way point of the tap
   * - ``offset06``, ``offset09`` and their slopes, ``rout``
     - the buffer on each tap, loaded with 100 kOhm and 5 pF, fed with the chain's ibias
     - linear in temperature, output impedance at 10 Hz
   * - ``ftap06``, ``ftap09``
     - AC from the iref current to vtap, buffer attached
     - 3 dB corner
   * - ``psrr06``, ``psrr09``, ``fpole1``, ``sign1``
     - supply rejection of the whole chain, 10 Hz to 100 MHz (``benches/psrr_ac.sp``)
     - gain at 10 Hz; zero from the points 1.25 to 4 times above it, sign from the phase
   * - ``fpole2``, ``sign2``, ``floop``, ``qloop``
     - the same curves, up to three times the tap corner
     - least squares of the log magnitude, both ranges together
   * - ``psrrhf06``, ``psrrhf09``, ``fhf``
     - the same curves, above each tap corner
     - least squares of the complex gain

The area ratio N is the design's 8. The unit counts of R1 and R0 are not assumed: the fitted ``r1`` and ``r0`` stand for them.

Agreement
---------

The bench runs the whole chain on both ranges over -40 to 85 C from a settled power-up, and the model over the same points, and prints the largest difference of VREF (``max_error_mv``, limit 1.5 mV). It also compares the supply rejection at DC and a decade above ``fpole1`` on both ranges (``psrr_gap_db``) and writes both curves to ``psrr_curve.txt`` in its run folder (frequency, transistors on 0.6 V and 0.9 V, model on 0.6 V and 0.9 V, in dB of rejection).

Figures from the model bench in the clean-clone CI run of commit 89bf741 on 2026-12-26, extracted core with startup, rangenet and buffer as schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - max_error_mv
     - psrr_gap_db
     - DC rejection 0.6 V / 0.9 V (dB)
     - fpole1 (Hz)
     - core_ua
   * - tt_3v3_27c
     - 0.508
     - 0.20
     - 78.1 / 74.8
     - 3524
     - 5.34
   * - ss_3v0_m40c
     - 0.488
     - 0.07
     - 79.8 / 76.6
     - 1403
     - 4.92
   * - ff_3v6_85c
     - 0.521
     - 0.21
     - 78.2 / 75.2
     - 10050
     - 5.84

Above the decade point the model follows the transistors within about 4 dB up to 100 MHz at nine points in ten, except near 3 MHz, where the transistors show a notch and the model reads up to 10 dB less rejection.

Supply-noise record
-------------------

``make noise-record`` (run at commit 89bf741 on 2026-12-26 for the figures below) fits the model at tt_3v3_27c through the model bench and then runs ``measure/noise_record.py`` on the model alone: 10 ms of Gaussian supply noise, 10 mV rms with a flat spectrum up to 1 MHz (an ideal low-pass on white noise from seed 1, sampled every 0.25 us and written as a PWL source), on both ranges with the 100 kOhm and 5 pF load. It prints VREF's rms and peak deviation from its mean, and the rms that the model's own AC gain predicts for the same spectrum.

.. list-table::
   :header-rows: 1

   * - Range
     - rms (uV)
     - peak (uV)
     - rms from the AC gain (uV)
   * - 0.6 V
     - 49.8
     - 201
     - 52.4
   * - 0.9 V
     - 56.7
     - 234
     - 59.5

The record reads about 5% below the AC prediction, because the PWL source's linear interpolation attenuates the spectrum towards 1 MHz. The record is model only and runs outside CI.
