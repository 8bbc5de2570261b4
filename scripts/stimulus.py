"""Supply, trim pin and keyed field stimulus of the receiver benches"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import BIT_TIME, DATA_START, PATTERN  # noqa: E402

BITS = 5
EDGE = 2e-6
RAMP = 100e-6
CARRIER_HZ = 125e3
COIL_RATIO = 20

# Gear integration damps the Q 20 tank at coarser steps: a 0.8 V field reached rfin as 0.733 V
# with 0.2 us steps and 0.793 V with 0.1 us (trapezoidal, 0.797 V).
CARRIER_STEP = 0.1e-6


def key_pwl(pattern=PATTERN, start=DATA_START, bit_time=BIT_TIME, edge=EDGE):
    """PWL points of the keying envelope, 0 or 1, with edges of the given length."""
    points = [(0.0, 0)]
    level = 0
    for index, bit in enumerate(pattern):
        wanted = int(bit)
        if wanted != level:
            when = start + index * bit_time
            points += [(when, level), (when + edge, wanted)]
            level = wanted
    if level:
        when = start + len(pattern) * bit_time
        points += [(when, 1), (when + edge, 0)]
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def pin_ties(code):
    """Trim pins tied through 1 k to vdd or vss for a code."""
    return "\n".join(f"rtrim{bit} {'vdd' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in range(BITS))


def supply_ramp(ramp=RAMP):
    """Supply from 0 V to vdd over the ramp, through 1 Ohm."""
    return f"""vsource supply 0 pwl(0 0 {ramp:g} {{vdd}})
rsource supply vdd 1"""


def keyed_field(carrier, pattern=PATTERN, start=DATA_START, tune=1.0):
    """The reader's keyed field, of a carrier peak on rfin with the tank tuned, through the reader tank.

    tune scales the tuning capacitor.
    """
    return f"""vkey key 0 pwl({key_pwl(pattern, start)})
bemf emf 0 v = {carrier / COIL_RATIO:g} * v(key) * sin(2*3.14159265*{CARRIER_HZ:g}*time)
xtank vdd emf rfin vcm reader_tank tune={tune:g}"""
