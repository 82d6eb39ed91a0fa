Behavioural model
=================

The model in ``model/`` is Python and gives the event rate of the converter from a handful of parameters, each taken from transistor runs at the corner in question. It stands in for the transistors where a record would be too long for CI (the six-decade sweep and the rebuilt exponential), and with the controller's rules (``model/rules.py``, ``model/autorange.py``) it gives the range hysteresis.

Equations
---------

In range 1 the input charges C1 directly, and an event follows each crossing after the break delay:

.. code-block:: text

   f1 = 1 / (Q1 / (I + Ileak) + tbreak)        Q1 = C1 x 1 V + qinj1

Ileak is signed, positive when it adds to the input. In range 2 the mirror passes I / k(I) to C2, and S sits Iout / Gm1 below VREFL while the OTA sources the mirror output:

.. code-block:: text

   f2 = 1 / (Q2 k(I) / I + tbreak)             Q2 = C2 (1 V + Iout / Gm1) + qinj2,   Iout = I / k(I)

k(I) is a table over current, interpolated in log current and held at its end values. The load term of the OTA output current is left out. A reading taken from the OUT ramp instead of from periods is lower by (1 + Cs / C1) / A0, and only ramp readings carry that term (``converter.ramp_rate``).

Jitter is an estimate. The OTA's input-referred noise from a .noise run, integrated from 100 Hz to 1 MHz, is multiplied by the noise gain at OUT (1 + Cs / C1 in range 1, 1 in range 2, where the sensor is not on S) and divided by the ramp slope at the crossing. ngspice has no periodic noise analysis, so the sampled noise of the switches is not in it, and the band is not the loop's own.

Parameters
----------

A parameter record (``model/params.py``) is saved and loaded as JSON. Loading fails on a missing file, a file that is not JSON, a missing or unknown parameter, or a value that is not a finite number of the right sign. ``Params.nominal()`` holds the values of the architecture (C1 = 100 fF, C2 = 1 pF, k = 10, tbreak = 8 ns, Gm1 = 150 uS, qinj = 0, Ileak = 0, A0 = 1e4, Cs = 10 pF).

The model bench (``bench/model_bench.py``) extracts every parameter at its corner from two ngspice runs of its own. Both include the corner's header and the bench's cell netlist from signoff, so core1 is its extraction and every other leaf is its schematic. The levels above the leaves come from ``spice/`` and the converter fixture is ``bench/fixture_common.spice``, which the plain converter decks share.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - How
   * - k(I)
     - block run (``bench/model_blocks.sp``)
     - mirror alone, operating point at twelve currents from 50 nA to 10 uA, output held at 1.0 V and the compensation unit at 2.0 V
   * - Gm1, A0
     - block run
     - OTA on its own bias, output held at 1.5 V through 1 MOhm, AC at 1 Hz from the input and from the hold source
   * - noise
     - block run
     - .noise of the same OTA, input-referred, 100 Hz to 1 MHz, without KLU
   * - C1, C2
     - block run
     - one cap_cmim unit and ten of them at 1 MHz
   * - tbreak
     - converter segments (``bench/model_conv.sp``)
     - OUT crossing the threshold (VREFL in range 1, vth in range 2) to the S-side swap gate at VDD/2, mean of both ranges' charge events
   * - qinj1
     - converter segments
     - (I + Ileak) (T - tbreak) - C1 x 1 V over one period at 50 nA
   * - qinj2
     - converter segments
     - I / k(I) (T - tbreak) - C2 (1 V + Iout / Gm1) over one period at 1 uA
   * - Ileak
     - converter segments
     - OUT slope at zero input in range 1, over 17 us from 8 us after the step, times C1, finite gain taken out
   * - Cs
     - none
     - the bench's sensor, 10 pF

qinj therefore holds everything that an event carries beyond C x 1 V: the switches' injection, charge sharing and the drops of the references.

Model bench
-----------

The converter segments run the whole converter from reset with the range forced and the clock stopped, range 1 first and then range 2 after a reset pulse, in which the current and FRANGE change. Inside a range the current steps with no reset. Each compared point is read from the two periods after the first event that follows its start (one discarded event and two measured ones). The start is the release or the step itself in range 1 (1 us after a step), and in range 2 lies 2 or 3 us after a step and 5 us after the release, because the regulated common gate moves after every step. The five points (80 nA, 30 nA, 2 uA, 3 uA, 10 uA) are not the currents at which the charge per event was taken (50 nA and 1 uA). ``err_pct`` is the worst |model rate / transistor rate - 1| over the five (row model_agreement).

Results of ``signoff sim signoff/orcif.toml model --corner CORNER`` (dev runs on 2026-12-23, commit c276332; schematic leaves and extracted core1):

.. list-table::
   :header-rows: 1

   * - Corner
     - 80 nA
     - 30 nA
     - 2 uA
     - 3 uA
     - 10 uA
     - err_pct
   * - tt
     - -0.60%
     - -0.08%
     - +0.24%
     - +0.21%
     - -0.03%
     - 0.60
   * - ss_hot
     - -0.81%
     - -0.06%
     - -0.10%
     - +0.39%
     - -0.29%
     - 0.81
   * - ss_cold
     - -0.54%
     - -0.04%
     - -0.16%
     - +0.01%
     - -0.70%
     - 0.70
   * - ff_hot
     - -0.71%
     - -0.31%
     - +0.27%
     - +0.43%
     - +0.53%
     - 0.71

The parameters of the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - C1 (fF)
     - 99.96
     - 109.85
     - 109.80
     - 90.12
   * - C2 (pF)
     - 0.9996
     - 1.0985
     - 1.0980
     - 0.9012
   * - qinj1 (fC)
     - +0.86
     - +0.97
     - +0.85
     - +0.92
   * - qinj2 (fC)
     - -3.89
     - -7.07
     - -2.26
     - -6.21
   * - tbreak (ns)
     - 8.34
     - 8.45
     - 11.32
     - 3.73
   * - Gm1 (uS)
     - 203.9
     - 168.2
     - 180.3
     - 228.3
   * - A0
     - 11,938
     - 10,306
     - 12,792
     - 11,164
   * - Ileak (pA)
     - +0.009
     - -0.494
     - +0.013
     - -0.493
   * - k at 64 nA, 1 uA, 10 uA
     - 9.981, 9.986, 9.994
     - 9.984, 9.989, 9.995
     - 9.980, 9.986, 9.996
     - 9.980, 9.986, 9.993
   * - OTA input noise, 100 Hz to 1 MHz (uV rms)
     - 34.5
     - 43.3
     - 30.9
     - 37.8
   * - jitter estimate of one crossing at 10 nA, range 1 (ns)
     - 34.9
     - 43.8
     - 31.2
     - 38.2
   * - jitter estimate of one crossing at 1 uA, range 2 (ns)
     - 0.34
     - 0.48
     - 0.34
     - 0.34

The break delay differs between the ranges, and the model takes the mean. At tt it is 9.2 ns in range 1 and 7.1 ns in range 2, and at ff_hot 7.3 ns and 0.5 ns (hyst bench runs below). At ff_hot the range-2 difference of 6.8 ns at 0.1 V/us amounts to 0.7 mV of trip point against vth, which the model carries in tbreak and qinj2. At 10 uA the difference is worth about 0.3% of the rate, well inside the row.

Hysteresis bench
----------------

The hyst bench (``bench/hyst_bench.py``) runs its own block run and two converter segments at the corner: one period at 80 nA in range 1 after the first release, and one period at 1 uA in range 2 from the first event at least 5 us after the second release. These give C1, C2, tbreak, qinj1 and qinj2 as in the model bench, and the mirror run gives k(I), so a wrong mirror ratio reaches the figures. Ileak is left at 0.

The model then runs the controller's rules in closed loop at four clock phases (0, 62.5, 125 and 187.5 ns). The up-switch current is found by bisection as the least steady current that leaves range 1 within eight events, and the down-switch current as the greatest that leaves range 2 within three events, range 2 being entered by FORCE for eight clocks. ``hyst_pct`` is printed twice, for the narrowest band ((lowest up - highest down) / lowest up) and the widest (row hysteresis). ``changes_inside`` counts the range changes over 100 events at 0.95 times the lowest up-switch current from range 1 and at 1.05 times the highest down-switch current from range 2, at every phase (row steady_range).

Results of ``signoff sim signoff/orcif.toml hyst --corner CORNER`` (dev runs on 2026-12-23, commit c276332; model with gains from the schematic leaves and extracted core1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Up-switch (nA)
     - Down-switch (nA)
     - hyst_pct
     - changes_inside
   * - tt
     - 76.96 to 77.92
     - 63.66 to 63.68
     - 17.26 to 18.31
     - 0
   * - ss_hot
     - 84.14 to 84.45
     - 69.80 to 69.82
     - 17.02 to 17.34
     - 0
   * - ss_cold
     - 84.78 to 85.84
     - 70.24 to 70.26
     - 17.12 to 18.17
     - 0
   * - ff_hot
     - 69.11 to 70.59
     - 57.23 to 57.24
     - 17.17 to 18.92
     - 0

The up-switch current is Q1 over a period of about 5.25 clocks rather than 5 (77 nA rather than 80 nA at tt), because the controller counts the four periods on the synchronised event count, to within one clock. Both thresholds follow the capacitor corners.

The planted fault ``tests/faults/mirror_fifth_output.patch`` draws the mirror's output bus one unit wide (five output units, a ratio of 8). In a copy of the project with the patch applied and rebuilt by ``make netlist``, the hyst bench at tt read k = 8.10 at 64 nA from its mirror run, a down-switch at 51.3 nA and hyst_pct of 33.34 to 34.18%, outside the 10 to 30% of the row (``signoff sim signoff/orcif.toml hyst --corner tt``, dev run on 2026-12-23, commit c276332 with the patch). changes_inside stayed 0. signoff's own fault run, which reruns the row at every corner, was not made.

Sweep and rebuilt exponential
-----------------------------

``make sweep`` and ``make rebuild`` run the model with one parameter record from the model bench at tt, outside CI. Both start from reset with the clock running (first edge at 100 ns) and the controller's rules, and both count the charge lost at each range change. Readings are scaled by a one-point gain fit in each range (10 nA in range 1 and 1 uA in range 2), as a host would.

The sweep takes 21 currents, four a decade from 100 pA to 10 uA, and reads each from the last eight periods after the controller has settled. Results of ``make sweep MODEL_PARAMS=build/dev_model_tt/spec/model/tt/params.json`` on 2026-12-23 (commit c276332, with the parameter record of the model bench's tt run in the table above). They come from the model:

.. list-table::
   :header-rows: 1

   * - Current
     - Range
     - Reading after the fit
     - Range changes
     - Charge lost
     - Jitter estimate (share of a period)
   * - 100 pA to 5.6 nA (8 points)
     - 1
     - +0.090% to +0.036%
     - 0
     - 0
     - 0.35%
   * - 10 nA (fit)
     - 1
     - 0.000%
     - 0
     - 0
     - 0.35%
   * - 17.8 nA, 31.6 nA, 56.2 nA
     - 1
     - -0.064%, -0.179%, -0.381%
     - 0
     - 0
     - 0.34%
   * - 100 nA to 562 nA (4 points)
     - 2
     - +0.166% to +0.073%
     - 1 (up)
     - 19 to 56 fC
     - 0.003%
   * - 1 uA (fit)
     - 2
     - 0.000%
     - 1 (up)
     - 8 fC
     - 0.003%
   * - 1.78 uA, 3.16 uA, 5.62 uA, 10 uA
     - 2
     - -0.120%, -0.323%, -0.668%, -1.262%
     - 1 (up)
     - 44 to 101 fC
     - 0.003%

The worst reading is -1.26% at 10 uA, where the break delay and the OTA lag lengthen each period. The up-switch loses at most one range-1 event (100 fC, 0.01 of a range-2 event). The range-1 jitter estimate is large because the OTA's noise reaches OUT with the noise gain of the 10 pF sensor over 100 fF, integrated up to 1 MHz, and it is averaged over many periods by any reading. An earlier ``make sweep`` on the parameters of commit 7fb0e0b (before the segments were lengthened) gave the same table to within 0.03 points.

``make rebuild`` feeds 5 uA x exp(-t / 200 us) for 1.6 ms from reset, through both ranges, and rebuilds the current as a host would from EVT and RANGE: it counts the events of one range until they span at least 50 us, scales the count by that range's fitted charge per event, and drops a span that holds a range change. Each reading is compared with the exact mean of the input over its span. Result on 2026-12-23 (commit c276332, the same parameters, from the model): 154 events, an up-switch at 1.85 us and a down-switch at 1025.85 us (7.05 pC of input charge lost there), 14 readings in range 2 and 9 in range 1, rebuild error at most 0.74% (0.74% in range 2, 0.60% in range 1). The clock's quantization of the event times accounts for up to 0.5% of it (250 ns in a span of 50 us).

CPU time
--------

CPU seconds of ngspice in the runs above, blocks run and converter segments, single-threaded while other runs shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - model
     - 8 + 479
     - 8 + 423
     - 16 + 495
     - 7 + 469
   * - hyst
     - 11 + 157
     - 8 + 117
     - 15 + 147
     - 7 + 144
   * - hyst with the mirror fault
     - 6 + 143
     -
     -
     -

Both exceed their aims (200 s and 80 s at tt). Every event costs about a thousand accepted time points at the charge tolerance of 1 fC that the converter decks need, so the model bench's 25 to 31 events and the start of the bias (about 2,700 points) set its cost, and the hyst bench's cost is set by its four or five events and the same start. The maximum step is 200 ns, as in the conv bench; the note CI budget has the comparison with 20 ns.
