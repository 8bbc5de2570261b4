# lfwake

lfwake is a 125 kHz on-off-keyed wake-up receiver for a wearable patch chip on SKY130. It slices the field of a reader into data on the `wake` pin, from a weak field of 300 mV carrier peak at the pin to a reader against the skin at 0.8 V, and draws about 0.42 uA from a 1.8 V supply. A parallel LC tank (2 mH, Q 20, 810 pF) sits between `rfin` and the mid-supply return `vcm`. A MOS envelope detector turns the carrier into a baseband level, a second-order gm-C low-pass of wide-linear-range subthreshold OTAs cleans it, and a hysteresis comparator slices it against a threshold taken from a replica of the detector. A PTAT beta-multiplier reference biases every block, and a 5-bit current DAC trims the filter corner once at 27 C.

The OTA is the design's core. Each input drives the n-well of a bulk-driven pfet_01v8_lvt in a pseudo-resistive divider of pfets, so a large input swing reaches a weak-inversion nfet pair as a few tens of millivolts, and gm stays within 9 % over a 0.8 Vpp input range.

```
            tank to vcm
  rfin ──► envelope_detector ──env──► gmc_lowpass ──filt──► hysteresis_comparator ──► wake
  vcm  ──►   (replica on vcm) ──thr────────────────────────────────▲
                                           ▲ ibias
  ptat_reference ──iref_dac──► trim_dac ───┘  (trim4..trim0, static pins)
        ├──────────iref_det──► envelope_detector
        └──────────iref_cmp──► hysteresis_comparator
```

## Results

Every figure is from `signoff run signoff/lfwake.toml` on the schematic netlists, with the worst value over the corners and conditions that the row names. No figure is yet from an extracted layout or from the model.

| Row | Limit | Figure | Worst at | Source | Command |
|---|---|---|---|---|---|
| Supply current, 1.8 V, 27 C | at most 2.2 uA (stretch 1 uA) | 0.425 uA | tt | schematic | `signoff sim signoff/lfwake.toml supply --corner tt` |
| Filter corner, trimmed at 27 C, held at 0 and 70 C, 1.62 and 1.98 V | 3.6 to 4.4 kHz | 3.81 to 4.24 kHz | slow_cold 70 C 1.98 V, tt 0 C 1.62 V | schematic (the row asks for the extracted OTA, which is not drawn yet) | `make trim CORNER=slow_cold TEMP=70 VDD=1.98` |
| Filter THD, 0.8 Vpp, 500 Hz | at most -36 dB (stretch -42 dB) | -42.2 dB | fast_hot | schematic | `signoff sim signoff/lfwake.toml thd --corner fast_hot` |
| Decode 10110010 at 2 kb/s, 0.3 and 0.8 V, typical | 0 bit errors | 0 | tt | schematic | `make sim CORNER=tt` |
| Decode, every corner | 0 bit errors | 0 | all | schematic | `make sim CORNER=slow_cold` |
| Threshold sigma at the carrier, 30 samples | at most 30 mV | 12.2 mV | tt | schematic | `signoff sim signoff/lfwake.toml threshold --corner tt --samples 30` |
| Bias start-up, 90 % within | at most 200 us | 64.1 us | slow_cold | schematic | `signoff sim signoff/lfwake.toml startup --corner slow_cold` |
| Filter step overshoot | at most 10 % | 6.7 % | fast_hot | schematic | `signoff sim signoff/lfwake.toml step --corner fast_hot` |
| DAC smallest step, 20 samples | above 0 LSB | 0.81 LSB | slow_cold | schematic | `signoff sim signoff/lfwake.toml dac --corner slow_cold` |
| Model against transistors, filter corner | within 5 % | not measured | | | the model is not built yet |

What is not built yet stands in [signoff/pending](signoff/pending), which CI prints: the Verilog-A model and its agreement row, the drawn OTA, two of the planted faults, the datasheet, a trim through the pins, and the runs at the crossings.

## Set-up and use

The project needs `ngspice` 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command that judges every row against the locked limits in `signoff/lfwake.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy pytest matplotlib
make test
```

| Target | What it does |
|---|---|
| `make sim CORNER=tt` | Runs the whole receiver on the decode bench at one corner |
| `make corners` | Runs every row at the three corners, with mismatch where a row asks for it |
| `make trim CORNER=tt TEMP=27 VDD=1.8` | Searches the trim code at 27 C and 1.8 V, then prints the code and the corner held at TEMP and VDD |
| `make test` | Runs the pytest suite, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `extract`, `model`, `datasheet` | Not built yet. They stop with an error |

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
| `cells/` | One subcircuit a file: the five blocks, the filter level `gmc_lowpass` and the top `lfwake` |
| `benches/` | ngspice testbenches, one a figure group, and the reader tank model |
| `scripts/` | Trim search, THD and the waveform measurements (Python) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the scripts, and planted faults in `tests/faults/` |
| `doc/` | Design review and design notes |

## Trim

The trim code is binary, with trim4 as the MSB, and the corner rises with the code. The search sets each bit from the MSB down and keeps it while the corner measured from env to filt stays at or below 4 kHz, then takes whichever of the final code and the next is closer to 4 kHz. That takes six AC runs at 27 C and 1.8 V. The code is then held at every temperature and supply. Note that ngspice 45 leaves out the body temperature coefficient of res_xhigh_po. The trim, THD and decode benches put back the kit's tc1 and tc2 on every res_xhigh_po body and say so in their log. The other benches (supply, threshold, startup, step, dac and the block benches) run without it, so their reference current is about 1.1 % high at 0 C and 1.8 % low at 70 C against the kit's coefficients (reference bench, tt, which prints both: `signoff sim signoff/lfwake.toml reference --corner tt`).
