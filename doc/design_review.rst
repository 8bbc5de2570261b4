Design review
=============

The plan was reviewed before design work began, by reviewers who worked concrete cases through
it by hand and with small numpy integrations. A second review of the plan and the specification
followed, and its cases are listed after the first. Each case names the run or test that covers it
and that run's result. The figures of the first two reviews are from
``signoff sim signoff/lfwake.toml BENCH --corner CORNER`` (with ``--at`` where stated) or from the
whole ``signoff run signoff/lfwake.toml`` on the first schematic, unless stated otherwise. The
later sections state their runs, which use the extracted OTA.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 41

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - The res_xhigh_po body has tc1 = -2.47e-3/K, so the trimmed corner would move to 4.45 kHz
       at 70 C and 3.74 kHz at 0 C, and ngspice may leave the coefficient out, so CI would pass
       while silicon fails.
     - serious
     - The plan's res_iso_pw nulling segment cannot be simulated in ngspice 45 (its deep n-well
       diodes make the DC matrix singular), so the nulling segment is res_high_po, at 82.2 % of
       R. The trim and THD benches restore the kit's tc1 and tc2 on every res_xhigh_po body when
       ngspice leaves them out, and print that they did.
     - Reference bench, tt: one res_xhigh_po (w=0.35 l=100) reads 737.38 kohm at 27 C and moves
       +0.0001 % at 0 C and -0.0014 % at 70 C in ngspice, against +6.87 % and -10.13 % by the
       kit, so ngspice leaves the coefficient out. With it restored, the series R moves by
       0.17 to 0.36 % over 0 to 70 C at the three corners. Trim bench, tt, code 13: 4.24, 4.05,
       4.03 and 3.87 kHz at 0 C/1.62 V, 0 C/1.98 V, 70 C/1.62 V and 70 C/1.98 V. Every held
       point at every corner lies within 3.81 to 4.24 kHz.
   * - R2
     - pfet_01v8 bulk-driven dividers forward-bias their p+/n-well junctions by 0.4 to 0.6 V and
       leak into env.
     - serious
     - Bulk-driven devices are pfet_01v8_lvt, each a source follower whose gate follows about half
       the common mode, and the detector followers sit in isolated p-wells.
     - OTA bench, DC sweep of both inputs over 0.45 V to vdd - 0.3 V. Worst p+/n-well forward
       bias: -2 mV at tt, 122 mV at slow_cold, 0.3 mV at ss 1.62 V 70 C
       (``--corner slow_cold --at temp=70``), -137 mV at ff 1.62 V 70 C
       (``--corner fast_hot --at vdd=1.62``). Input current at most 0.003 nA. The limit is
       200 mV.
   * - R3
     - Bulk-driven input loads of 0.1 to 0.25 pF lower the corner, raise Q and push the slow
       corner out of the DAC's reach.
     - serious
     - Effective C1 = 4 pF and C2 = 2 pF, with each MIM sized on the difference from the
       measured OTA loads.
     - OTA bench at 4 kHz: input capacitance 124 fF and output capacitance 77 fF at tt (132 and
       83 fF at slow_cold, 138 and 71 fF at fast_hot). MIMs sized for 0.20 pF on n1 and 0.36 pF
       on out. Step bench overshoot 6.3 % (tt), 5.6 % (slow_cold), 6.7 % (fast_hot). Code-16
       corner 4.46, 3.80 and 5.52 kHz, trimmed codes 13, 18 and 7 (trim bench, tt, slow_cold,
       fast_hot).
   * - R4
     - With the follower body on vss, the detector gain near threshold is 0.68, and the rising
       trip reaches 300 to 325 mV at fast_hot, so a 0.3 V carrier fails.
     - serious
     - Followers in isolated p-wells with body tied to source. Two replicas run at a density
       ratio of 6.6 to the follower, beside a comparator hysteresis of n UT ln 2.75 (a ratio of 9
       and then 12 with n UT ln 1.5 at first, see the crossings below).
     - Threshold bench without mismatch, extracted OTA (``make crossings``): rising trip 153.5 to
       193.4 mV and release 57.3 to 85.2 mV over the three corners and eight crossings. Decode at
       0.3 V carrier: 0 bit errors at every corner and crossing.
   * - R5
     - A start-up bench that measures t90 against its own final current passes a reference stuck
       at zero, and passes a start-up branch that never turns off.
     - serious
     - t90 is printed only when the settled reference current lies within 0.5x to 2x of 20 nA,
       otherwise the run length (400 us) is printed. The bench prints the start-up branch's
       settled current. Every bench that starts from an operating point or a supply ramp prints
       the reference current and prints a failing figure outside the same window.
     - Startup bench: t90 54.5 us (tt), 64.1 us (slow_cold), 46.0 us (fast_hot); start-up branch
       2.7e-5, 1.5e-6 and 7.9e-4 nA. The planted fault ``startup_gate_on_vss`` fails the startup
       row (``signoff run signoff/lfwake.toml``, faults check).
   * - R6
     - The rows cost 67 to 97 CPU-minutes at the plan's per-run times, so CI on 2 cores would miss
       its 30-minute aim.
     - serious
     - Short threshold ramp, one ngspice process per trim search, faults on short benches.
     - First whole ``signoff run signoff/lfwake.toml`` on 8 cores: 2 min 37 s wall and 19.9
       CPU-minutes of user time.
       Per bench (runs, CPU-minutes): threshold 30, 10.4; decode 6, 4.6; dac 60, 2.6;
       thd 3, 1.4; trim 12, 0.9; supply 1, 0.3; step 3, 0.2; startup 3, 0.1. The per-bench times
       are wall times of each run folder under 8 parallel runs, so they overstate the CPU a
       little. ``.ci/run`` on a clean clone took 2 min 49 s on 8 cores, with the faults check
       included. With the model and pin-trim benches and the second fault, it takes 5 min 16 s on
       8 cores and 32.5 CPU-minutes of user time, so about 17 minutes are expected on 2 cores.
   * - R7
     - One code step is 1/(16 + code) of the current, so the residual is up to +/-3.1 %, and a
       search that ends at code 31 has no next code.
     - minor
     - Residual budget +/-3.1 %. The search clamps at 0 and 31 and refuses a corner that falls
       with the code.
     - Trim bench, fast_hot: code 7, 3.994 kHz at 27 C, a residual of -0.14 % against
       1/(2(16 + 7)) = 2.2 %. The search is tested on a known line, at both clamps, and with the
       sense swapped (``tests/test_trim.py``).
   * - R8
     - The bulk-drive attenuation moves with the well-to-source voltage, so the 0.8 Vpp input
       modulates gm by 16 to 20 % and THD reaches -34.5 dB.
     - minor
     - gm budget +/-10 % over the input range (+/-8 % for the stretch row).
     - OTA bench, gm over the 0.8 Vpp range as (max - min)/mean/2: 6.8 % (tt), 7.8 % (tt,
       1.62 V), 5.9 % (tt, 1.98 V), 6.0 % (slow_cold), 7.8 % (fast_hot), 8.9 % (ff 1.62 V 70 C).
       As the worst deviation from the centre value, the tt 1.62 V case reads 10.9 %, just over
       the budget. THD bench: -45.5 dB (tt), -45.2 dB (slow_cold), -42.2 dB (fast_hot), so the
       row is met at every corner and the stretch row with 0.2 dB to spare.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - S1
     - The trim reads the corner between env and filt, which no pin reaches, so a tester cannot
       run it and parts would ship untrimmed.
     - serious
     - The tester's procedure drives ``rfin`` with a DC ramp for the hysteresis window, bisects
       the smallest 200 Hz amplitude that toggles ``wake``, and judges each bit with a 4 kHz sine
       of a characterised multiple of it, with a sixth test on code + 1 (W3). The command bench
       ``pin_trim`` runs it at each corner beside the AC search.
     - Pin-trim bench (``signoff sim signoff/lfwake.toml pin_trim --corner CORNER``), with the
       ``vcm`` tones of X5: codes 11, 19 and 5, equal to the AC search's at tt, slow_cold and
       fast_hot, and corners held at the pin code of 3.798 to 4.169 kHz at 0 and 70 C and 1.62
       and 1.98 V, inside the filter-corner row.
   * - S2
     - wake has no specified load, and a current-starved last stage cannot switch a 10 pF pin
       before the 375 us sample.
     - serious
     - Every receiver bench loads wake with 10 pF. Only the inner comparator stages are starved,
       and the last inverter (W4/W2, L0.5) drives the pin.
     - Comparator bench, 10 pF: 10 to 90 % edges of 0.36 to 0.66 us at the three corners and
       eight crossings (``make crossings``). Decode bench: 0 bit errors at every corner and
       carrier, with the latest rise 141 us (fast_hot) and the latest fall 277 us (slow_cold)
       after the bit edge.
   * - S3
     - The trim bench states no input level, while gm depends on it, so the corner could pass at
       the bench's level and miss at the detector's.
     - moderate
     - The trim bench runs the whole receiver and measures the corner from env to filt, so the
       filter sits at the detector's carrier-off level at every temperature and supply.
     - Trim bench at the three corners, as in R1.

Review of the first schematic
-----------------------------

The netlists and the decode, threshold and start-up waveforms of the first schematic were read and
run again at the three corners and at the crossings. The cases below came out of that. Figures of
the rows are from ``signoff run signoff/lfwake.toml`` with the extracted OTA unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - V1
     - The reader-tank fixture biased vcm through 10 kohm into 100 nF (1 ms), so vcm was still
       settling when data started, and at sf, 1.62 V, 0 C wake was high with no field before the
       first bit.
     - serious
     - The fixture is 1 kohm into 100 nF (0.1 ms). The decode bench counts each wake-up with no
       field from 0.5 ms to the first bit as a bit error and prints ``false_wakes``.
     - Decode at sf, 1.62 V, 0 C on the schematic OTA, run once with each fixture from a copy of
       the project (the bench and corner of
       ``signoff sim verify/crossings.toml decode --corner sf_1v62_0c``). With 10 kohm, 1 false
       wake-up, wake high for the whole 500 us window and 1 bit error at 0.3 V and at 0.8 V. With
       1 kohm, no false wake-up and no bit error at either carrier. ``false_wakes`` is 0 at every
       corner of the whole run and at every crossing.
   * - V2
     - Decode ran at code 16, not at the code that the trim finds, so its margins were not those of
       a shipped part.
     - moderate
     - Decode is a command bench (``scripts/decode.py``). It runs the trim search at 27 C and 1.8 V
       on the corner's process and passives, then the pattern at the found code at the corner's own
       supply and temperature, and prints ``rise_us``, ``fall_us`` and ``margin_us``. The row
       ``decode_margin`` prints the margin, and a goal holds it at 75 us or more.
     - Codes 11 (tt), 19 (slow_cold) and 5 (fast_hot). 0 bit errors at every corner and carrier.
       The least margin is 98.2 us, at slow_cold with 0.8 V carrier, where the fall takes
       276.8 us, and it is the least at the crossings too (``make crossings``).
   * - V3
     - The threshold bench's down-ramp ended at 0.05 V at the end of the record, so a sample that
       released only near zero carrier printed a 1000 mV hysteresis.
     - minor
     - The carrier ramps down to zero and holds there for 0.5 ms.
     - Threshold bench, tt, 30 samples: every sample printed its release level, and the sigma of
       the rising trip is 13.3 mV (``signoff run signoff/lfwake.toml``). The bench's ramps were also slowed (``doc/design_notes.rst``,
       Threshold bench ramp).
   * - V4
     - Only the trim and THD benches restored the res_xhigh_po coefficient, and the other benches
       moved the reference current without saying so.
     - minor
     - The trim, THD and decode benches restore it, and the README states how far the others
       move.
     - Reference bench, tt (``signoff sim signoff/lfwake.toml reference --corner tt``), which
       prints the current with and without the coefficient: 18.47 against 18.26 nA at 0 C
       (+1.1 %) and 22.36 against 22.78 nA at 70 C (-1.8 %).
   * - V5
     - The pulse width of wake shrinks at 0.8 V carrier, because the fall after a long burst is
       slow.
     - minor
     - None in the circuit. The margin row prints the worst edge at each corner and carrier.
     - Decode at 0.8 V, three corners and eight crossings (``make crossings``): rise 84.2 to 88.1
       us and fall 214.8 to 276.8 us, so a high pulse is up to 189 us longer than its bit, with at
       least 98 us left before the sample. The model's record of delays against carrier level
       (``make model``) shows the fall growing to 322 us at 1.0 V at slow_cold, above the specified
       0.8 V, and the datasheet gives the curves.

Review of the revised plan
--------------------------

The revised plan, with the model, the trim through the pins and the layout, was reviewed by
working the kit's MIM corner values, the filter loop in numpy and the trim arithmetic by hand.
The model figures are from ``signoff sim signoff/lfwake.toml model --corner CORNER`` on the
extracted OTA, and the records from ``make model``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - W1
     - C1 and C2 read from the MIM w and l miss the kit's density at each cap corner, so the model
       corner would be about 10 % off at slow_cold and fast_hot.
     - serious
     - The model bench measures the admittance of n1 and out at 4 kHz in a block run at the
       corner and code, and prints it beside the w-and-l value.
     - C1 3940, 4499 and 3494 fF and C2 1858, 2243 and 1656 fF at tt, slow_cold and fast_hot,
       against 3758 and 1615 fF from w and l at 2 fF/um2.
   * - W2
     - A tanh transconductor with only its capacitances gives Q = 0.707, while the OTA's excess
       phase raises the transistor Q to about 0.75, so the model corner would miss by 6 to 8 %.
     - serious
     - Each model transconductor has one internal pole node, set by the OTA's transadmittance
       phase at 4 kHz. The diode-tied OTA also couples its two inputs, so the model carries that
       coupling (``doc/design_notes.rst``, Coupling between the OTA inputs).
     - Pole 46.5, 49.5 and 45.6 kHz. Model Q 0.754, 0.760 and 0.765 against 0.751, 0.748 and
       0.762 on the transistors' step. fc_error_pct 0.76, 1.27 and 1.04 % (row model_agreement,
       at most 5 %).
   * - W3
     - Five go/no-go tests keep the largest code under 4 kHz, one code low half the time, and the
       tank's coil shorts ``rfin`` to ``vcm`` for the tester's levels.
     - serious
     - A sixth test on code + 1, and ``vcm`` and ``rfin`` from the tester's own sources with no
       tank. A characterised ratio of toggling amplitudes in place of sqrt(2) left the pin code
       one off at slow_cold and fast_hot, and the ``vcm`` tones of X5 replace it.
     - Pin code 11, 19 and 5, equal to the AC code at tt, slow_cold and fast_hot (pin-trim
       bench). Corners held at the pin code 3.798 to 4.169 kHz.
   * - W4
     - Parameters from each corner's own temperature alone would show the model's corner flat
       over temperature while the transistors drift.
     - serious
     - ``make model`` repeats the block runs at 0, 27 and 70 C and 1.62 and 1.98 V for each
       process corner, with the res_xhigh_po coefficient restored, interpolates between them,
       and holds the code from the 27 C, 1.8 V set.
     - Model against transistors at the 18 held points: 0.26 to 1.27 % (slow_cold, 0 C,
       1.62 V). Both stay within 3.77 to 4.17 kHz from 0 to 70 C.
   * - W5
     - A missing tail unit moves gm by 20 %, but the trim absorbs it and no row catches it.
     - serious
     - The planted fault ``c1_unit_on_out`` wires one C1 unit to out instead of n1. A slip that the
       trim absorbs is not planted.
     - The fault fails ``spec:filter_stability`` at every corner (overshoot 24.4 to 25.9 % against the 10 % row, faults check of ``signoff run signoff/lfwake.toml``). In a patched copy at
       tt the model bench reads C1 2675 fF and C2 3129 fF (3940 and 1858 fF without it), Q 1.245
       on the model and 1.237 on the transistors (0.754 and 0.751), code 6 instead of 11.

Layout
------

linear_ota is drawn by ``layout/linear_ota.tcl`` (``make layout``) and is 61.1 by 98.8 um. The
pair and its cascodes are common-centroid (ABBA) with dummies at the row ends, the two
bulk-driven followers and the two lvt diodes that tie their gates sit in their own n-wells side by
side and mirrored, the divider sources form a cross-quad, and the two lower devices of the mirror load sit side by
side at the centre of their row between the cascodes, with no dummies.
``signoff run signoff/linear_ota.toml`` finds zero DRC errors in both decks, matches LVS, and
meets its own row (gm at 20 nA of bias, 45 to 100 nS) at the three corners. The planted fault
``ota_cascode_gate_miswired`` fails lvs.

.. list-table::
   :header-rows: 1

   * - Figure, extracted OTA
     - tt
     - slow_cold
     - fast_hot
   * - OTA gm at 20 nA of bias (nS)
     - 78.3
     - 81.9
     - 71.9
   * - OTA input and output capacitance at 4 kHz (fF)
     - 123, 98
     - 123, 100
     - 124, 97
   * - Capacitance on n1 and out at 4 kHz, filter bench (fF)
     - 4028, 1795
     - 4506, 2016
     - 3592, 1608
   * - Code-16 corner at 80 nA (kHz)
     - 4.577
     - 4.286
     - 4.720
   * - Trimmed code, and its corner at 27 C and 1.8 V (kHz)
     - 11, 3.934
     - 19, 3.982
     - 5, 4.062

The OTA and capacitance figures are from the ota and filter benches and the codes from the trim
bench, all in ``make crossings`` (``signoff run verify/crossings.toml --only spec``). The
capacitance on out is the imaginary part of its admittance, so it also counts the excess phase of
OTA2, which closes its loop on out. Schematic and extracted figures were compared on the first
drawn OTA, whose followers were tied by nfets, where the extraction moved the code-16 corner by
-0.3 to -0.8 %, which the trim takes up. That comparison was not repeated for the diode tie.

Crossings and mismatch
----------------------

``make crossings`` runs each block's shortest bench, the trim, THD and decode benches and the
receiver's threshold bench once at the three corners and at eight crossings, with the extracted
OTA (``verify/crossings.toml``, kept out of CI). Its rows hold each point to the specification's
limits and to the plan's budgets. The crossings are ss at 1.62 V and 70 C with high passives, ff at
1.62 V and 70 C with low passives, sf and fs at 1.62 V and 0 C and at 1.98 V and 70 C with typical
passives, ss at 1.62 V and 0 C with low passives, and ff at 1.98 V and 70 C with high passives.
The ranges below span the three corners and the eight crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure (bound)
     - Range over the eleven points
     - Result
   * - Bit errors at 0.3 and 0.8 V, false wake-ups (0)
     - 0 and 0 at every point
     - met
   * - Sample margin (at least 75 us)
     - 98.2 us (slow_cold, 0.8 V) to 212.2 us
     - met
   * - Trimmed code (1 to 30)
     - 4 (ss, low passives) to 20
     - met
   * - Trimmed corner at 27 C and 1.8 V (3.876 to 4.124 kHz)
     - 3.934 to 4.062 kHz
     - met
   * - Trimmed corner held at the point (3.6 to 4.4 kHz)
     - 3.818 kHz (fs, 1.62 V, 0 C) to 4.169 kHz
     - met
   * - Corner drift from 27 C and 1.8 V (+/-6 %)
     - -3.50 % (fs, 1.62 V, 0 C) to +3.15 %
     - met
   * - THD (at most -36 dB, stretch -42 dB)
     - -52.0 to -49.0 dB (ss, low passives)
     - met, stretch met
   * - Start-up t90 (at most 200 us)
     - 44.2 to 66.1 us
     - met
   * - Step overshoot (at most 10 %)
     - 5.4 to 6.7 %
     - met
   * - DAC smallest step (at least 0 LSB)
     - 0.977 to 0.999 LSB
     - met
   * - OTA p+ to n-well forward bias (at most 200 mV)
     - 59.0 to 149.5 mV (sf, 1.62 V, 0 C)
     - met
   * - OTA gm over 0.8 Vpp, half span over mean (at most 10 %)
     - 2.5 to 3.5 %
     - met
   * - OTA divider pole (at least 80 kHz)
     - 85.9 to 94.4 kHz
     - met
   * - Code-16 corner at 80 nA (3.0 to 7.5 kHz)
     - 3.59 to 5.46 kHz
     - met
   * - Detector droop (6 to 8 mV/us) and ripple (at most 70 mVpp)
     - 6.16 to 7.73 mV/us, 50.1 to 65.5 mVpp (detector bench with the extracted OTA's 0.12 pF
       on env)
     - met
   * - Rising trip at the pin (150 to 200 mV)
     - 153.5 to 193.4 mV
     - met
   * - Release level at the pin (50 to 100 mV)
     - 57.3 (slow_cold) to 85.2 mV
     - met
   * - Comparator delay at 40 mV past its trip into 10 pF (at most 300 us)
     - 14.0 to 17.0 us
     - met
   * - Reference current (10 to 40 nA)
     - 16.6 to 25.6 nA
     - met
   * - Supply current (at most 2.2 uA)
     - 0.343 to 0.541 uA
     - met

Six cases were mended. The rising trip read 142.8 to 143.2 mV at the three 0 C crossings once
the threshold bench ramped slowly enough, and a fourth replica follower raised it
(``doc/design_notes.rst``, Rising trip at 0 C). The trim search could land on a false operating
point of the reference, and the THD deck drew another filter under mismatch (both in
``doc/design_notes.rst``, Receiver). Three budgets were missed at first: the release level (109.5
to 147.9 mV), the OTA forward bias (307 mV at sf, 1.62 V, 0 C) and the corner drift (-7.1 % at
sf, 1.98 V, 70 C). The comparator's wider hysteresis with two replicas at a density ratio of 6.6,
and the lvt diode tie of the OTA followers, mended all three. The attempts are recorded in
``doc/design_notes.rst`` (Release level, Junction bias at sf, 1.62 V, 0 C, and Corner drift at
the crossings).

``make mismatch`` runs ten fixed-seed mismatch samples of each of the following, with the extracted
OTA (``verify/mismatch.toml``). Every sample met its row.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst sample
   * - Decode at 0.3 V, slow_cold and fast_hot
     - 0 bit errors in every sample. Least margin 142.6 us (slow_cold, sample 5, fall
       232.4 us). Codes 17 to 21 at slow_cold and 4 to 6 at fast_hot.
   * - Start-up at tt, slow_cold and fast_hot
     - 64.1 us (slow_cold, sample 7)
   * - THD at tt
     - -50.42 dB (sample 1)

On 4 cores the simulations of ``make crossings`` took 486 s and those of ``make mismatch`` 257 s.
Both end in SIGNOFF PARTIAL, because they run the spec rows alone.
