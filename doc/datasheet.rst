lfwake 125 kHz wake-up receiver
===============================

lfwake wakes a wearable patch chip when a reader comes near. It listens to the 125 kHz field of
the reader through an external parallel LC tank, slices its on-off keying into data, and drives
the data on the ``wake`` pin. It works from a weak field of 0.3 V carrier peak at the pin to a
reader against the skin at 0.8 V, and draws about 0.42 uA from a 1.8 V supply. It is built on
SKY130 and takes one trim at 27 C, which you run on the tester through its pins.

The carrier reaches a MOS envelope detector, whose output is cleaned by a second-order gm-C
low-pass of wide-linear-range subthreshold OTAs with a 4 kHz corner. A hysteresis comparator
slices the filtered envelope against a threshold that a replica of the detector takes from
``vcm``, so the threshold follows the detector over process, supply and temperature. A PTAT
beta-multiplier reference biases every block, so gm/C and with it the filter corner stay nearly
flat over temperature. A 5-bit current DAC on static pins sets the filter bias.

::

             tank to vcm
   rfin ──► envelope_detector ──env──► gmc_lowpass ──filt──► hysteresis_comparator ──► wake
   vcm  ──►   (replica on vcm) ──thr────────────────────────────────▲
                                            ▲ ibias
   ptat_reference ──iref_dac──► trim_dac ───┘  (trim4..trim0, static pins)
         ├──────────iref_det──► envelope_detector
         └──────────iref_cmp──► hysteresis_comparator

The receiver holds no logic. Its trim pins are static, so it needs no clock, register or reset.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
   * - ``vss``
     - ground
     -
   * - ``rfin``
     - analog in
     - Hot end of the LC tank. Only MOS gates connect to it.
   * - ``vcm``
     - analog in
     - Cold end of the tank, biased at vdd/2 by the board. The detector's replica reads its level.
   * - ``trim4`` to ``trim0``
     - digital in, static
     - Filter trim code, ``trim4`` the MSB. Tie each pin to ``vdd`` or ``vss``.
   * - ``wake``
     - digital out
     - High while the reader's carrier is on, after the delays given below. Drives up to 10 pF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Ambient temperature
     - 0
     - 27
     - 70
     - C
   * - Carrier frequency (tank tuned to it)
     -
     - 125
     -
     - kHz
   * - Carrier peak at ``rfin`` against ``vcm`` while keyed on
     - 0.3
     -
     - 0.8
     - V
   * - Largest carrier peak at ``rfin`` that was run (decode bench)
     -
     -
     - 1.5
     - V
   * - Carrier peak at ``rfin`` while keyed off
     -
     -
     - 50
     - mV
   * - Data rate, 100 % OOK
     -
     - 2
     -
     - kb/s
   * - Time constant of the board's ``vcm`` bias
     -
     -
     - 0.1
     - ms
   * - Load on ``wake``
     -
     -
     - 10
     - pF

The tank used for every figure here is a 2 mH coil of Q 20 with an 810 pF tuning capacitor
(125.0 kHz), driven by the reader's field and returned to ``vcm``, which the board biases at
vdd/2 through 1 kohm into 100 nF.

Electrical characteristics
--------------------------

The table gives each figure at the three corners below, with its least, typical and greatest
value and the corner or condition where it comes nearest to its limit. Every figure comes from
``signoff run signoff/lfwake.toml`` (``make datasheet`` runs it into ``build/datasheet/signoff``).
The four analog blocks other than the OTA are simulated from their schematics with estimated
wire loads, and the OTA from its extracted layout (capacitance only). The model row compares the
Verilog-A model with those transistors.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 48

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 70 C
     - low

.. begin generated characteristics (scripts/datasheet.py writes this part, do not edit it)

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 14 20

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Worst at, source
   * - Supply current at 1.8 V, 27 C, transistors
     - 0.4182
     - 0.4182
     - 0.4182
     - uA
     - at most 2.2
     - tt, extracted OTA
   * - Supply current at 1.8 V, 27 C (stretch)
     - 0.4182
     - 0.4182
     - 0.4182
     - uA
     - at most 1 (stretch)
     - tt, extracted OTA
   * - Filter -3 dB corner, trimmed at 27 C and held over 0 to 70 C and supply, extracted OTA
     - 3.798
     - 3.798 to 4.058
     - 4.169
     - kHz
     - at least 3.6, at most 4.4
     - tt temp=0 vdd=1.62, extracted OTA
   * - Filter THD at 0.8 Vpp single-ended, 500 Hz, trimmed
     - -51.85
     - -50.5
     - -49.48
     - dB
     - at most -36
     - slow_cold, extracted OTA
   * - Filter THD at 0.8 Vpp, 500 Hz (stretch)
     - -51.85
     - -50.5
     - -49.48
     - dB
     - at most -42 (stretch)
     - slow_cold, extracted OTA
   * - 8-bit pattern at 2 kb/s after 1 ms, 0.3 and 0.8 V carrier peak, typical
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - tt carrier=0.3, extracted OTA
   * - 8-bit pattern at 2 kb/s after 1 ms, 0.3 and 0.8 V carrier peak, every corner
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - tt carrier=0.3, extracted OTA
   * - Detection threshold referred to carrier peak, untrimmed, mismatch sigma
     - 13.28
     - 13.28
     - 13.28
     - mV
     - at most 30
     - tt, sigma of 30 samples, extracted OTA
   * - Reference at 90% of final current, counted from the start of a 100 us supply ramp
     - 46.14
     - 55.12
     - 64.1
     - us
     - at most 200
     - slow_cold, extracted OTA
   * - Filter small-step overshoot (loop stability)
     - 5.565
     - 6.092
     - 6.571
     - %
     - at most 10
     - fast_hot, extracted OTA
   * - Trim DAC smallest code step, every corner with mismatch
     - 0.8066
     - 0.8232 to 0.9778
     - 0.9816
     - LSB
     - at least 0
     - slow_cold sample 4, extracted OTA
   * - Verilog-A model against transistors on the filter corner
     - 0.757
     - 0.757
     - 1.267
     - %
     - at most 5
     - slow_cold, model against extracted OTA
   * - Time left before the 375 us bit sample by the latest edge of wake, at the trimmed code
     - 98.16
     - 129.4 to 191.4
     - 212.2
     - us
     - at least 75 (stretch)
     - slow_cold carrier=0.8, extracted OTA
   * - Rise delay of wake through the Verilog-A model, at the trimmed code
     - 139.8
     - 140.5
     - 144.4
     - us
     - at most 300 (stretch)
     - fast_hot, model
   * - Fall delay of wake through the Verilog-A model, at the trimmed code
     - 214
     - 247.7
     - 283.6
     - us
     - at most 300 (stretch)
     - slow_cold, model
   * - Rise delay of wake at the trimmed code, transistors
     - 84.24
     - 86.24 to 136.8
     - 141.4
     - us
     - at most 300 (stretch)
     - fast_hot carrier=0.3, extracted OTA
   * - Fall delay of wake at the trimmed code, transistors
     - 162.8
     - 183.6 to 245.6
     - 276.8
     - us
     - at most 300 (stretch)
     - slow_cold carrier=0.8, extracted OTA
   * - 8-bit pattern at 2 kb/s through the Verilog-A model, 0.3 and 0.8 V carrier peak
     - 0
     - 0
     - 0
     - bits
     - at most 0 (stretch)
     - tt, model
   * - Code found through rfin and wake against the AC search's code, at 27 C and 1.8 V
     - 0
     - 0
     - 1
     - codes
     - at most 0 (stretch)
     - slow_cold, extracted OTA
   * - Lowest filter corner at the pin code, held over 0 to 70 C and 1.62 to 1.98 V
     - 3.758
     - 3.798
     - 3.998
     - kHz
     - at least 3.6 (stretch)
     - fast_hot, extracted OTA
   * - Highest filter corner at the pin code, held over 0 to 70 C and 1.62 to 1.98 V
     - 3.979
     - 4.058
     - 4.237
     - kHz
     - at most 4.4 (stretch)
     - slow_cold, extracted OTA

.. end generated characteristics

The figures below are not rows of the sign-off. They span the three corners and eight crossings
of process, supply, temperature and passives that ``make crossings`` runs
(``signoff run verify/crossings.toml --only spec``, extracted OTA, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
   * - Carrier peak at ``rfin`` that raises ``wake``
     - 153.5
     - 169.1
     - 193.4
     - mV
   * - Carrier peak at ``rfin`` that releases ``wake``
     - 57.3
     - 68.8
     - 85.2
     - mV
   * - Supply current, the larger of idle and receiving a 0.8 V bit
     - 0.343
     - 0.418
     - 0.541
     - uA
   * - Filter corner at code 16, before trim
     - 3.59
     - 4.58
     - 5.46
     - kHz
   * - Trimmed code
     - 4
     - 11
     - 20
     -
   * - Envelope droop after the carrier stops
     - 6.16
     - 6.98
     - 7.73
     - mV/us
   * - ``wake`` 10 to 90 % edge into 10 pF
     - 0.36
     - 0.43
     - 0.66
     - us

Typical curves
--------------

The curves come from the model's long records (``make model``, which also runs the transistor
points that they are compared with) and from the sign-off run that fills the table above.

.. figure:: filter_response.png

   Filter response from env to filt at the trimmed code, at each corner's own temperature and
   supply, with the extracted OTA (solid) and the Verilog-A model (dashed). Source:
   ``make model``. Above about 15 kHz both level off between -26 and -35 dB, because each OTA
   couples its two inputs, which the model carries as one capacitance. The model is fitted at
   4 kHz and is meant for the passband and the corner.

.. figure:: model_sensitivity.png

   Bit errors and ``wake`` delays against carrier peak at ``rfin``, through the Verilog-A
   model receiver at each corner, with the code from the AC search at 27 C and 1.8 V. Source:
   ``make model``. Every carrier from 0.2 to 1.0 V decodes with no bit
   error at every corner, and at 0.1 V the four ones of the pattern are missed. The rise delay
   falls from 188 to 227 us at 0.2 V to 78 to 86 us at 1.0 V. The fall delay grows with the
   carrier, because the envelope must droop further to the release level, and reaches 322 us at
   1.0 V at slow_cold, which leaves 53 us before the 375 us sample.

.. figure:: model_trim_temperature.png

   Filter corner against temperature with the code held, at both supply limits, through the
   Verilog-A model (lines), with the transistor points at 0, 27 and 70 C (markers). Source:
   ``make model``. The model lies within 1.3 % of the transistors at
   every transistor point (worst at slow_cold, 0 C, 1.62 V), and every corner stays within 3.77
   to 4.17 kHz.

.. figure:: startup.png

   Reference output current and supply during a 100 us supply ramp at the three corners,
   extracted OTA. Source: ``make datasheet`` (the startup bench of the sign-off run).
   The reference reaches 90 % of its final current 46 to 64 us after the
   start of the ramp (slow_cold).

.. figure:: linear_ota.png

   The drawn wide-linear-range OTA, 61.1 by 99.1 um (``make layout``). The pair and its cascodes
   are common-centroid with dummies, and the two bulk-driven followers and their diode ties sit in
   their own n-wells.

Trim procedure
--------------

The filter corner is set once on the tester, at 27 C and 1.8 V, through ``rfin`` and ``wake``
alone. The procedure compares the smallest sine amplitude that toggles ``wake`` at 200 Hz, where
the filter passes the signal, with that at 4 kHz, where a filter with its corner at 4 kHz passes
it attenuated. A code whose corner lies above 4 kHz toggles ``wake`` with a smaller 4 kHz
amplitude than one below.

Set up the part as follows:

* vdd at 1.8 V, 27 C;
* ``vcm`` at 0.90 V and ``rfin`` driven from 50 ohm sources, with no tank and no carrier;
* ``wake`` loaded with 10 pF and read against vdd/2;
* the trim pins driven to 0 or 1.8 V.

A sine run toggles ``wake`` when ``wake`` shows at least two rising and two falling edges in
2.5 periods, after 1 period of settling at 200 Hz and 4 periods at 4 kHz. Then follow these
steps:

#. Set code 16 (``trim4`` high, the other pins low).
#. Find the hysteresis window. Hold ``rfin`` at ``vcm`` + 20 mV for 1 ms, ramp it to
   ``vcm`` + 180 mV and back at 10 mV/ms, and note the levels where ``wake`` rises and falls.
   Move to 3 mV short of each level in 2 ms, wait 1 ms, and cross it by 3 mV at 0.5 mV/ms. The
   window centre is the mean of the two levels and the half-width is half their difference.
   Repeat the fine crossings at 0.25 mV/ms, and reject the part if the centre or half-width
   moves by more than 2 % of the half-width.
#. Find a200. Apply a 200 Hz sine centred on the window centre. Check that it does not toggle
   ``wake`` at 0.5 times the half-width and does at 1.5 times, then halve the interval 10 times.
   a200 is the smallest amplitude seen to toggle.
#. Test the bits from ``trim4`` down to ``trim0``. Set the bit, apply a 4 kHz sine of
   k·a200 around the window centre, with k = 1.687, and clear the bit again if ``wake``
   toggles.
#. Unless the code is 31, test code + 1. Set it, measure a200 again by bisection between
   0.95 and 1.05 times the first a200 in 7 halvings, and apply a 4 kHz sine of
   k·a200/(1 + 1/(2(16 + code))). If ``wake`` toggles, keep the code, otherwise take code + 1.
#. Tie the trim pins to the code found.

The procedure takes 27 sine runs and the ramps, about 0.5 s. At tt the window centre reads
64.2 mV above ``vcm``, the half-width 31.2 mV and a200 31.3 mV (``signoff sim
signoff/lfwake.toml pin_trim --corner tt``).

The constant k is the ratio of the two toggling amplitudes at a corner of exactly 4.000 kHz,
characterised at tt by ``make pin-ratio``. It is not the 1.414 of an ideal filter, because the
comparator needs more overdrive to flip on a brief 4 kHz peak than on a 200 Hz one. The ratio
spreads from 1.653 (fast_hot) to 1.719 (slow_cold), so the procedure lands on the code of the AC
search at tt and one code from it at slow_cold (one above) and fast_hot (one below). The corners
held at those codes lie within 3.76 to 4.24 kHz over 0 to 70 C and 1.62 to 1.98 V, inside the
4 kHz +/- 10 % limit. Characterise k again after any change to the detector or comparator.

Application notes
-----------------

Settling of the vcm bias
   The detector's replica reads ``vcm``, so ``vcm`` must be settled before the first data bit.
   Use a bias of at most 0.1 ms time constant (1 kohm into 100 nF, for example). With 10 kohm
   into 100 nF (1 ms), ``vcm`` is still moving 1 ms after power-up, and at the sf, 1.62 V, 0 C
   crossing the part held ``wake`` high with no field for the 500 us before the first bit
   (decode bench at that crossing, ``signoff sim verify/crossings.toml decode --corner
   sf_1v62_0c``). With 0.1 ms, ``wake`` stays low with no field from 0.5 ms after the start of
   the supply ramp at every corner and crossing.

Keying
   Key the carrier 100 % on and off. ``wake`` falls only when the carrier peak at ``rfin``
   drops below the release level, which lies between 57 and 85 mV peak over
   the corners and crossings, while ``wake`` rises at 154 to 193 mV (threshold bench,
   ``make crossings``). Keep the carrier below 50 mV peak while it is keyed off. The tank rings
   down with a time constant of 51 us, which is part of the fall delay below.

Delays of wake
   ``wake`` follows the keying after the envelope has charged or drooped and the filter has
   settled. At the trimmed code the rise delay is 84 to 141 us
   and the fall delay 163 to 277 us over the three corners at 0.3 and 0.8 V carrier (decode
   bench, transistors). The fall delay grows with the carrier level, as the curves above show. Sample each bit no earlier than 375 us after its edge at 2 kb/s. At
   the trimmed code, the later of the two delays leaves at least 98 us before that sample
   at every corner (decode bench).

Load on wake
   The last inverter drives 10 pF with 10 to 90 % edges of 0.36 to 0.66 us over the corners
   and crossings (comparator bench, ``make crossings``). Only the inner stages are starved, so a
   larger load slows the edges in proportion but costs no quiescent current.

Static trim pins
   Tie each trim pin to ``vdd`` or ``vss``, for example from fuses or a register of the host
   chip that holds its value while the receiver runs. The pins draw no current once settled. The
   code does not touch the detection threshold.

Temperature coefficient of res_xhigh_po
   The reference resistor is res_xhigh_po in series with res_high_po, whose temperature
   coefficients cancel near 35 C. ngspice 45 leaves out the body coefficient of res_xhigh_po, so
   the trim, THD, decode, pin-trim and model benches put back the kit's tc1 and tc2 on every
   res_xhigh_po body for the run's temperature. The other benches run without it, and their
   reference current is about 1.1 % high at 0 C and 1.8 % low at 70 C against the kit's
   coefficients (``signoff sim signoff/lfwake.toml reference --corner tt``).
