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
       (``make model``) shows the fall growing to 318 us at 1.0 V at slow_cold, above the specified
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

The tables of this section were run before the wake guard, the env limit and the 36 x 36 um hold
MIM. The figures that these moved are in the review of the built receiver below and in the
datasheet's table of the crossings. ``make crossings`` runs each block's shortest bench, the trim,
THD and decode benches and the receiver's threshold bench once at the three corners and at eight
crossings, with the extracted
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

Review of the built receiver
----------------------------

The built receiver was read and run again outside the project, on the extracted OTA, with two
held-out patterns at the three corners and eight crossings and with cases that a patch meets on a
body. The figures below are from ``signoff sim signoff/lfwake.toml BENCH --corner CORNER`` unless
stated otherwise, with the wake guard, the env limit and the 36 x 36 um hold MIM in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - X1
     - A 20 us supply dip to 0.8 V at slow_cold woke the part with no field for 70 us, because
       the board's ``vcm`` sags, the replica follows it at once and the filter lags.
     - serious
     - ``wake_guard`` holds ``wake`` low after any supply event until the supply has been back in
       range for the hold time.
     - Supply-events bench (dips to 0, 0.8 and 1.2 V, 0.1 V steps, ramps of 1 us, 100 us and
       10 ms): 0 false wake-ups and 0 bit errors after the events at tt, slow_cold and fast_hot,
       and at the eight crossings (``signoff sim verify/crossings.toml supply_events --corner
       CROSSING``).
   * - X2
     - ``wake`` rose above half the momentary supply for up to 2.6 us during the 100 us
       power-up ramp at every corner, and the decode bench looked only from 0.5 ms.
     - serious
     - The guard holds ``wake`` low during the ramp. The supply-events bench counts edges from
       the time the supply passes 0.6 V.
     - Supply-events bench: 0 false wake-ups on each ramp at the three corners and the eight
       crossings.
   * - X3
     - A carrier above 0.8 V drove env to the supply, and the fall delay at 1.6 V left 13 us
       before the sample at slow_cold.
     - serious
     - A shunt limit on env (an hvt pfet below a knee one lvt diode under ``thr``) and 500 kohm
       in the follower's drain. Decode at 1.5 V is its own row and goal.
     - Decode at 1.5 V: 0 bit errors at tt, slow_cold, fast_hot and ff, 1.62 V, 70 C. Sample
       margin 73.9, 41.5, 115.3 and 113.0 us, so the 75 us goal is missed at tt and slow_cold. Three
       recorded attempts (``doc/design_notes.rst``, Strong fields) show it out of reach, and it
       stands in ``signoff/pending`` with its best figure. The tank's ring-down alone costs 32 us
       from 1.5 to 0.8 V.
   * - X4
     - The tester's window ramp started at ``vcm`` + 20 mV, so a part whose falling trip lay
       below it never fell and the bench stopped.
     - serious
     - The ramp runs from ``vcm`` - 50 mV to ``vcm`` + 250 mV and back, with 1 ms dwells.
     - Pin-trim bench under 10 mismatch samples at tt (``signoff sim verify/mismatch.toml
       pin_trim --corner tt``): every ramp crossed both trips, with the window centre 52.8 to
       84.1 mV above ``vcm``.
   * - X5
     - The out-of-reach record of the pin code was untrue, because a tone on ``vcm`` sees the
       comparator without the filter and cancels its dynamics.
     - serious
     - The bit tests use an ``rfin`` tone of sqrt(2)·b4k·a200/b200 from the smallest toggling
       ``vcm`` tones. The characterised ratio, its bench and the pending row went.
     - Pin-trim bench: pin codes 11, 19 and 5 equal the AC search's at tt, slow_cold and
       fast_hot. Under 10 samples at tt the corner at the pin code lies within its bound in every
       sample (least margin 0.93 %), and three samples took the neighbouring code within 0.25 %
       of a tie.
   * - X6
     - The block benches biased their blocks from ideal current sources, and the datasheet's
       droop came from them. In the receiver the ripple reached 74 mVpp at fast_hot.
     - serious
     - The detector, comparator, OTA and filter benches bias their block from
       ``ptat_reference``, and the filter from the DAC too. The hold MIM is 36 x 36 um.
     - Detector bench: droop 5.70, 4.19 and 7.90 mV/us and ripple 46.2, 38.7 and 60.0 mVpp at
       tt, slow_cold and fast_hot. The ripple and the droop's ceiling hold at the three corners and
       eight crossings, and the droop's 6 mV/us floor does not at six of the eleven points, because the PTAT sink and the MIM's corner spread the
       droop 1.9:1 against the floor's 1.33:1. The floor stood for the fall delay, which the
       decode margin holds directly (82.8 us at slow_cold, 0.8 V). The floor is listed in
       ``signoff/pending``.
   * - X7
     - The model as shipped is not the part: stale defaults, no subcircuit with the receiver's
       pins.
     - serious
     - ``lfwake_model`` with parameter files per corner.
     - Not built yet. It is listed in ``signoff/pending``.
   * - X8
     - The keyed-off carrier limit of 50 mV had no mismatch run behind it.
     - serious
     - The release level is printed under the threshold row's 30 samples (row release_level),
       and the datasheet's limit is its -3 sigma value at the worst crossing.
     - Threshold bench, 30 samples at tt: the release reads 67.1 mV on average with a sigma of
       15.7 mV, 19.9 mV at the mean less three sigma (row release_level). At the crossings
       (``signoff sim verify/crossings.toml threshold --corner CROSSING``) the release is
       57.7 mV at its lowest (fs, 1.62 V, 0 C), so the keyed-off limit is 10 mV peak.
   * - X9
     - The decode record ended 100 us after the last bit, so a ``wake`` stuck high after the
       pattern passed, and the measurement read the module's own pattern.
     - moderate
     - The record runs one bit past the pattern, whose zero is sampled and whose fall is
       timed. The pattern is an argument.
     - ``tests/test_waveform.py`` and ``tests/test_measure.py``: a record with ``wake`` stuck high
       after a pattern that ends in one fails with one bit error, and another pattern decodes
       only when it is passed.
   * - X10
     - A detuned tank leaves less than 0.3 V at ``rfin`` from a field that gives 0.3 V tuned.
     - minor
     - The datasheet states the tolerance and the field it costs.
     - Decode with the tuning capacitor scaled by 0.95, 0.98, 1.02 and 1.05 at the three corners:
       0.239, 0.290, 0.268 and 0.216 V at ``rfin``, and no bit error in any run.
   * - X11
     - Magic extracts the driven wells by area only, so the OTA input reads 123 fF against 137 fF
       with the kit's well diodes.
     - minor
     - Stated in the capacitance budget (``doc/design_notes.rst``, Well capacitance in the
       extraction). The trim takes up the 0.9 % corner shift.
     - None beyond the statement.
   * - X12
     - The README called the OTA's mirror load interleaved, the datasheet gave a 99.1 um height
       and the README a DAC bound of above 0 LSB.
     - minor
     - The documents now describe the mirror load's two lower devices side by side at the
       row's centre with no dummies, the 98.8 um height, and a bound of at least 0 LSB.
     - Reading.
   * - X13
     - At slow_cold rest the OTA's tie sink has 8 mV above vdsat, and the THD row tests the input
       only to vdd - 0.3 V.
     - minor
     - The OTA bench sweeps a follower to vdd - 0.05 V as well and prints vds - vdsat of the tie
       sink and the output cascode.
     - OTA bench: tie sink least -8.5 mV (slow_cold, away from the top of the range), output
       cascode least 61.6 mV (fast_hot), junction forward bias at most 105.8 mV, over the range
       that a 1.5 V field reaches at the three corners and ff, 1.62 V, 70 C.
   * - X14
     - ``scripts/trim.py`` held two benches and every helper, ``decode.py`` doubled as the
       stimulus library, and the pin-trim ratio was a copied constant.
     - minor
     - ``run_setup.py`` holds the run set-up and the deck and kit helpers, ``stimulus.py`` the
       supply, pins and keyed field, and each bench script holds one bench. ``make test`` prints
       a line as each bench run starts (``scripts/progress.py``).
     - Reading, and ``tests/test_progress.py``.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - Y1
     - During a dip to 0 V nothing powered can reset a hold MIM to vss, so the hold shrinks after
       the dip.
     - serious
     - The hold MIM hangs from vdd. A collapse alone still left the hold released, because the
       junctions on the hold node clamp it 0.45 V below vss during the dip, so a drop detector
       that needs no bias resets it (``doc/design_notes.rst``, Wake guard).
     - Supply-events bench, dip to 0 V: no false wake-up at the three corners and eight crossings.
   * - Y2
     - A guard that counts from the reference lets go at 1.05 to 1.3 V on a 10 ms ramp, where the
       filter sits below its input floor.
     - serious
     - The guard counts only above a level of 1.21 to 1.45 V (two hvt pfet diodes and an nfet)
       and resets below it.
     - Supply-events bench, 1 us and 10 ms ramps: no false wake-up at the three corners and eight
       crossings.
   * - Y3
     - A timer on the PTAT current with a fixed or vdd-following trip spreads 2.1:1 or more.
     - serious
     - The trip is a copy of iref times a copy of the reference resistor, so the hold goes as
       C R. The units that set it are W2 L8.
     - Hold 484 us at tt, 617 us at slow_cold and 348 us at fast_hot, 346 to 555 us at the eight
       crossings (with the first W1 L4 units), and under ten mismatch samples 454 to 517 us at tt, 576 to
       664 us at slow_cold and 328 to 368 us at fast_hot (``signoff sim verify/mismatch.toml
       supply_events``, row guard_hold).
   * - Y4
     - A limit at env_off + 0.9 V costs 20 to 38 us of droop at 1.5 V, and lies above the
       filter's top at slow_cold.
     - serious
     - The shunt's knee lies one lvt diode below ``thr``. Its 1 nA point sits 0.67 to 0.75 V above
       env_off over the corners.
     - At 1.5 V env averages env_off + 0.85 to 0.91 V, and its ripple tops come within 0.055 to
       0.17 V of the supply, so the plan's vdd - 0.3 V is not met. At ff, 1.62 V, 70 C a 0.8 V
       field alone lifts env's tops to vdd - 0.256 V, so no limit that leaves the 0.8 V field
       alone can meet it (``doc/design_notes.rst``, Strong fields).
   * - Y5
     - The pin trim holds env 64 mV above the AC search's level, and under mismatch a part near a
       tie takes the other neighbour.
     - serious
     - Code equality is held at the three corners, and under mismatch the bound is on the corner
       at the pin code.
     - See X5.
   * - Y6
     - An unstarved Schmitt stage crossing a slow ramp draws microamps.
     - minor
     - The Schmitt stage's pull-up is a 1.0 nA copy of iref.
     - The guard draws 8.5 nA released and 10.3 nA while it holds at tt, besides the 5.2 nA of
       the reference's guard output. Supply bench: 0.434 uA at tt.
   * - Y7
     - The part draws 0.29 to 0.54 uA by trim code, so a fixed model supply current is wrong.
     - minor
     - The model subcircuit scales its supply current by code.
     - Not built yet, with X7.

Review of the receiver with the guard, the env limit and the trim through vcm
-----------------------------------------------------------------------------

The cells, benches and documents of the guarded receiver were read, CI was run on a clean clone,
and the receiver was run outside the project through body cases, held-out patterns, slow supply
ramps and mismatch. The rows below are the findings that the part's stand-alone work answers.
Z5, Z7, Z8, Z9 and Z10 (figures from older circuits, block benches loaded as in the receiver,
the datasheet's customer sections, a second pattern and the least field at fast_hot) are not
built yet, and stand in ``signoff/pending``. Figures are from ``signoff sim signoff/lfwake.toml
BENCH --corner CORNER`` at tt, slow_cold and fast_hot unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - Z1
     - A 1.5 V field swings ``rfin`` 0.5 V past each rail and puts -2.2 V across the follower's
       gate and source.
     - serious
     - ``field_limiter`` shunts the tank to ``vcm`` once ``rfin`` passes a rail, with each knee
       set by a replica on the reference's 5 nA, so the threshold cancels. Its wells follow the
       lower or higher of ``rfin`` and ``vcm``.
     - Decode at 1.5 and 3 V: ``rfin_excess_v`` 0.088 to 0.216 V, ``terminal_v`` at most the supply (1.62, 1.8 and 1.98 V), rows
       ``rfin_excess`` and ``terminal_voltage``.
   * - Z2
     - The soft env limit lets env reach env_off + 0.9 V at fast_hot, and the fall delay grows
       with the field.
     - serious
     - A cascode XMC feeds the follower's drain from a level one low-density lvt diode above a
       replica of ``thr`` that reads the detector's own half of the supply, so env cannot rise
       more than 0.25 to 0.34 V above env_off, with no added current.
     - Decode at 0.3, 0.8, 1.5 and 3 V: ``env_max_v`` 0.207 to 0.334 V, least margin 120.7 us (slow_cold, 3 V), rows
       ``env_ceiling`` and ``decode_margin`` with goals at 75 and 100 us.
   * - Z3
     - The fixture's ideal vdd/2 behind 1 kOhm stands for a divider of about 450 uA on a board.
     - serious
     - ``vcm_bias`` holds ``vcm`` on the board's 10 nF, and the fixture keeps only the tank and
       the capacitor.
     - The decode, supply-events, supply, threshold, start-up and detector benches run on the
       part's own ``vcm``. Supply current 0.468 uA at tt (goal at most 0.48 uA).
   * - Z4
     - The out-of-reach record of the 1.5 V margin was not true.
     - serious
     - The record is withdrawn (``doc/design_notes.rst``, Env ceiling).
     - Margin at 1.5 V 139.4 us (tt), 122.7 us (slow_cold) and 153.4 us (fast_hot).
   * - Z6
     - ``guard_hold`` counted from min(1.62 V, 0.99 vdd), not from the guard's level.
     - minor
     - The hold counts from the level detector's output ``y`` letting go on the 100 us ramp.
     - Supply-events bench: hold 485.7 us (tt), 610.8 us (slow_cold) and 362.2 us (fast_hot). Tests of the hold at 1.62, 1.8 and 1.98 V in
       ``tests/test_supply_events.py``.
   * - Z11
     - The guard's level spread 1.21 to 1.45 V, so it let go at 1.27 V on a slow ramp.
     - serious
     - 7/8 of the supply against a bandgap voltage of the kit's pnp and four PTAT steps.
     - Level 1.499 to 1.505 V at the three corners and 1.463 to 1.543 V under ten mismatch
       samples a corner (the guard and the reference alone, run outside the repository).
       Supply-events bench with a brown-out to 1.40 V and a 2 ms return: ``release_vdd_v``
       1.602 V (tt), 1.584 V (slow_cold) and 1.584 V (fast_hot), row ``release_supply``.
   * - Z12
     - A dip inside a keyed-on bit left a runt of 4.4 to 94 us on ``wake``.
     - serious
     - The guard lets go only while ``data`` is low.
     - Supply-events bench with a 20 us dip to 0.8 V 550 us into a 1.2 ms carrier burst:
       ``runts`` 0 at the three corners, row ``runts``. A dip just after ``wake`` rises still
       leaves a runt, which no circuit can avoid, because the guard resets on the supply whatever
       ``data`` does and a pin driven from a supply at 0.8 V cannot stay high.
   * - Z13
     - Trapezoidal integration rang ``wake`` 235 mV past the rails, and one mismatch sample's
       resistor copy sat on the false root.
     - moderate
     - Gear integration in every run, with at most 0.1 us steps under a carrier; ``.ic`` on the
       copy where a deck starts from a steady supply; every command bench fails on a saved node
       more than 0.3 V past a rail for more than 1 us, other than nodes that a cell's comment
       names.
     - Every command bench at the three corners; ``tests/test_rails.py``.

Review of the plan for a part that stands alone
-----------------------------------------------

The plan for the limiter, the tank return and the ceiling was reviewed by hand and in numpy
before the cells were drawn up. P4 belongs to the wake-pattern mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - P1
     - A passive stack cannot fit the window from 0.76 to 0.96 V, and the knee passes 0.4 mA
       peaks.
     - serious
     - Replica-set knees at the rails, shunts of W120 L0.15 sized for 0.4 mA.
     - ``pin_peak_v`` at 0.8 V 0.767 to 0.790 V (row ``pin_peak``, at least 0.76 V); ``rfin_excess_v``
       at 3 V 0.197 to 0.216 V.
   * - P2
     - 36 uA takes 275 us to charge 10 nF at fast_hot, against a 328 us hold.
     - moderate
     - A boost of 167 to 241 uA that tapers off at ``half``.
     - ``vcm_error_mv`` 0.34 mV (tt), 1.22 mV (slow_cold) and 0.39 mV (fast_hot) at the releases on a settled supply (row ``vcm_error``).
   * - P3
     - A strong ``vcm`` output fights the tester's 50 Ohm source at each tone crossing.
     - serious
     - A settled drive of a few nA, and a window that closes the boost 12 to 20 ms after
       power-up.
     - Pin-trim bench with the bias in place: pin code 12 at tt and 5 at fast_hot, equal to the AC code, and 20 against 19 at slow_cold, in
       ``signoff/pending`` after three attempts (``doc/design_notes.rst``, Pin code with the ceiling).
   * - P4
     - The wake-pattern mode's bit clock is no better than the held corner.
     - moderate
     - Not built yet.
     - None yet.
