#!/usr/bin/env python3
"""Verilog-A model against the transistors"""

import contextlib
import io
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from decode import RECORD  # noqa: E402
from measure import DATA_START, ENV_REST, IREF_DESIGN, PATTERN, measure_decode  # noqa: E402
from model_blocks import (SOURCE, STEP, WRITE, blocks_folder, fresh, measure_blocks,  # noqa: E402
                          say)
from model_measure import corner_hz, q_from_overshoot, step_overshoot  # noqa: E402
from spice import Session, SimulationError, figures  # noqa: E402
from run_setup import ROOT, check_block_rails, start_run  # noqa: E402
from stimulus import CARRIER_STEP, keyed_field, supply_ramp  # noqa: E402
from trim import trimmed_code  # noqa: E402
from waveform import MeasurementError, column, level_rise, read_table  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "lfwake.osdi")
FILTER_CELL = os.path.join(ROOT, "cells", "gmc_lowpass.spice")
CARRIERS = (0.3, 0.8)
MODEL_STEP_TIME = 0.5e-3
MODEL_STEP_STOP = 2.0e-3
MIM_DENSITY = 2e-15

MODEL_CARDS = """.model detector_model lfwake_detector
.model filter_model lfwake_filter
.model comparator_model lfwake_comparator
.model limiter_model lfwake_limiter
.model vcm_model lfwake_vcm"""


def model_parameters(blocks):
    """Instance parameters of the model's detector, filter and comparator, from the block figures."""
    return {
        "detector": (f"isink={blocks.isink:.6g} tilt={blocks.tilt:.6g} hold={blocks.hold:.6g} slope={blocks.slope:.6g} "
                     f"vgs={blocks.vcm - blocks.env_off:.6g} offset={blocks.thr_offset:.6g} ceiling={blocks.ceiling:.6g} "
                     f"cslope={blocks.cslope:.6g} cdrain={blocks.cdrain:.6g}"),
        "filter": (f"gm={blocks.gm:.6g} vlin={blocks.vlin:.6g} pole={blocks.pole:.6g} "
                   f"c1={blocks.c1:.6g} c2={blocks.c2:.6g} cx={blocks.cx:.6g}"),
        "comparator": (f"offset={blocks.cmp_offset:.6g} half={blocks.cmp_half:.6g} "
                       f"tau={blocks.cmp_tau:.6g} rout={blocks.rout:.6g}"),
        "limiter": (f"ineg={blocks.ineg:.6g} sneg={blocks.sneg:.6g} "
                    f"ipos={blocks.ipos:.6g} spos={blocks.spos:.6g}"),
        "vcm": (f"ratio={blocks.vcm_ratio:.6g} idrive={blocks.vcm_drive:.6g} vdrive={blocks.vcm_vdrive:.6g} "
                f"iboost={blocks.vcm_boost:.6g} vboost={blocks.vcm_vboost:.6g} switchoff={blocks.vcm_switchoff:.6g}"),
    }


def model_filter(folder, blocks):
    """Corner and step Q of the model filter, driven as the transistor filter was."""
    deck = os.path.join(folder, "model_filter.sp")
    with open(deck, "w") as handle:
        handle.write(f"""* model filter at code {blocks.code}
{MODEL_CARDS}

* filter from a {SOURCE} source at the carrier-off level, with a small step
vin source 0 dc {blocks.env_off:.6f} ac 1
vstep stepped source pwl(0 0 {MODEL_STEP_TIME:g} 0 {MODEL_STEP_TIME + 1e-6:g} {STEP:g})
rsource stepped in {SOURCE}
nfilter in filt filter_model {model_parameters(blocks)["filter"]}
.end
""")
    response = fresh(folder, "model_ac.txt")
    step = fresh(folder, "model_step.txt")
    with Session(deck, folder, os.path.join(folder, "model_filter.log")) as session:
        session.step([
            "ac dec 50 100 100k",
            *WRITE,
            "let gain = abs(v(filt)/v(in))",
            f"wrdata {response} gain",
            f"tran 1u {MODEL_STEP_STOP:g} 0 1u",
            "let filt = v(filt)",
            f"wrdata {step} filt",
        ])
    table = read_table(os.path.join(folder, response))
    fc = corner_hz(column(table, "frequency"), column(table, "gain"))
    table = read_table(os.path.join(folder, step))
    q = q_from_overshoot(step_overshoot(column(table, "time"), column(table, "filt"), MODEL_STEP_TIME))
    return fc, q


def carrier_label(carrier):
    return f"{carrier:g}".replace(".", "v")


def decode_deck(blocks, carrier):
    parameters = model_parameters(blocks)
    return f"""* model receiver, {carrier:g} V carrier
.param vdd={blocks.vdd:g}
.include {ROOT}/benches/reader_tank.sp
{MODEL_CARDS}
.options method=gear

* supply ramp
{supply_ramp()}

* keyed field
{keyed_field(carrier)}

* model vcm bias, limiter, detector, filter and comparator, loaded by the wake pin
nvcm vdd 0 vcm vcm_model {parameters["vcm"]}
nlimiter vdd 0 rfin vcm limiter_model {parameters["limiter"]}
ndetector rfin vcm env thr detector_model {parameters["detector"]}
nfilter env filt filter_model {parameters["filter"]}
ncomparator vdd 0 filt thr wake comparator_model {parameters["comparator"]}
cload wake 0 10p
.save v(vdd) v(wake) v(rfin) v(vcm) v(env)
.end
"""


def decode_figures(table, vdd):
    """The decode bench's figures on a model record, which has no reference current."""
    # Give the record the design current, because the decode measurement checks a reference
    # window that only the transistors have.
    table = dict(table, iref=np.full_like(column(table, "time"), IREF_DESIGN))
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        measure_decode(table, vdd, PATTERN)
    result = figures(printed.getvalue())
    missing = [name for name in ("bit_errors", "rise_us", "fall_us") if name not in result]
    if missing:
        raise MeasurementError(f"the decode measurement printed no {', '.join(missing)}")
    return result


def model_decode(folder, blocks, carrier):
    """Decode figures of the model receiver behind the reader tank at one carrier level."""
    label = carrier_label(carrier)
    deck = os.path.join(folder, f"model_decode_{label}.sp")
    with open(deck, "w") as handle:
        handle.write(decode_deck(blocks, carrier))
    wave = fresh(folder, f"model_decode_{label}.txt")
    with Session(deck, folder, os.path.join(folder, f"model_decode_{label}.log")) as session:
        session.step([
            f"tran {CARRIER_STEP:g} {RECORD:g} 0 {CARRIER_STEP:g}",
            *WRITE,
            "let wake = v(wake)",
            "let rfin = v(rfin)",
            "let vcm = v(vcm)",
            "let supply = v(vdd)",
            "let env = v(env)",
            f"wrdata {wave} wake rfin vcm supply env",
        ])
    table = read_table(os.path.join(folder, wave))
    check_block_rails(table, {"wake": "wake", "rfin": "rfin", "vcm": "vcm", "env": "env"}, "supply")
    result = decode_figures(table, blocks.vdd)
    result["env_max_v"] = env_rise(table)
    return result


def env_rise(table):
    """env's largest rise over its level in the 100 us before the first bit, as the decode bench reads it."""
    time = column(table, "time")
    return level_rise(time, column(table, "env"), DATA_START - ENV_REST, DATA_START, time[-1])


def combine_carriers(decoded):
    """Bit errors summed and delays at their worst over carriers, beside each carrier's own."""
    if not decoded:
        raise MeasurementError("no carrier was decoded")
    result = {"model_bit_errors": 0, "rise_us": None, "fall_us": None}
    for carrier, figures_at in decoded.items():
        label = carrier_label(carrier)
        result["model_bit_errors"] += int(figures_at["bit_errors"])
        result[f"bit_errors_{label}"] = int(figures_at["bit_errors"])
        for name in ("pin_peak_v", "env_max_v"):
            if name in figures_at:
                result[name.replace("_v", f"_{label}_v")] = figures_at[name]
        for name in ("rise_us", "fall_us"):
            result[name.replace("_us", f"_{label}_us")] = figures_at[name]
            if result[name] is None or figures_at[name] > result[name]:
                result[name] = figures_at[name]
    return result


def mim_area_ff(text, node):
    """MIM capacitance on a node of the filter cell from drawn area at 2 fF/um2, printed for comparison."""
    total = 0.0
    pattern = r"(?im)^x\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)"
    for match in re.finditer(pattern, text):
        if match.group(1).lower() == node:
            total += float(match.group(2)) * float(match.group(3)) * MIM_DENSITY * 1e15
    if total == 0:
        raise MeasurementError(f"no MIM capacitor on {node}")
    return total


def parameter_figures(blocks, cell_text):
    """Every figure that the model took, in the units of its name."""
    return {
        "gm_ns": blocks.gm * 1e9,
        "vlin_mv": blocks.vlin * 1e3,
        "pole_khz": blocks.pole * 1e-3,
        "c1_ff": blocks.c1 * 1e15,
        "c2_ff": blocks.c2 * 1e15,
        "cx_ff": blocks.cx * 1e15,
        "c_out_read_ff": blocks.c_out_read * 1e15,
        "c1_mim_area_ff": mim_area_ff(cell_text, "n1"),
        "c2_mim_area_ff": mim_area_ff(cell_text, "out"),
        "env_off_v": blocks.env_off,
        "vgs_mv": (blocks.vcm - blocks.env_off) * 1e3,
        "isink_na": blocks.isink * 1e9,
        "sink_tilt_pct_v": blocks.tilt * 100,
        "hold_pf": blocks.hold * 1e12,
        "droop_mv_us": blocks.isink / blocks.hold * 1e-3,
        "slope_mv": blocks.slope * 1e3,
        "ceiling_mv": blocks.ceiling * 1e3,
        "env_ceiling_mv": blocks.env_ceiling * 1e3,
        "ceiling_slope_mv": blocks.cslope * 1e3,
        "drain_ff": blocks.cdrain * 1e15,
        "limiter_vss_ua": blocks.ineg * 1e6,
        "limiter_vss_slope_mv": blocks.sneg * 1e3,
        "limiter_vdd_ua": blocks.ipos * 1e6,
        "limiter_vdd_slope_mv": blocks.spos * 1e3,
        "vcm_level_mv": (blocks.vcm_ratio - 0.5) * blocks.vdd * 1e3,
        "vcm_drive_na": blocks.vcm_drive * 1e9,
        "vcm_drive_range_mv": blocks.vcm_vdrive * 1e3,
        "vcm_boost_ua": blocks.vcm_boost * 1e6,
        "vcm_boost_range_mv": blocks.vcm_vboost * 1e3,
        "vcm_switchoff_mv": blocks.vcm_switchoff * 1e3,
        "thr_offset_mv": blocks.thr_offset * 1e3,
        "ramp_offset_mv": blocks.ramp_offset * 1e3,
        "ramp_half_mv": blocks.ramp_half * 1e3,
        "cmp_offset_mv": blocks.cmp_offset * 1e3,
        "cmp_half_mv": blocks.cmp_half * 1e3,
        "cmp_tau_us": blocks.cmp_tau * 1e6,
        "cmp_delay_us": blocks.delay * 1e6,
        "cmp_edge_us": blocks.edge * 1e6,
        "rout_kohm": blocks.rout * 1e-3,
    }


def print_figures(result):
    """Print a bench's figures, once every run behind them has passed."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main():
    run, status = start_run()
    if run is None:
        return status

    # Collect every figure first and print them only once all runs have passed.
    result = {}
    try:
        if not os.path.exists(OSDI):
            raise SimulationError(f"{OSDI} is missing; run make model-build")

        # find the trimmed code as the tester would
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            code, _ = trimmed_code(run)
        result.update(figures(printed.getvalue()))

        blocks = measure_blocks(run, code)
        folder = blocks_folder(run, blocks.temp, blocks.vdd)

        # compare the model filter with the transistors
        say("model filter")
        fc_model, q_model = model_filter(folder, blocks)
        result["fc_error_pct"] = 100 * abs(fc_model / blocks.fc_transistor - 1)
        result["fc_model_khz"] = fc_model * 1e-3
        result["fc_transistor_khz"] = blocks.fc_transistor * 1e-3
        result["q_model"] = q_model
        result["q_transistor"] = blocks.q_transistor

        # decode the pattern through the model receiver
        decoded = {}
        for carrier in CARRIERS:
            say(f"model receiver at {carrier:g} V carrier")
            decoded[carrier] = model_decode(folder, blocks, carrier)
        result.update(combine_carriers(decoded))

        result.update(parameter_figures(blocks, open(FILTER_CELL).read()))
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
