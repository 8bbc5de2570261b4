lfwake 125 kHz wake-up receiver
===============================

lfwake wakes a wearable patch chip when a reader comes near. It listens to the 125 kHz field of
the reader through an external parallel LC tank, slices its on-off keying into data, and drives
the data on the ``wake`` pin. It works from a weak field of 0.3 V carrier peak at the pin to a
reader against the skin at 0.8 V, and draws about 0.47 uA from a 1.8 V supply. It biases the
tank's return ``vcm`` itself, so the board needs only the tank and a 10 nF capacitor, and it
limits fields of up to 3 V at the tank itself. It is built on SKY130 and takes one trim at 27 C,
which you run on the tester through its pins.

The carrier reaches a MOS envelope detector, whose output is cleaned by a second-order gm-C
low-pass of wide-linear-range subthreshold OTAs with a 4 kHz corner. A hysteresis comparator
slices the filtered envelope against a threshold that a replica of the detector takes from
``vcm``, so the threshold follows the detector over process, supply and temperature. The
detector holds its output under a ceiling about 0.3 V above its carrier-off level, so the data's
fall no longer slows down in a strong field, and an input limiter across the tank keeps ``rfin``
within 0.3 V of the rails. ``vcm_bias`` holds ``vcm`` at half the supply with a few nA once
settled, and a boost charges the board's capacitor after power-up and after a supply event. A
wake guard passes the comparator's output to ``wake`` only once its level detector has let go and
a hold of 300 to 700 us has passed, so ``wake`` stays low through power-up and supply events. A PTAT
beta-multiplier reference biases every block, so gm/C and with it the filter corner stay nearly
flat over temperature. A 5-bit current DAC on static pins sets the filter bias.

::

         board: tank from rfin to vcm, 10 nF from vcm to vss
   rfin ──┬──► envelope_detector ──env──► gmc_lowpass ──filt──► hysteresis_comparator ──data──► wake_guard ──► wake
          │      (replica on vcm) ──thr────────────────────────────────▲                              ▲
          ├── field_limiter (rfin to vcm) ◄── iref_lim      ▲ ibias                                   │
   vcm ◄──┴──── vcm_bias ◄── iref_vcm                       │                                         │
   ptat_reference ──iref_dac──► trim_dac ───────────────────┘  (trim4..trim0, static pins)            │
         ├──────────iref_det──► envelope_detector                                                     │
         ├──────────iref_cmp──► hysteresis_comparator                                                 │
         ├──────────iref_vcm, iref_lim                                                                │
         └──────────iref_grd──────────────────────────────────────────────────────────────────────────┘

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
     - Hot end of the LC tank. MOS gates and the input limiter connect to it.
   * - ``vcm``
     - analog out
     - Cold end of the tank, held at vdd/2 by ``vcm_bias``. Connect the board's 10 nF decoupling
       capacitor from ``vcm`` to ``vss``. The detector's replica reads its level.
   * - ``trim4`` to ``trim0``
     - digital in, static
     - Filter trim code, ``trim4`` the MSB. Tie each pin to ``vdd`` or ``vss``.
   * - ``wake``
     - digital out
     - High while the reader's carrier is on, after the delays given below. Held low from
       power-up and after a supply event until the guard's level detector has let go and a
       hold of 300 to 700 us has passed. Drives up to 10 pF.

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
   * - Largest open-circuit field that was run, the peak that the tuned tank would give
       with no limiter (decode bench)
     -
     -
     - 3
     - V
   * - Carrier peak at ``rfin`` while keyed off
     -
     -
     - 10
     - mV
   * - Data rate, 100 % OOK
     -
     - 2
     -
     - kb/s
   * - Decoupling capacitor from ``vcm`` to ``vss``
     -
     - 10
     -
     - nF
   * - Load on ``wake``
     -
     -
     - 10
     - pF

The tank used for every figure here is a 2 mH coil of Q 20 with an 810 pF tuning capacitor
(125.0 kHz), driven by the reader's field and returned to ``vcm``, with 10 nF from ``vcm`` to
ground and nothing else on the board.

Electrical characteristics
--------------------------

The table gives each figure at the three corners below, with its least, typical and greatest
value and the corner or condition where it comes nearest to its limit. Every figure comes from
``signoff run signoff/lfwake.toml`` (``make datasheet`` runs it into ``build/datasheet/signoff``).
The five analog blocks other than the OTA are simulated from their schematics with estimated
wire loads, and the OTA from its extracted layout (capacitance only). The model row compares the
Verilog-A model with those transistors. The THD sine is centred midway between 0.45 V and
vdd - 0.3 V (0.885, 0.975 and 1.065 V at 1.62, 1.8 and 1.98 V).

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
     - 0.4678
     - 0.4678
     - 0.4678
     - uA
     - at most 2.2
     - tt, extracted OTA
   * - Supply current at 1.8 V, 27 C (stretch)
     - 0.4678
     - 0.4678
     - 0.4678
     - uA
     - at most 1 (stretch)
     - tt, extracted OTA
   * - Filter -3 dB corner, trimmed at 27 C and held over 0 to 70 C and supply, extracted OTA
     - 3.909
     - 3.911 to 4.182
     - 4.182
     - kHz
     - at least 3.6, at most 4.4
     - tt temp=70 vdd=1.98, extracted OTA
   * - Filter THD at 0.8 Vpp single-ended, 500 Hz, trimmed
     - -51.8
     - -50.83
     - -49.44
     - dB
     - at most -36
     - slow_cold, extracted OTA
   * - Filter THD at 0.8 Vpp, 500 Hz (stretch)
     - -51.8
     - -50.83
     - -49.44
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
     - 10.65
     - 10.65
     - 10.65
     - mV
     - at most 30
     - tt, sigma of 30 samples, extracted OTA
   * - Reference at 90% of final current, counted from the start of a 100 us supply ramp
     - 46.34
     - 55.41
     - 64.28
     - us
     - at most 200
     - slow_cold, extracted OTA
   * - Filter small-step overshoot (loop stability)
     - 5.565
     - 6.115
     - 6.613
     - %
     - at most 10
     - fast_hot, extracted OTA
   * - Trim DAC smallest code step, every corner with mismatch
     - 0.8299
     - 0.8444 to 0.9777
     - 0.9793
     - LSB
     - at least 0
     - slow_cold sample 7, extracted OTA
   * - Verilog-A model against transistors on the filter corner
     - 0.7353
     - 0.7353
     - 1.335
     - %
     - at most 5
     - slow_cold, model against extracted OTA
   * - Supply current at 1.8 V, 27 C, with the part's own vcm
     - 0.4678
     - 0.4678
     - 0.4678
     - uA
     - at most 0.48 (stretch)
     - tt, extracted OTA
   * - Release level of wake referred to carrier peak, 30 mismatch samples
     - 49.67
     - 49.67 to 116.6
     - 116.6
     - mV
     - at least 0 (stretch)
     - tt, 3sigma of 30 samples, extracted OTA
   * - Time left before the 375 us bit sample by the latest edge of wake, at the trimmed code
     - 120.7
     - 137.1 to 200.5
     - 218.3
     - us
     - at least 75 (stretch)
     - slow_cold carrier=3, extracted OTA
   * - 8-bit pattern at 2 kb/s at 1.5 and 3 V open-circuit field, at the trimmed code
     - 0
     - 0
     - 0
     - bits
     - at most 0 (stretch)
     - tt carrier=1.5, extracted OTA
   * - How far rfin goes beyond either rail, through the whole decode record
     - 0.0875
     - 0.1148 to 0.2159
     - 0.2159
     - V
     - at most 0.3 (stretch)
     - tt carrier=3, extracted OTA
   * - Largest voltage between any two terminals of the MOS devices on rfin and vcm
     - 1.62
     - 1.8
     - 1.98
     - V
     - at most 1.98 (stretch)
     - fast_hot carrier=1.5, extracted OTA
   * - Carrier peak reaching rfin from a 0.8 V open-circuit field, with the limiter in place
     - 0.7668
     - 0.7886
     - 0.7904
     - V
     - at least 0.76 (stretch)
     - slow_cold carrier=0.8, extracted OTA
   * - Largest env above env_off, read with no field before the first bit
     - 0.2073
     - 0.2175 to 0.2707
     - 0.334
     - V
     - at most 0.35 (stretch)
     - fast_hot carrier=3, extracted OTA
   * - Rise delay of wake through the Verilog-A model, at the trimmed code
     - 144.8
     - 144.8
     - 150.8
     - us
     - at most 300 (stretch)
     - fast_hot, model
   * - Fall delay of wake through the Verilog-A model, at the trimmed code
     - 207.7
     - 225.8
     - 244.2
     - us
     - at most 300 (stretch)
     - slow_cold, model
   * - Rise delay of wake at the trimmed code, transistors
     - 95.06
     - 99.94 to 142.9
     - 150.2
     - us
     - at most 300 (stretch)
     - fast_hot carrier=0.3, extracted OTA
   * - Fall delay of wake at the trimmed code, transistors
     - 156.7
     - 174.5 to 223.4
     - 245.2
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
   * - Edges of wake above half the supply with no field through supply ramps, dips and steps
     - 0
     - 0
     - 0
     - edges
     - at most 0 (stretch)
     - tt, extracted OTA
   * - Pattern 10110010 at 2 kb/s and 0.3 V carrier after the supply events, at the trimmed code
     - 0
     - 0
     - 0
     - bits
     - at most 0 (stretch)
     - tt, extracted OTA
   * - Time from the wake guard's level detector letting go on a 100 us supply ramp to the guard's release
     - 362.2
     - 485.7
     - 610.8
     - us
     - at least 300, at most 700 (stretch)
     - fast_hot, extracted OTA
   * - Lowest supply at any release of the wake guard, over ramps, dips, steps and a brown-out with a 2 ms return
     - 1.584
     - 1.602
     - 1.602
     - V
     - at least 1.45 (stretch)
     - slow_cold, extracted OTA
   * - Pulses of wake shorter than 100 us through the supply events, a 20 us dip 550 us into a 1.2 ms carrier burst included
     - 0
     - 0
     - 0
     - pulses
     - at most 0 (stretch)
     - tt, extracted OTA
   * - Distance of vcm from its settled share of the supply at any release of the wake guard, through the supply events
     - 0.342
     - 0.342
     - 1.221
     - mV
     - at most 5 (stretch)
     - slow_cold, extracted OTA
   * - Code found through rfin, vcm and wake against the AC search's code, at 27 C and 1.8 V
     - 0
     - 0
     - 1
     - codes
     - at most 0 (stretch)
     - slow_cold, extracted OTA
   * - Lowest filter corner at the pin code, held over 0 to 70 C and 1.62 to 1.98 V
     - 3.911
     - 3.911
     - 4.019
     - kHz
     - at least 3.6 (stretch)
     - tt, extracted OTA
   * - Highest filter corner at the pin code, held over 0 to 70 C and 1.62 to 1.98 V
     - 4.149
     - 4.182
     - 4.217
     - kHz
     - at most 4.4 (stretch)
     - slow_cold, extracted OTA
   * - Part rejected by the final pair of 4 kHz tones at the pin code
     - 0
     - 0
     - 0
     - parts
     - at most 0 (stretch)
     - tt, extracted OTA

.. end generated characteristics

The figures below are not rows of the sign-off. They span the three corners and eight crossings
of process, supply, temperature and passives of ``verify/crossings.toml``, each run by
``signoff sim verify/crossings.toml BENCH --corner POINT`` (threshold, supply, filter, trim,
detector and comparator benches, extracted OTA, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
   * - Carrier peak at ``rfin`` that raises ``wake``
     - 153.1
     - 169.1
     - 193.4
     - mV
   * - Carrier peak at ``rfin`` that releases ``wake``
     - 57.7
     - 68.8
     - 84.4
     - mV
   * - Supply current, the larger of idle and receiving a 0.8 V bit
     - 0.354
     - 0.432
     - 0.559
     - uA
   * - Filter corner at code 16, before trim
     - 3.54
     - 4.59
     - 6.09
     - kHz
   * - Trimmed code
     - 4
     - 11
     - 20
     -
   * - Envelope droop after the carrier stops
     - 4.19
     - 5.70
     - 7.91
     - mV/us
   * - Envelope ripple at 0.8 V carrier peak
     - 38.7
     - 46.3
     - 60.0
     - mVpp

Typical curves
--------------

The curves come from the model's long records (``make model``, which also runs the transistor
points that they are compared with) and from the sign-off run that fills the table above.

.. figure:: filter_response.png

   Filter response from env to filt at the trimmed code, at each corner's own temperature and
   supply, with the extracted OTA (solid) and the Verilog-A model (dashed). Source:
   ``make model``. Above about 15 kHz both level off between -26 and -36 dB, because each OTA
   couples its two inputs, which the model carries as one capacitance. The model is fitted at
   4 kHz and is meant for the passband and the corner.

.. figure:: model_sensitivity.png

   Bit errors and ``wake`` delays against carrier peak at ``rfin``, through the Verilog-A
   model receiver at each corner, with the code from the AC search at 27 C and 1.8 V. Source:
   ``make model``. Every carrier from 0.3 to 1.0 V decodes with no bit error at every corner.
   At 0.2 V the model decodes at tt and slow_cold and gives 3 bit errors at fast_hot, where the
   rising trip lies near the carrier's peak, and at 0.1 V the four ones of the pattern are missed.
   The rise delay falls from 146 to 156 us at 0.3 V to 93 to 103 us at 1.0 V. The fall delay
   grows with the carrier until env reaches the detector's ceiling, and from 0.8 to 1.0 V it
   grows by only 4 to 9 us. It reaches 247 us at 1.0 V at slow_cold, which leaves 128 us before
   the 375 us sample. The model carries the ceiling and the input limiter, each as measured on
   the transistors at that corner.

.. figure:: model_trim_temperature.png

   Filter corner against temperature with the code held, at both supply limits, through the
   Verilog-A model (lines), with the transistor points at 0, 27 and 70 C (markers). Source:
   ``make model``. The model lies within 1.4 % of the transistors at
   every transistor point (worst at slow_cold, 0 C, 1.62 V), and every corner stays within 3.89
   to 4.16 kHz.

.. figure:: startup.png

   Reference output current and supply during a 100 us supply ramp at the three corners,
   extracted OTA. Source: ``make datasheet`` (the startup bench of the sign-off run).
   The reference reaches 90 % of its final current 46 to 64 us after the
   start of the ramp (slow_cold).

.. figure:: linear_ota.png

   The drawn wide-linear-range OTA, 61.1 by 98.8 um (``make layout``). The pair and its cascodes
   are common-centroid with dummies, and the two bulk-driven followers and their diode ties sit in
   their own n-wells.

Trim procedure
--------------

The filter corner is set once on the tester, at 27 C and 1.8 V, through ``rfin``, ``vcm`` and
``wake``. A sine on ``rfin`` reaches the comparator through the detector and the filter, while a
sine on ``vcm`` moves only the threshold that the detector's replica takes from it, with no
filter in the path. The smallest amplitude that toggles ``wake`` is found for each pin at 200 Hz,
where the filter passes the signal, and on ``vcm`` at 4 kHz. The comparator needs the same extra
swing at 4 kHz from either pin, so the ``rfin`` amplitude that just toggles ``wake`` at 4 kHz
when the corner lies at 4 kHz is

.. math::

   a_{test} = \sqrt{2} \cdot b_{4k} \cdot a_{200} / b_{200}

A code whose corner lies above 4 kHz toggles ``wake`` with this tone, and one below does not. No
characterised constant enters the procedure.

Set up the part as follows:

* vdd at 1.8 V, 27 C;
* ``rfin`` and ``vcm`` each driven from its own 50 ohm source, with no tank and no carrier, and
  ``vcm`` at 0.90 V;
* ``wake`` loaded with 10 pF and read against vdd/2;
* the trim pins driven to 0 or 1.8 V through 1 kohm.

The tester's source on ``vcm`` overrides ``vcm_bias``, which drives ``vcm`` with a few nA once
settled. Its boost can push up to about 200 uA into ``vcm`` for 12 to 20 ms after the supply
rises, so wait 30 ms after power-up before the first ramp. Wait at least 1.5 ms after each code change before the next ramp or tone. Between runs, hold
``rfin`` at the window centre and ``vcm`` at 0.90 V. Start each tone on a rising zero crossing
about that level. A tone run toggles ``wake`` when ``wake`` shows at least two rising and two
falling edges in 2.5 periods, after 0.5 period of settling at 200 Hz and 2 periods at 4 kHz.
Every bisection first checks that ``wake`` stays still at its lower limit and toggles at its
upper one, then halves the interval, and takes the middle of the last interval. Then follow
these steps:

#. Set code 16 (``trim4`` high, the other pins low).
#. Find the hysteresis window. Hold ``rfin`` at ``vcm`` − 50 mV for 1 ms, ramp it to
   ``vcm`` + 250 mV at 10 mV/ms, hold it there for 1 ms, ramp it back and hold it for 1 ms.
   ``wake`` must rise once on the way up and fall once on the way down. The window centre is the
   mean of the two ``rfin`` levels and the half-width is half their difference.
#. Find b200, the smallest 200 Hz sine on ``vcm`` that toggles ``wake``, between 0.8 and 1.1
   times the half-width in 10 halvings.
#. Find b4k, the same at 4 kHz, between 1.05 and 1.45 times b200 in 10 halvings.
#. Find a200, the smallest 200 Hz sine on ``rfin`` about the window centre that toggles
   ``wake``, between 0.98 and 1.04 times b200 in 7 halvings. Compute a_test.
#. Test the bits from ``trim4`` down to ``trim0``. Set the bit, apply a 4 kHz sine of a_test on
   ``rfin``, and clear the bit again if ``wake`` toggles.
#. Unless the code is 31, set code + 1 and apply a 4 kHz sine of a_test/(1 + 1/(2(16 + code)))
   on ``rfin``. If ``wake`` toggles, the corner of code + 1 lies more than half a step above
   4 kHz, so keep the code. Otherwise take code + 1.
#. Verify the code. With w = 1/(2(16 + code)) + 0.01, apply 4 kHz sines of a_test/(1 − w) and
   a_test/(1 + w) on ``rfin``. The first must toggle ``wake`` and the second must not, which
   holds the corner within about 4 kHz ± w (±4.1 % at code 0, ±2.1 % at code 31).
#. Tie the trim pins to the code found.

Reject the part if any of these fails:

* the window ramp does not show exactly one rise and one fall of ``wake`` (the threshold then
  lies outside ``vcm`` − 50 mV to ``vcm`` + 250 mV, far beyond its specified spread);
* a bisection does not bracket, that is ``wake`` toggles at its lower limit or stays still at its
  upper one;
* the verify step does not pass.

A bisection that does not bracket is not retried with wider limits, because at these limits it
means a comparator or detector far from its design.

The procedure takes one ramp and 41 tone runs, about 0.41 s of tester time with the waits after
the code changes. The figures below are from ``signoff sim signoff/lfwake.toml pin_trim --corner
CORNER``. Each run starts from the operating point at its code, with the tone starting at
t = 0 on a rising zero crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - AC search's code
     - 12
     - 19
     - 5
   * - Pin code
     - 12
     - 20
     - 5
   * - Window centre above vcm (mV)
     - 73.3
     - 71.9
     - 74.7
   * - Half-width read on the ramp (mV)
     - 33.1
     - 33.4
     - 32.9
   * - b200 (mV)
     - 31.11
     - 31.12
     - 31.19
   * - b4k (mV)
     - 37.07
     - 37.91
     - 36.08
   * - a200 (mV)
     - 31.72
     - 31.73
     - 31.82
   * - a_test (mV)
     - 53.45
     - 54.67
     - 52.05
   * - Corner at the pin code, 27 C, 1.8 V (kHz)
     - 4.053
     - 4.069
     - 4.043
   * - Corner held over 0 to 70 C and 1.62 to 1.98 V (kHz)
     - 3.911 to 4.182
     - 4.019 to 4.217
     - 3.917 to 4.149
   * - Verify step
     - passes
     - passes
     - passes
   * - filt settling after a step from 31 to 0 (us)
     - 810
     - 827
     - 651

At slow_cold the pin code lies one above the AC search's code: the AC corner at code 20 lies 0.28 %
beyond the tie of the last go/no-go test, within the procedure's reading error of about 0.6 %, and
the corner held at code 20 stays inside the filter-corner limits. After a code step from 31 to 0,
``filt`` settles within 10 uV of its final level in at most 827 us and the filter bias within
30 uV in at most 133 us (the settling run of the same bench), so the 1.5 ms wait leaves a margin.

Application notes
-----------------

Decoupling of vcm
   Connect 10 nF from ``vcm`` to ``vss`` close to the part, and no other bias. ``vcm_bias``
   charges it with a boost of 167 to 241 uA after power-up and after each supply event, and the
   wake guard's hold covers that charge, so ``vcm`` lies within 1.3 mV of its final value at
   every release of the guard on a settled supply (supply-events bench at the three corners,
   ``signoff sim signoff/lfwake.toml supply_events --corner CORNER``). Once settled, ``vcm``
   lies within 5 mV of vdd/2 and is driven with a few nA, so a leakage path on the board of more
   than about 1 nA moves it. A larger capacitor only lengthens the charge, which must end within
   the 300 us hold.

Strong fields
   A reader closer than the specified 0.8 V peak drives the tank harder than the pin can take.
   The input limiter shunts the tank once ``rfin`` passes a rail, so ``rfin`` stays within 0.21 V
   of the rails for open-circuit fields up to 3 V, and the detector's ceiling keeps the data's
   fall delay within about 15 us of that at 0.8 V (decode bench at 1.5 and 3 V).

Keying
   Key the carrier 100 % on and off. ``wake`` falls only when the carrier peak at ``rfin``
   drops below the release level, which lies between 57.7 and 84.4 mV peak over the corners and
   crossings, while ``wake`` rises at 153 to 193 mV (threshold bench, ``signoff sim
   verify/crossings.toml threshold --corner CROSSING``). Mismatch spreads the release with a
   sigma of 15.7 mV (30 samples at tt, row release_level), so keep the carrier below 10 mV peak
   while it is keyed off, the lowest release less three sigma. The tank rings
   down with a time constant of 51 us, which is part of the fall delay below.

Delays of wake
   ``wake`` follows the keying after the envelope has charged or drooped and the filter has
   settled. At the trimmed code the rise delay is 84 to 141 us
   and the fall delay 163 to 277 us over the three corners at 0.3 and 0.8 V carrier (decode
   bench, transistors). The fall delay grows with the carrier level, as the curves above show. Sample each bit no earlier than 375 us after its edge at 2 kb/s. At
   the trimmed code, the later of the two delays leaves at least 98 us before that sample
   at every corner (decode bench).

Tuning of the tank
   The figures here use a tank tuned to the carrier. A tuning capacitor off by -2 and +2 %
   leaves 97 and 90 % of the carrier at ``rfin``, and one off by -5 and +5 % leaves 80 and 72 %,
   at every corner (decode bench with the capacitor scaled, ``signoff sim signoff/lfwake.toml
   decode --corner tt --at carrier=0.3 --at tune=1.05``). The loss is larger on the high side,
   because the receiver's input capacitance already lowers the tank's resonance a little. Keep
   the tank within +/-2 % of the carrier and size the reader's weakest field for 0.33 V at
   ``rfin`` with a tuned tank, so that 0.3 V reaches the pin. With a tank 5 % high, a field that
   gives 0.3 V when tuned gives 0.216 V, which the part still decoded with no bit error at the
   three corners but which lies below the specified 0.3 V.

Power-up and supply events
   The wake guard holds ``wake`` low while the supply is below a level of 1.50 V (1.46 to 1.55 V
   over the corners and mismatch) or the reference has stopped, and then until its level
   detector has let go and a hold of 300 to 700 us has passed. The level detector lets go after
   the supply is back above its level, so at slow_cold the guard releases 0.94 ms after the start
   of a 100 us supply ramp (``signoff sim signoff/lfwake.toml supply_events --corner slow_cold``,
   record ramp_100us). The guard lets go only while the comparator's output is low, so it never
   starts ``wake`` partway through a bit. An event that comes while ``wake`` is high cuts that
   pulse short, and a dip just after ``wake`` rises leaves a pulse shorter than 100 us.
   The hold is timed on a MIM against a copy of the reference resistor, so it goes as R C and
   reads 362, 485 and 610 us at fast_hot, tt and slow_cold after a 100 us supply ramp, counted
   from the level detector letting go, within 300 to 700 us (supply-events bench, ``signoff sim
   signoff/lfwake.toml supply_events --corner CORNER``). Supply ramps of 1 us, 100 us and 10 ms,
   dips to 0, 0.8 and 1.2 V for 20 us, steps of 0.1 V within the supply range and a brown-out to
   1.40 V with a 2 ms return gave no edge of ``wake`` above half the supply with no field at the
   three corners, the guard never let go below 1.58 V, a 20 us dip 550 us into a 1.2 ms carrier
   burst left no pulse shorter than 100 us on ``wake``, and the pattern that followed decoded with
   no bit error. The eight crossings were last run with the previous level detector. Expect ``wake`` to ignore the field for the hold time
   after any such event, and start data no earlier than 1 ms after the supply ramp begins.

Load on wake
   The guard's last inverter drives 10 pF. Its edges are shorter than the comparator bench's
   0.5 us time step, so no edge time is given. Only the inner stages are starved, so a larger
   load slows the edges in proportion but costs no quiescent current.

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
