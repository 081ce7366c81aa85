Behavioural model
=================

``model/sauref.va`` gives VREF against temperature, supply, range and trim code in continuous time, for OpenVAF. ``make model`` compiles it to ``build/model/sauref.osdi``, which a deck loads with ``pre_osdi`` in its control block and instantiates as an N device of model type ``sauref``. Temperature comes from the simulator.

The ports are the IP's pins without ``vdl``, in this order: ``avdd avss range range12 trim0 trim1 trim2 trim3 trim4 trim5 vref``. The logic pins are read against avss.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
     - Threshold
   * - ``avdd``, ``avss``
     - analog supply and ground
     -
   * - ``range``
     - low selects 0.6 V, high selects 0.9 V, while range12 is low
     - ``vth``
   * - ``range12``
     - high selects 1.2 V, whatever the level of range
     - ``vth12``
   * - ``trim0`` to ``trim5``
     - trim code, two's complement with trim5 the sign
     - ``vtrim``
   * - ``vref``
     - reference output, through ``rout``
     -

Equations
---------

The core current is the Banba sum of a CTAT and a PTAT part, with Q1's VBE in its usual bandgap form:

.. math::

   V_{BE}(T) = V_{G0} - (V_{G0} - V_{BE0}) \frac{T}{T_0} - X_{TI} V_T \ln\frac{T}{T_0}

   I_{core} = \frac{V_{BE}}{R_1 \rho(T)} + \frac{V_T \ln N}{R_0 \rho(T)}, \qquad \rho(T) = 1 + TC_1 \Delta T + TC_2 \Delta T^2

The iref leg copies the core current with the mirror ratio into the string, and the trim adds its share of that current:

.. math::

   I_{string} = m \, I_{core} \, (1 + t(T)), \qquad t(T) = \left( \sum_{k=0}^{4} w_k b_k - w_5 b_5 \right) (1 + TC_w \Delta T)

where m is ``mirror``, w_k is ``weight0`` to ``weight5``, TC_w is ``weighttc`` and b_k is trim pin k judged against ``vtrim``. The weights ``weight0`` to ``weight4`` are the ladder's legs of 1 to 16 LSB, and ``weight5`` is the copy of the 32 LSB leg that trim5 draws out of the string, so the code is two's complement and code 0 adds nothing. The tap voltage is ``tap * Istring * rstring * rho``, and rho cancels between R1, R0 and the string. The tap ratios ``tap06``, ``tap09`` and ``tap12`` are taken against the top of the string, which is the 1.2 V tap.

Every logic pin switches through a smooth step of width ``vwidth``, ``0.5 * (1 + tanh((V - threshold)/vwidth))``, at its own level shifter's threshold. With s the step of range and u the step of range12, each parameter that belongs to a range (the tap ratio, the buffer's offset, the DC supply gain, the feed-through and the tap filter's corner) takes the value

.. math::

   p = (1 - u) \left( p_{06} + (p_{09} - p_{06}) \, s \right) + u \, p_{12}

so range12 high selects the 1.2 V value whatever range is. The buffer adds its offset (linear in temperature) and drives the pin through ``rout``.

The supply gain from avdd to VREF is the DC gain ``psrr06``, ``psrr09`` or ``psrr12`` times a transfer that rises where the core loop gain falls:

.. math::

   H(s) = H_0 \frac{(1 \pm s/\omega_{p1})(1 \pm s/\omega_{p2})}{1 + s/(Q\omega_L) + s^2/\omega_L^2} \cdot \frac{1}{1 + s/\omega_{tap}} + H_{hf} \frac{s/\omega_{hf}}{1 + s/\omega_{hf}}

Each pole of the loop gain (``fpole1``, the error amplifier's first pole, and ``fpole2``) is a zero of the supply gain, until the loop's crossover ``floop`` with its peaking ``qloop``. The tap filter (``ftap06``, ``ftap09``, ``ftap12``) then rolls the gain off, and a feed-through of the buffer (``psrrhf06``, ``psrrhf09``, ``psrrhf12`` above ``fhf``) sets the floor at tens of MHz. The loop terms are shared by the three ranges. The signs ``sign1`` and ``sign2`` are negative where the zero lies in the right half plane, which the transistors show as a phase lag while the gain rises. The supply term acts on avdd less ``vnom``, the supply of the fit, so the model is linear about that supply.

The model has no noise, no start-up and no range transient beyond the tap filter. A trim code takes effect at once, and the supply terms, fitted at code 0, hold at every code.

Parameters and their benches
----------------------------

The model bench (``python3 -m measure.model``, bench ``model`` of ``signoff/sauref.toml``) fits every parameter at the corner that it runs at and writes the card to ``sauref_fit.spice`` in its run folder.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Source
     - Fit
   * - ``vg0``, ``vbe0``, ``xti``
     - Q1's VBE (``va``) over -40 to 85 C in the whole chain on the 0.6 V range at code 0, extracted core (``benches/model_chain.sp``)
     - linear least squares of the VBE form, T0 = 300.15 K
   * - ``r1``, ``r0``
     - the iref leg's current on an ammeter in the same sweep
     - least squares of ``iref * rho`` on VBE and VT, split with the mirror ratio
   * - ``mirror``
     - iref over the core current read from the buffer's bias leg (times 16/5.5), at the corner's temperature
     - ratio
   * - ``rstring``, ``tc1``, ``tc2``
     - rangenet alone on an ideal current of the chain's iref (``benches/model_blocks.sp`` with ``block`` 0), -40 to 85 C
     - quadratic in temperature
   * - ``tap06``, ``tap09``, ``tap12``
     - the same run, one rangenet on each range, vtap over the top of the string
     - ratio at the corner's temperature
   * - ``vth``
     - rangenet with its range pin swept upward from 0 V to vdl, range12 low
     - half-way point of the tap
   * - ``vth12``
     - a second rangenet with range low and its range12 pin swept the same way
     - half-way point of the tap, from 0.6 V to 1.2 V
   * - ``vtrim``
     - one trim pin's level shifter (``trimshift``) in the same sweep
     - half-way point of its output
   * - ``weight0`` to ``weight5``, ``weighttc``
     - the trim alone (``block`` 1) at code 0, with each of trim0 to trim4 high alone and with trim5 high alone, its gate on the chain's ``vg`` and its output into an ammeter at the chain's string top, both following the chain's sweep, -40 to 85 C in steps of 25 C
     - each output less the output at code 0, over the chain's iref at the same temperature, as a line in temperature. The coefficient is shared, the least-squares ratio of the slopes to the weights
   * - ``offset06``, ``offset09``, ``offset12`` and their slopes, ``rout``
     - the buffer on each tap, loaded with 100 kOhm and 5 pF, fed with the chain's ibias
     - linear in temperature, output impedance at 10 Hz averaged over the ranges
   * - ``ftap06``, ``ftap09``, ``ftap12``
     - AC from the iref current to vtap, buffer attached
     - 3 dB corner
   * - ``psrr06``, ``psrr09``, ``psrr12``, ``fpole1``, ``sign1``
     - supply rejection of the whole chain on each range, 10 Hz to 100 MHz (``benches/psrr_ac.sp``)
     - gain at 10 Hz; zero from the points 1.25 to 4 times above it, sign from the phase, ``fpole1`` the geometric mean over the ranges
   * - ``fpole2``, ``sign2``, ``floop``, ``qloop``
     - the same curves, up to three times the highest tap corner
     - least squares of the log magnitude, the three ranges together
   * - ``psrrhf06``, ``psrrhf09``, ``psrrhf12``, ``fhf``
     - the same curves, above each tap corner
     - least squares of the complex gain

The area ratio N is the design's 8. The unit counts of R1 and R0 are not assumed: the fitted ``r1`` and ``r0`` stand for them. Nor are the ladder's binary weights: each leg and the sign copy get their own weight, and the chain's end codes check that the legs add.

The trim's share of iref is fitted over temperature rather than taken at the corner's temperature, because it falls with temperature (``weighttc`` of about -220 ppm/K in the runs below). A share taken at 27 C alone would be 1.5% high at -40 C, or 0.6 mV at code 31 on the 0.9 V range.

Agreement
---------

The bench runs the whole chain over -40 to 85 C from a settled power-up, on each range at code 0 and on the 1.2 V range at codes -32 and 31, each chain in a deck of its own, and the model at the same points. The trim acts at the string top, which every range shares, so the ends of the code are run on one range only. They run on 1.2 V, where VREF and the buffer's input are highest and the buffer has the least headroom. The model's error is nearly the same fraction of VREF on every range, so the 1.2 V chains carry the largest error in millivolts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
     - Row
   * - ``max_error_mv``
     - largest difference of VREF over the five chains
     - ``model_agreement``, at most 1.5 mV
   * - ``modes_error_mv``
     - largest difference over the 1.2 V chain at code 0 and the chains at codes -32 and 31
     - ``model_agreement_modes``, at most 1.5 mV
   * - ``error_code0_mv``, ``error_minus32_mv``, ``error_plus31_mv``
     - largest difference at each code
     -
   * - ``error_low_mv``, ``error_high_mv``, ``error_top_mv``, ``error_top_minus32_mv``, ``error_top_plus31_mv``
     - largest difference of each chain (0.6 V, 0.9 V and 1.2 V at code 0, then 1.2 V at -32 and 31)
     -
   * - ``tap06_ratio``, ``tap09_ratio``, ``tap12_ratio``
     - fitted tap ratios
     - ``model_tap06``, 0.495 to 0.505
   * - ``psrr06_dc_db`` to ``model_psrr12_decade_db``
     - supply rejection of the transistors and of the model on each range, at DC and a decade above ``fpole1``
     -
   * - ``psrr_gap_db``
     - largest difference of those points over every range
     - ``model_psrr_gap``, at most 3 dB
   * - ``range_threshold_v``, ``range12_threshold_v``
     - ``vth`` and ``vth12``
     -

The supply-rejection curves go to ``psrr_curve.txt`` in the run folder (frequency, then the transistors and the model on 0.6 V, 0.9 V and 1.2 V, in dB of rejection).

Figures from the model bench in the clean-clone CI run of commit c5812e8 on 2026-12-26, extracted core with startup, trim, rangenet and buffer as schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - max_error_mv
     - modes_error_mv
     - psrr_gap_db
     - DC rejection 0.6 V / 0.9 V / 1.2 V (dB)
     - fpole1 (Hz)
     - core_ua
   * - tt_3v3_27c
     - 0.759
     - 0.759
     - 1.57
     - 77.7 / 74.5 / 72.2
     - 4171
     - 5.34
   * - ss_3v0_m40c
     - 0.732
     - 0.732
     - 1.13
     - 79.5 / 76.3 / 73.9
     - 1543
     - 4.92
   * - ff_3v6_85c
     - 0.775
     - 0.775
     - 2.83
     - 77.3 / 74.6 / 72.5
     - 14580
     - 5.84

The largest error is on the 1.2 V range at code 31 at every corner. The supply-rejection gap is largest at ff_3v6_85c, where the pole of the filter on the string top lies near the decade point above ``fpole1``, and the model's single pole for the tap reads up to 2.8 dB less rejection there than the transistors.

In the CI run of commit 89bf741, before the third range and the filter on the string top, the model followed the transistors above the decade point within about 4 dB up to 100 MHz at nine points in ten, except near 3 MHz, where the transistors showed a notch and the model read up to 10 dB less rejection. That comparison was not repeated on the present circuits.

The bench also prints the fitted trim at the corner's temperature: the mean step over the code (``trim_step_pct``, the span from -32 to 31 over 63), the change at each end (``trim_plus31_pct``, ``trim_minus32_pct``), ``weighttc`` (``trim_tc_ppm``) and ``vtrim`` (``trim_threshold_v``). The figures below come from ``signoff sim signoff/sauref.toml model --corner CORNER`` at the working tree that added the trim, one corner at a time, with the model set against the schematic blocks (startup, trim, rangenet, buffer) and the extracted core. They are not CI results. At code 0 they equal the CI run's above.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_error_mv
     - error at code 0 / -32 / 31 (mV)
     - trim_step_pct
     - trim_minus32_pct / trim_plus31_pct
     - trim_tc_ppm
     - trim_threshold_v
   * - tt_3v3_27c
     - 0.508
     - 0.508 / 0.301 / 0.383
     - 0.140
     - -4.475 / 4.343
     - -220
     - 0.715
   * - ss_3v0_m40c
     - 0.488
     - 0.488 / 0.288 / 0.369
     - 0.142
     - -4.539 / 4.406
     - -220
     - 0.811
   * - ff_3v6_85c
     - 0.521
     - 0.521 / 0.309 / 0.390
     - 0.138
     - -4.419 / 4.287
     - -219
     - 0.691

In these runs the end codes ran on the 0.6 V range, so their errors are smaller than the 0.9 V range's at code 0. Scaled by the trim, the model's error at either end of the code stays within about 40 uV of its error at code 0 at the same temperature, so the trim adds little to the model's error.

Supply-noise record
-------------------

``make noise-record`` (run at commit 89bf741 on 2026-12-26 for the figures below) fits the model at tt_3v3_27c through the model bench and then runs ``measure/noise_record.py`` on the model alone: 10 ms of Gaussian supply noise, 10 mV rms with a flat spectrum up to 1 MHz (an ideal low-pass on white noise from seed 1, sampled every 0.25 us and written as a PWL source), on each range with the 100 kOhm and 5 pF load. It prints VREF's rms and peak deviation from its mean, and the rms that the model's own AC gain predicts for the same spectrum.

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

The record reads about 5% below the AC prediction, because the PWL source's linear interpolation attenuates the spectrum towards 1 MHz. The record is model only and runs outside CI. It now also runs the 1.2 V range (``vref12_rms_uv`` and the like), which the run above predates.
