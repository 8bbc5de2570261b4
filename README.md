# lfwake

lfwake is a 125 kHz on-off-keyed wake-up receiver for a wearable patch chip on SKY130. It slices the field of a reader into data on the `wake` pin, from a weak field of 300 mV carrier peak at the pin to a reader against the skin at 0.8 V, and draws about 0.47 uA from a 1.8 V supply. A parallel LC tank (2 mH, Q 20, 810 pF) sits between `rfin` and the mid-supply return `vcm`, which the part holds itself, so the board needs only the tank and a 10 nF capacitor. An input limiter keeps `rfin` within reach of the rails for fields up to 3 V. A MOS envelope detector turns the carrier into a baseband level, a second-order gm-C low-pass of wide-linear-range subthreshold OTAs cleans it, and a hysteresis comparator slices it against a threshold taken from a replica of the detector. A wake guard holds `wake` low from power-up and after any supply event until its level detector has let go and a hold of 300 to 700 us has passed, so a patch on a body never wakes its host on a supply dip. A PTAT beta-multiplier reference biases every block, and a 5-bit current DAC trims the filter corner once at 27 C.

The OTA is the design's core. Each input drives the n-well of a bulk-driven pfet_01v8_lvt in a pseudo-resistive divider of pfets, so a large input swing reaches a weak-inversion nfet pair as a few tens of millivolts, and gm stays within 10 % of its centre value over a 0.8 Vpp input range (5.6 % at worst, ota bench on the extracted OTA at the sf, 1.62 V, 0 C crossing, `signoff sim verify/crossings.toml ota --corner sf_1v62_0c`).

The [datasheet](doc/datasheet.rst) is the user guide: pins, operating conditions, characteristics over the corners, the main curves, the tester's trim procedure and application notes.

```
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
```

## Results

Every figure is from `signoff run signoff/lfwake.toml`, with the worst value over the corners and conditions that the row names. linear_ota is drawn ([layout](#layout)), and every row that holds it simulates its extracted netlist (capacitance only). The other seven blocks are simulated from their schematics with estimated wire loads ([views](#views)). The model rows compare the Verilog-A model (`model/lfwake.va`), fitted at each corner by the model bench, with those transistors.

| Row | Limit | Figure | Worst at | Source | Command |
|---|---|---|---|---|---|
| Supply current, 1.8 V, 27 C | at most 2.2 uA (stretch 1 uA) | 0.468 uA | tt | extracted OTA | `signoff sim signoff/lfwake.toml supply --corner tt` |
| Supply current with the limiter, `vcm_bias` and the guard's level (project goal) | at most 0.48 uA | 0.468 uA | tt | extracted OTA | `signoff sim signoff/lfwake.toml supply --corner tt` |
| Filter corner, trimmed at 27 C, held at 0 and 70 C, 1.62 and 1.98 V | 3.6 to 4.4 kHz | 3.909 to 4.182 kHz | slow_cold 0 C 1.62 V, tt 70 C 1.98 V | extracted OTA | `make trim CORNER=slow_cold TEMP=0 VDD=1.62` |
| Filter THD, 0.8 Vpp, 500 Hz, sine centred midway between 0.45 V and vdd - 0.3 V (0.885, 0.975 and 1.065 V at 1.62, 1.8 and 1.98 V) | at most -36 dB (stretch -42 dB) | -49.4 dB | slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml thd --corner slow_cold` |
| Decode 10110010 at 2 kb/s, 0.3 and 0.8 V, typical | 0 bit errors | 0 | tt | extracted OTA | `make sim CORNER=tt` |
| Decode, every corner | 0 bit errors | 0 | all | extracted OTA | `make sim CORNER=slow_cold` |
| Decode sample margin at 0.3, 0.8, 1.5 and 3 V, at the trimmed code (project goals) | at least 75 us, and 100 us | 120.7 us | slow_cold, 3 V | extracted OTA | `signoff sim signoff/lfwake.toml decode --corner slow_cold --at carrier=3` |
| Decode at 1.5 and 3 V open-circuit field (project goal) | 0 bit errors | 0 | all | extracted OTA | `signoff sim signoff/lfwake.toml decode --corner slow_cold --at carrier=3` |
| `rfin` beyond either rail at 1.5 and 3 V (project goal) | at most 0.3 V | 0.216 V | tt, 3 V | extracted OTA | `signoff sim signoff/lfwake.toml decode --corner tt --at carrier=3` |
| Largest voltage between two terminals of a MOS device on `rfin` or `vcm`, 1.5 and 3 V (project goal) | at most 1.98 V | 1.98 V, the supply | fast_hot | extracted OTA | `signoff sim signoff/lfwake.toml decode --corner fast_hot --at carrier=3` |
| Carrier peak reaching `rfin` from a 0.8 V field (project goal) | at least 0.76 V | 0.767 V | slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml decode --corner slow_cold --at carrier=0.8` |
| Largest env above env_off, 0.3 to 3 V (project goal) | at most 0.35 V | 0.334 V | fast_hot, 3 V | extracted OTA | `signoff sim signoff/lfwake.toml decode --corner fast_hot --at carrier=3` |
| Supply events with no field: edges of `wake` above half the supply (project goal) | 0 | 0 | all | extracted OTA | `signoff sim signoff/lfwake.toml supply_events --corner slow_cold` |
| Pattern after the supply events (project goal) | 0 bit errors | 0 | all | extracted OTA | `signoff sim signoff/lfwake.toml supply_events --corner slow_cold` |
| Wake guard hold from its level detector after a 100 us ramp (project goal) | 300 to 700 us | 362 to 610 us | fast_hot, slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml supply_events --corner fast_hot` |
| Lowest supply at a release of the wake guard (project goal) | at least 1.45 V | 1.584 V | slow_cold, fast_hot | extracted OTA | `signoff sim signoff/lfwake.toml supply_events --corner slow_cold` |
| Pulses of wake shorter than 100 us through the supply events (project goal) | 0 | 0 | all | extracted OTA | `signoff sim signoff/lfwake.toml supply_events --corner slow_cold` |
| `vcm` from its final value at a release of the guard on a settled supply (project goal) | at most 5 mV | 1.22 mV | slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml supply_events --corner slow_cold` |
| Threshold sigma at the carrier, 30 samples | at most 30 mV | 10.7 mV | tt | extracted OTA | `signoff sim signoff/lfwake.toml threshold --corner tt --samples 30` |
| Release level, mean less three sigma of 30 samples (project row) | printed | 49.7 mV | tt | extracted OTA | `signoff sim signoff/lfwake.toml threshold --corner tt --samples 30` |
| Bias start-up, 90 % within | at most 200 us | 64.3 us | slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml startup --corner slow_cold` |
| Filter step overshoot | at most 10 % | 6.6 % | fast_hot | extracted OTA | `signoff sim signoff/lfwake.toml step --corner fast_hot` |
| DAC smallest step, 20 samples | at least 0 LSB | 0.83 LSB | slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml dac --corner slow_cold` |
| Model against transistors, filter corner | within 5 % | 1.33 % | slow_cold | model and extracted OTA | `signoff sim signoff/lfwake.toml model --corner slow_cold` |
| Model receiver decodes at 0.3 and 0.8 V (project goal) | 0 bit errors | 0 | all | model | `signoff sim signoff/lfwake.toml model --corner tt` |
| Model's worst wake delays against the transistors' (project goal) | within 8 us | rise +0.6 us, fall -1.0 us | fast_hot rise, slow_cold fall | model and extracted OTA | `signoff sim signoff/lfwake.toml model --corner slow_cold` |
| Pin trim code against the AC search's (project goal) | 0 codes | 1 code, pending | slow_cold (tt and fast_hot 0) | extracted OTA | `signoff sim signoff/lfwake.toml pin_trim --corner slow_cold` |
| Corner held at the pin code (project goal) | 3.6 to 4.4 kHz | 3.911 to 4.217 kHz | tt, slow_cold | extracted OTA | `signoff sim signoff/lfwake.toml pin_trim --corner slow_cold` |
| Part rejected by the tester's final check (project goal) | 0 | 0 | all | extracted OTA | `signoff sim signoff/lfwake.toml pin_trim --corner tt` |
| Pin code's corner under 10 mismatch samples, within half a step plus 1 % of 4 kHz (outside CI) | margin at least 0 % | 0.98 %, and the pin code equal to the AC code in every sample | tt, sample 2 | extracted OTA | `signoff sim verify/mismatch.toml pin_trim --corner tt --samples 10` |
| Wake guard hold under 10 mismatch samples a corner (outside CI, run before the limiter and `vcm_bias` were in) | 300 to 700 us | 344.9 to 655.3 us | fast_hot, slow_cold | extracted OTA | `signoff sim verify/mismatch.toml supply_events` |
| `vcm` at the guard's release under 10 mismatch samples at tt (outside CI) | at most 5 mV | 0.077 mV | sample 8 | extracted OTA | `signoff sim verify/mismatch.toml supply_events --corner tt --samples 10` |

The wake guard sits between the comparator and the pin. It times its hold on a 2.2 pF MIM from vdd against a copy of the reference resistor, so the hold goes as R C. A level detector resets it below 1.50 V, where 7/8 of the supply crosses a bandgap of the kit's pnp and four PTAT steps, and a drop detector that needs no bias resets it on a deep dip, when the reference has stopped. The level detector lets go after the supply is back above its level, so at slow_cold the guard releases 0.94 ms after the start of a 100 us supply ramp (`signoff sim signoff/lfwake.toml supply_events --corner slow_cold`, record ramp_100us). The guard lets go only while the comparator's output is low, so it never starts `wake` partway through a bit. An event that comes while `wake` is high cuts that pulse short, and a dip just after `wake` rises leaves a pulse shorter than 100 us. The supply-events bench runs the receiver on its own `vcm` and the board's 10 nF through supply ramps of 1 us, 100 us and 10 ms, dips to 0, 0.8 and 1.2 V for 20 us, 0.1 V steps, a brown-out to 1.40 V with a 2 ms return and a 20 us dip inside a carrier burst, in three records, and then decodes the pattern at 0.3 V ([doc/design_notes.rst](doc/design_notes.rst), Wake guard, and Guard level and release). The detector holds env under a ceiling 0.25 to 0.34 V above its carrier-off level: a cascode feeds the follower's drain from a level one low-density lvt diode above a replica of `thr` that reads the detector's own half of the supply, so env cannot rise past it, and a field above about 0.45 V no longer slows the release. An input limiter shunts the tank to `vcm` once `rfin` passes a rail, with knees set by replicas on the reference's 5 nA, so fields up to 3 V open-circuit leave `rfin` within 0.3 V of the rails and the pattern decodes with more than 100 us left before the sample ([doc/design_notes.rst](doc/design_notes.rst), Input limiter and Env ceiling). `vcm_bias` holds the tank's return at half the supply on the board's 10 nF with a few nA once settled, and a boost of 167 to 241 uA that switches itself off charges the capacitor within the guard's hold after power-up and after a supply event ([doc/design_notes.rst](doc/design_notes.rst), Tank return).

The decode bench searches the trim code first with the AC search, and then runs the pattern at that code and at the corner's own supply and temperature. It counts each wake-up with no field between 0.5 ms and the first bit as a bit error, and prints the rise and fall delays of `wake` and the time left before the bit sample by the later of them.

The model bench finds the trimmed code, measures the blocks at that code and corner (OTA gm, linear range and excess phase, the capacitances on n1 and out and the coupling between each OTA's inputs at 4 kHz, the detector's follower, sink and hold, the comparator's trips and delay), writes them into the model's instance lines, and compares the model filter with the transistor filter. It also decodes the pattern through the model receiver. The planted fault `c1_unit_on_out` (one C1 unit wired to out) fails the overshoot row at every corner (24.4 to 25.9 %) and moves the model bench's C1 and C2 from 3940 and 1858 fF to 2675 and 3129 fF, and the model's Q from 0.754 to 1.245 (transistors 0.751 to 1.237), at tt in a patched copy ([doc/design_review.rst](doc/design_review.rst), W5).

The pin-trim bench runs the tester's procedure through `rfin`, `vcm` and `wake` ([datasheet](doc/datasheet.rst), Trim procedure). A tone on `vcm` reaches only the replica gates, so the comparator sees it with no filter in its path, and the ratio of the smallest toggling `vcm` tones at 4 kHz and 200 Hz carries the comparator's own dynamics. The 4 kHz `rfin` test tone is taken from that ratio, so no characterised constant is needed, and the pin code equals the AC search's code at tt and fast_hot but lies one code above it at slow_cold, where the AC corner at code 20 lies 0.28 % beyond the tie of the tester's last test, within the tester's reading error of about 0.6 % ([doc/design_notes.rst](doc/design_notes.rst), Pin code with the ceiling). The corner at the pin code still lies within 4.02 to 4.22 kHz there. Under ten mismatch samples at tt, with the ceiling on the detector's own half of the supply, the pin code equals the AC code in every sample, and every sample's corner lies at least 0.98 % inside its bound ([doc/design_notes.rst](doc/design_notes.rst), Pin code with the ceiling).

Outside CI, `make crossings` holds the same rows and the design budgets at eight crossings of process, supply, temperature and passives and at the three corners, and `make mismatch` runs ten mismatch samples of decode, start-up, THD, the pin trim and the guard's hold. With the limiter, the ceiling, `vcm_bias` and the guard's new level in, the detector bench was run at the eleven points and decode at 3 V at ff, 1.62 V, 70 C, and the supply-events bench under ten mismatch samples at tt. After the ceiling took its level from the detector's own half of the supply, decode at 3 V at ff, 1.62 V, 70 C, the supply-events mismatch samples at tt and the detector bench at tt were run again, and the eleven-point detector runs were not, since that change leaves the sink and the capacitance on env as they were. The droop's 6 mV/us floor is missed at seven points, as listed in the pending list ([doc/design_notes.rst](doc/design_notes.rst), Droop at the crossings with the ceiling). The other benches of `make crossings` and `make mismatch` were last run on the receiver before these four parts, and were not run again. `make model` runs the model's long records: bit errors and delays against carrier level from 0.1 to 1.0 V, and the corner from 0 to 70 C with the code held, each at the three corners ([datasheet](doc/datasheet.rst), Typical curves). They were run with the ceiling and the limiter in the model, before `vcm_bias` was.

What is not met stands in [signoff/pending](signoff/pending), which CI prints.

## Views

Each block has the views below. A block without layout is simulated from its schematic with estimated wire loads in every receiver row.

| Block | Schematic | Layout | DRC | LVS | Extracted simulation | Model |
|---|---|---|---|---|---|---|
| `ptat_reference` | `cells/ptat_reference.spice` | not drawn | | | | bias taken as measured in the model's block runs |
| `trim_dac` | `cells/trim_dac.spice` | not drawn | | | | bias taken as measured at the trimmed code |
| `envelope_detector` | `cells/envelope_detector.spice` | not drawn | | | | `lfwake_detector` in `model/lfwake.va` |
| `linear_ota` | `cells/linear_ota.spice` | `layout/linear_ota.tcl` | 0 errors, KLayout deck and Magic | match, netgen | every row of `lfwake.toml` that holds it (capacitance only) | transconductor of `lfwake_filter` |
| `gmc_lowpass` (level) | `cells/gmc_lowpass.spice` | not drawn | | | its two OTAs | `lfwake_filter` |
| `hysteresis_comparator` | `cells/hysteresis_comparator.spice` | not drawn | | | | `lfwake_comparator` |
| `wake_guard` | `cells/wake_guard.spice` | not drawn | | | | none |
| `field_limiter` | `cells/field_limiter.spice` | not drawn | | | | `lfwake_limiter` in `model/lfwake.va` |
| `vcm_bias` | `cells/vcm_bias.spice` | not drawn | | | | `lfwake_bias` in `model/lfwake.va` |
| `lfwake` (top) | `cells/lfwake.spice` | not drawn | | | with the drawn OTA | the three modules, wired in the model bench |

## Layout

![linear_ota layout](doc/linear_ota.png)

`make layout` draws linear_ota into `build/layout/linear_ota.gds` from the kit's device generators, by the Magic script `layout/linear_ota.tcl` (61.1 by 98.8 um). Every device sits in its own guard ring. From the top, the rows hold the mirror load (its two lower devices side by side at the centre of the row between their cascodes, with no dummies), the divider sources as a cross-quad, the two bulk-driven followers in their own n-wells (mirrored), the lvt pfet diodes that tie the followers' gates, each in its own n-well, the cascodes and the input pair (each ABBA with dummies at the ends), the tail units, and the bias units. `signoff run signoff/linear_ota.toml` checks DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen, and the OTA's gm on the extracted netlist at the three corners, with the nbias diode fed from the reference's schematic (68.7, 78.3 and 90.6 nS at slow_cold, tt and fast_hot). The picture is made by `$PYTHON_EXE scripts/layout_png.py`.

## Set-up and use

The project needs `ngspice` 45, OpenVAF, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command that judges every row against the locked limits in `signoff/lfwake.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy pytest matplotlib
make test
```

| Target | What it does |
|---|---|
| `make sim CORNER=tt` | Runs the whole receiver on the decode bench at one corner |
| `make corners` | Runs every row at the three corners, with mismatch where a row asks for it |
| `make trim CORNER=tt TEMP=27 VDD=1.8` | Searches the trim code at 27 C and 1.8 V, then prints the code and the corner held at TEMP and VDD |
| `make crossings` | Runs the block, trim and decode benches once at each crossing of process, supply, temperature and passives (`verify/crossings.toml`, outside CI) |
| `make mismatch` | Runs the short fixed-seed mismatch runs of decode, startup, THD, the pin trim and the guard's hold (`verify/mismatch.toml`, outside CI) |
| `make layout` | Draws linear_ota into `build/layout/` |
| `make extract` | Matches the drawn OTA and writes its extracted netlist (`signoff extract`) |
| `make model-build` | Compiles `model/lfwake.va` with OpenVAF into `build/model/lfwake.osdi`, on every run |
| `make model` | Builds the model, then runs its long records at the three corners (`model_records` bench, about 3 minutes on 3 cores) and writes `doc/model_sensitivity.*`, `doc/model_trim_temperature.*` and `doc/filter_response.csv` |
| `make datasheet` | Runs every row at the three corners into `build/datasheet/signoff`, then writes the characteristics table of `doc/datasheet.rst`, `doc/startup.png` and `doc/filter_response.png` (`scripts/datasheet.py`) |
| `make test` | Runs the pytest suite, draws the layout, builds the model, then `signoff run` on each configuration in `signoff/`, printing a line as each bench run starts |

`.ci/run` installs what the tests use and calls `make test`.

## Corners

| Name | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | 0 C | high |
| fast_hot | ff | 1.98 V | 70 C | low |

## Files

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: the eight blocks, the filter level `gmc_lowpass` and the top `lfwake` |
| `benches/` | ngspice testbenches, one a figure group, and the reader tank model |
| `scripts/` | One bench a script (trim, THD, decode, supply events, pin trim, the model bench and its long records), the run set-up (`run_setup.py`), the stimulus (`stimulus.py`), the waveform measurements, the progress lines of `make test`, the datasheet generator and the layout picture (Python) |
| `model/` | Verilog-A model of the detector, filter and comparator |
| `layout/` | Magic script of the drawn linear_ota |
| `signoff/` | The sign-off configurations (`lfwake.toml` for the receiver, `linear_ota.toml` for the drawn OTA), the locked limits and the pending list |
| `verify/` | Configurations of the crossings and mismatch runs, kept out of CI |
| `tests/` | pytest tests of the scripts, and planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes, the model's records (CSV, each naming its generator on its first line) and the PNG plots |

## Trim

The trim code is binary, with trim4 as the MSB, and the corner rises with the code. The search sets each bit from the MSB down and keeps it while the corner measured from env to filt stays at or below 4 kHz, then takes whichever of the final code and the next is closer to 4 kHz. That takes six AC runs at 27 C and 1.8 V. The code is then held at every temperature and supply. Note that ngspice 45 leaves out the body temperature coefficient of res_xhigh_po. The trim, THD, decode, pin-trim and model benches put back the kit's tc1 and tc2 on every res_xhigh_po body, for the resistor corner that the run's header names, and say so in their log. The other benches (supply, threshold, startup, step, dac and the block benches) run without it, so their reference current is about 1.1 % high at 0 C and 1.8 % low at 70 C against the kit's coefficients (reference bench, tt, which prints both: `signoff sim signoff/lfwake.toml reference --corner tt`).

That AC search needs env and filt, which no pin reaches. A tester trims the part through `rfin`, `vcm` and `wake` instead, by the procedure in the [datasheet](doc/datasheet.rst), which the pin-trim bench runs at each corner.

The receiver holds no logic. Its trim pins are static, so it has no logic bench, OpenROAD flow or logic fault.
