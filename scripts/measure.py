#!/usr/bin/env python3
"""Figures of the receiver benches"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import (MeasurementError, carrier_peak_before, column, decode,  # noqa: E402
                      false_wakes, first_crossing, level_rise, peak_amplitude, rail_excess,
                      read_table, terminal_voltage)

PATTERN = "10110010"
DATA_START = 1.0e-3
BIT_TIME = 500e-6
SAMPLE_DELAY = 375e-6
QUIET_START = 0.5e-3
CARRIER_PERIOD = 8e-6
IREF_DESIGN = 20e-9
IREF_WINDOW = (0.5, 2.0)
ENV_REST = 100e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DUT_NODES = "vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake"


def reference_ok(table, when):
    """Reference current at a given time, and whether it lies in its window."""
    current = float(abs(column(table, "iref")[column(table, "time") <= when][-1]))
    low, high = IREF_WINDOW
    return current, low * IREF_DESIGN <= current <= high * IREF_DESIGN


def input_devices(folder=None):
    """MOS devices of the receiver with a terminal on rfin or vcm, from the cells' netlists."""
    from terminals import load_cells, mos_on_nets
    cells = load_cells(folder or os.path.join(ROOT, "cells"), "lfwake")
    return mos_on_nets(cells, "lfwake", DUT_NODES.split(), "xdut", ["rfin", "vcm"])


def measure_strong_field(table, devices):
    """rfin past the rails, the largest voltage on an input device, and env's rise over env_off."""
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    rfin = column(table, "v(rfin)")
    print(f"rfin_excess_v = {rail_excess(time, rfin, supply, time[0], time[-1]):.4f}")
    worst, device = terminal_voltage(table, devices)
    print(f"worst device {device}, of {len(devices)} on rfin and vcm", file=sys.stderr)
    print(f"terminal_v = {worst:.4f}")
    env = column(table, "v(xdut.env)")
    rise = level_rise(time, env, DATA_START - ENV_REST, DATA_START, time[-1])
    print(f"env_max_v = {rise:.4f}")


def measure_decode(table, vdd, pattern, devices=None):
    time = column(table, "time")
    wake = column(table, "wake")
    rfin = column(table, "rfin")
    vcm = column(table, "vcm")

    iref, good = reference_ok(table, DATA_START)
    print(f"iref_na = {iref * 1e9:.3f}")
    errors, rise, fall = decode(time, wake, pattern, DATA_START, BIT_TIME, SAMPLE_DELAY, vdd)

    # count wake-ups with no field as errors
    wakes, high = false_wakes(time, wake, QUIET_START, DATA_START, vdd)
    print(f"false_wakes = {wakes}")
    print(f"false_wake_us = {high * 1e6:.2f}")
    errors += wakes
    if not good:
        print("reference current outside 0.5x to 2x of 20 nA, so every bit is counted wrong")
        errors = len(pattern) + 1
    stop = DATA_START + len(pattern) * BIT_TIME
    print(f"pin_peak_v = {peak_amplitude(time, rfin, vcm, DATA_START, stop):.4f}")
    if devices is not None:
        measure_strong_field(table, devices)
    print(f"bit_errors = {errors}")

    # print delays only when every edge was found, the last fall included, else a whole bit
    framed = "0" + pattern + "0"
    wanted_rise = sum(1 for a, b in zip(framed, framed[1:]) if a == "0" and b == "1")
    wanted_fall = sum(1 for a, b in zip(framed, framed[1:]) if a == "1" and b == "0")
    rise_worst = max(rise) if len(rise) == wanted_rise and rise else BIT_TIME
    fall_worst = max(fall) if len(fall) == wanted_fall and fall else BIT_TIME
    print(f"rise_us = {rise_worst * 1e6:.2f}")
    print(f"fall_us = {fall_worst * 1e6:.2f}")
    print(f"margin_us = {(SAMPLE_DELAY - max(rise_worst, fall_worst)) * 1e6:.2f}")


def measure_threshold(table, vdd, turn):
    time = column(table, "time")
    wake = column(table, "wake")
    rfin = column(table, "rfin")
    vcm = column(table, "vcm")

    iref, good = reference_ok(table, 0.3e-3)
    print(f"iref_na = {iref * 1e9:.3f}")
    rising = first_crossing(time, wake, vdd / 2, +1, after=0.3e-3)
    if not good or rising is None or rising > turn:
        reason = "reference current out of window" if not good else "wake never rose on the up ramp"
        print(f"{reason}, so the threshold is printed as 1000 mV")
        print("vth_mv = 1000")
        return
    vth = carrier_peak_before(time, rfin, vcm, rising, CARRIER_PERIOD)
    print(f"vth_mv = {vth * 1e3:.2f}")

    falling = first_crossing(time, wake, vdd / 2, -1, after=turn)
    if falling is None:
        print("wake never fell on the down ramp")
        print("hyst_mv = 1000")
        return
    vtl = carrier_peak_before(time, rfin, vcm, falling, CARRIER_PERIOD)
    print(f"vtl_mv = {vtl * 1e3:.2f}")
    print(f"hyst_mv = {(vth - vtl) * 1e3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["decode", "threshold"])
    parser.add_argument("--wave", help="wrdata file (default: KIND.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--turn", type=float, default=1.8e-3, help="end of the up ramp, s")
    parser.add_argument("--pattern", default=PATTERN, help="sent bits (default: %(default)s)")
    parser.add_argument("--strong", action="store_true", help="also print rfin past the rails, terminal_v and env_max_v")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    wave = options.wave or os.path.join(folder, f"{options.kind}.txt")
    vdd = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    print(f"measuring {options.kind} from {wave} at vdd {vdd} V", file=sys.stderr)
    try:
        table = read_table(wave)
        if options.kind == "decode":
            measure_decode(table, vdd, options.pattern, input_devices() if options.strong else None)
        else:
            measure_threshold(table, vdd, options.turn)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
