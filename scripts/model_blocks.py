"""Block runs for the Verilog-A model"""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import IREF_DESIGN, IREF_WINDOW  # noqa: E402
from model_measure import (admittance_matrix, boost_fit, ceiling_fit, class_a_fit, comparator_trips,  # noqa: E402
                           corner_hz, droop_rate, edge_time, excess_pole, filter_capacitance, fit_comparator, follower_slope,
                           node_capacitance, q_from_overshoot, rail_knee, sink_tilt, step_overshoot, switch_delay,
                           tanh_range)
from spice import Session, SimulationError, figures  # noqa: E402
from run_setup import (FILTER_PROBE, RECEIVER_PROBE, ROOT, guard_nodeset, header_at, netlist_at,  # noqa: E402
                       reference_na, say, string_nodeset)
from stimulus import pin_ties, supply_ramp  # noqa: E402
from waveform import MeasurementError, column, read_table  # noqa: E402

PROBE_HZ = 4e3
CARRIER_HZ = 125e3
LOW_HZ = 10.0
SOURCE = "10k"
LOAD = 10e-12
FOLLOWER_PROBE = "@m.xdut.xdetector.xmf.msky130_fd_pr__nfet_01v8_lvt[id]"
DRAIN = "xdut.xdetector.drain"
# rfin lifted far past the ceiling, and the extra sink for a second point on the cascode
CEILING_LIFT = 0.5
CEILING_PULL = 7
# rfin past each rail for the limiter's slope
LIMITER_PAST = 0.1
# vcm held off its level, the board's capacitor, the source's resistance for the free level, and the ramp record
VCM_OFFSETS = (10e-3, 50e-3)
BOARD = 10e-9
FREE = 1e10
VCM_RECORD = 0.6e-3
SPARE_PROBE = "@m.xspare.xm7.msky130_fd_pr__pfet_01v8[id]"
EXTRA_SINK = 15e-9
LIFT = 0.3

# filter step and OTA ramps
STEP = 50e-3
OTA_RAMPS = ((0.05e-3, 0.85e-3), (0.9e-3, 1.7e-3))
STEP_TIME = 2.0e-3
STEP_STOP = 3.5e-3
SPAN = 0.8

# detector pulse and comparator triangle
PULSE_START = 100e-6
PULSE_LENGTH = 20e-6
PULSE_HEIGHT = 0.5
DROOP_WINDOW = (8e-6, 38e-6)
# The triangle and steps go 60 mV past the widest trips (+/- 39 mV), so every trip is overdriven.
TRIANGLE = 100e-3
RAMP_START = 0.2e-3
RAMP_LENGTH = 2.0e-3
EDGE = 1e-6
STEP_UP = 4.4e-3
STEP_DOWN = 4.7e-3
TRANSIENT_STOP = 5.0e-3


@dataclass
class Blocks:
    """Block figures at one process corner, temperature, supply and code, in SI units."""

    code: int
    temp: float
    vdd: float
    gm: float
    vlin: float
    pole: float
    c1: float
    c2: float
    cx: float
    c_out_read: float
    env_off: float
    vcm: float
    isink: float
    tilt: float
    hold: float
    slope: float
    ceiling: float
    cslope: float
    cdrain: float
    env_ceiling: float
    thr_offset: float
    ramp_offset: float
    ramp_half: float
    cmp_offset: float
    cmp_half: float
    cmp_tau: float
    rout: float
    edge: float
    delay: float
    fc_transistor: float
    q_transistor: float
    ineg: float
    sneg: float
    ipos: float
    spos: float
    vcm_ratio: float
    vcm_drive: float
    vcm_vdrive: float
    vcm_boost: float
    vcm_vboost: float
    vcm_switchoff: float


def values_of(session, commands, names):
    """Run commands and return the named figures that they print, failing on any missing."""
    printed = figures(session.step(commands))
    missing = [name for name in names if name not in printed]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return [printed[name] for name in names]


def complex_value(session, commands, expression):
    """Run commands, then return a complex expression of the last analysis."""
    real, imaginary = values_of(session, commands + [
        f"let value_re = real({expression})",
        f"let value_im = imag({expression})",
        "print value_re value_im",
    ], ["value_re", "value_im"])
    return complex(real, imaginary)


def fresh(folder, name):
    """A wrdata file name in folder, with any earlier file of that name removed."""
    path = os.path.join(folder, name)
    if os.path.exists(path):
        os.remove(path)
    return name


WRITE = ["set wr_singlescale", "set wr_vecnames"]


def detector_deck(header_text, netlist, code):
    pulse_end = PULSE_START + PULSE_LENGTH
    return f"""* detector and comparator at code {code}
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
vsupply vdd 0 {{vdd}}

* static trim pins
{pin_ties(code)}

* board return and a pulse on rfin, each through 1 kohm
vcm cmsource 0 {{vdd/2}}
rcm cmsource vcm 1k
vpulse rfsource cmsource pwl(0 0 {PULSE_START:g} 0 {PULSE_START + EDGE:g} {PULSE_HEIGHT:g} {pulse_end:g} {PULSE_HEIGHT:g} {pulse_end + EDGE:g} 0)
vlift rflift rfsource dc 0
rrf rflift rfin 1k
xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
cwake wake 0 10p

* extra sink on env for the follower slope, and an injection on the follower's drain
ienv xdut.env 0 dc 0
idrain 0 {DRAIN} dc 0 ac 0

* comparator and wake guard on a reference of their own, inn through the replica's impedance, inp through the filter's
xspare vdd 0 spare_dac spare_det iref_spare spare_grd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vinn innsource 0 dc {{vdd/2}}
rinn innsource inn 6.8meg
cinn inn 0 5f
vtriangle inpsource innsource pwl(0 {-TRIANGLE:g} {RAMP_START:g} {-TRIANGLE:g} {RAMP_START + RAMP_LENGTH:g} {TRIANGLE:g}
+ {RAMP_START + 2 * RAMP_LENGTH:g} {-TRIANGLE:g} {STEP_UP:g} {-TRIANGLE:g} {STEP_UP + EDGE:g} {TRIANGLE:g}
+ {STEP_DOWN:g} {TRIANGLE:g} {STEP_DOWN + EDGE:g} {-TRIANGLE:g})
rinp inpsource inp 1meg
cinp inp 0 5f
xcomparator vdd 0 inp inn iref_spare trip_data hysteresis_comparator
xguard vdd 0 spare_grd trip_data trip wake_guard
cwire_data trip_data 0 3f
cwire_grd spare_grd 0 5f
ctrip trip 0 10p

{string_nodeset("xdut.xreference")}
{string_nodeset("xspare")}
{guard_nodeset("xdut.xguard")}
{guard_nodeset("xguard")}
.save v(vcm) v(xdut.env) v(xdut.thr) v({DRAIN}) v(inpsource) v(innsource) v(trip)
.save {RECEIVER_PROBE} {SPARE_PROBE} {FOLLOWER_PROBE}
.end
"""


def measure_detector(folder, header_text, netlist, code, vdd):
    """Detector and comparator figures at a code, from one ngspice process."""
    deck = os.path.join(folder, "detector.sp")
    with open(deck, "w") as handle:
        handle.write(detector_deck(header_text, netlist, code))

    with Session(deck, folder, os.path.join(folder, "detector.log")) as session:
        # take the carrier-off levels
        reference_na(session, RECEIVER_PROBE)
        spare, env_off, thr, vcm, follower = values_of(session, [
            f"let spare_na = abs({SPARE_PROBE})*1e9",
            "let env_off = v(xdut.env)",
            "let thr = v(xdut.thr)",
            "let vcm_level = v(vcm)",
            f"let follower = {FOLLOWER_PROBE}",
            "print spare_na env_off thr vcm_level follower",
        ], ["spare_na", "env_off", "thr", "vcm_level", "follower"])
        low, high = (ratio * IREF_DESIGN * 1e9 for ratio in IREF_WINDOW)
        if not low <= spare <= high:
            raise SimulationError(f"the comparator's reference gives {spare:.3f} nA")

        # pull more current from env for the follower slope
        env_extra, follower_extra = values_of(session, [
            f"alter ienv dc = {EXTRA_SINK:g}",
            "op",
            "let env_extra = v(xdut.env)",
            f"let follower_extra = {FOLLOWER_PROBE}",
            "print env_extra follower_extra",
            "alter ienv dc = 0",
        ], ["env_extra", "follower_extra"])

        # lift vcm and rfin together for the sink's rise with env
        env_high, follower_high = values_of(session, [
            f"alter vcm dc = {vcm + LIFT:.6f}",
            "op",
            "let env_high = v(xdut.env)",
            f"let follower_high = {FOLLOWER_PROBE}",
            "print env_high follower_high",
            f"alter vcm dc = {vcm:.6f}",
        ], ["env_high", "follower_high"])

        # lift rfin past the ceiling, then pull more through the cascode
        ceiling_points = []
        for pull in (0, CEILING_PULL):
            env_lift, drain_lift, thr_lift, cascode = values_of(session, [
                f"alter vlift dc = {CEILING_LIFT:g}",
                f"alter ienv dc = {pull * follower:.6g}",
                "op",
                "let env_lift = v(xdut.env)",
                f"let drain_lift = v({DRAIN})",
                "let thr_lift = v(xdut.thr)",
                f"let cascode = {FOLLOWER_PROBE}",
                "print env_lift drain_lift thr_lift cascode",
            ], ["env_lift", "drain_lift", "thr_lift", "cascode"])
            ceiling_points.append((drain_lift - thr_lift, cascode))
            if pull == 0:
                env_ceiling = env_lift - thr_lift
        session.step(["alter ienv dc = 0", "alter vlift dc = 0", "op"])

        # inject into the drain at the carrier for its capacitance
        drain_impedance = complex_value(session, [
            "alter idrain ac = 1",
            f"ac lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}",
            "alter idrain ac = 0",
        ], f"v({DRAIN})")

        # pulse rfin and run the comparator triangle
        say(f"detector pulse and comparator triangle around inn = {thr:.4f} V")
        wave = fresh(folder, "detector.txt")
        session.step([
            f"alter vinn dc = {thr:.6f}",
            f"tran 0.5u {TRANSIENT_STOP:g} 0 0.5u",
            *WRITE,
            "let env = v(xdut.env)",
            "let difference = v(inpsource) - v(innsource)",
            "let trip = v(trip)",
            f"wrdata {wave} env difference trip",
        ])
    table = read_table(os.path.join(folder, wave))
    time = column(table, "time")
    trip = column(table, "trip")

    # fit the follower and the hold
    slope = follower_slope((env_off, follower), (env_extra, follower_extra))
    release = PULSE_START + PULSE_LENGTH + EDGE
    droop = droop_rate(time, column(table, "env"), release + DROOP_WINDOW[0], release + DROOP_WINDOW[1])
    tilt = sink_tilt((env_off, follower), (env_high, follower_high))
    ceiling, cslope = ceiling_fit(ceiling_points, follower)
    cdrain = node_capacitance(drain_impedance, CARRIER_HZ)

    # The droop is read above env_off, where the sink has risen by its tilt.
    window = (time >= release + DROOP_WINDOW[0]) & (time <= release + DROOP_WINDOW[1])
    sink_in_window = follower * (1 + tilt * (float(np.mean(column(table, "env")[window])) - env_off))

    # read the comparator's trips, delay and pin edge
    ramp_offset, ramp_half = comparator_trips(time, column(table, "difference"), trip, vdd)
    edge = (edge_time(time, trip, vdd, +1, after=STEP_UP) + edge_time(time, trip, vdd, -1, after=STEP_DOWN)) / 2
    delay = (switch_delay(time, trip, vdd, +1, STEP_UP) + switch_delay(time, trip, vdd, -1, STEP_DOWN)) / 2
    rout = edge / (math.log(9) * LOAD)

    # fit the bistable state to the ramp trips and the step delay
    offset, half, tau = fit_comparator(ramp_offset, ramp_half, delay, TRIANGLE, 2 * TRIANGLE / RAMP_LENGTH,
                                       EDGE, math.log(2) * rout * LOAD)

    say(f"env_off {env_off:.4f} V, thr {thr:.4f} V, sink {follower * 1e9:.2f} nA, "
        f"droop {droop * 1e-3:.3f} mV/us, ceiling thr + {ceiling:.4f} V, drain {cdrain * 1e15:.0f} fF, "
        f"hysteresis +/-{half * 1e3:.2f} mV, tau {tau * 1e6:.2f} us")
    return {
        "env_off": env_off, "vcm": vcm, "isink": follower, "tilt": tilt, "hold": sink_in_window / droop, "slope": slope,
        "ceiling": ceiling, "cslope": cslope, "cdrain": cdrain, "env_ceiling": env_ceiling,
        "thr_offset": thr - env_off, "ramp_offset": ramp_offset, "ramp_half": ramp_half,
        "cmp_offset": offset, "cmp_half": half, "cmp_tau": tau, "rout": rout, "edge": edge, "delay": delay,
    }


def ramp_pwl(window, span):
    start, stop = window
    return f"0 0 {start:g} 0 {stop:g} {span:.4f} {stop + EDGE:g} 0"


def filter_deck(header_text, netlist, code, level, span):
    return f"""* filter and OTA at code {code}
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
vsupply vdd 0 {{vdd}}

* static trim pins
{pin_ties(code)}

* bias as in the receiver
xreference vdd 0 iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 iref_dac ibias trim0 trim1 trim2 trim3 trim4 trim_dac
vcm cmsource 0 {{vdd/2}}
rcm cmsource vcm 1k
xdetector vdd 0 vcm vcm iref_det envidle thr envelope_detector

* filter from a {SOURCE} source at the carrier-off level, with a small step
vin source 0 dc {level:.6f} ac 0
vstep stepped source pwl(0 0 {STEP_TIME:g} 0 {STEP_TIME + EDGE:g} {STEP:g})
rsource stepped in {SOURCE}
xfilter vdd 0 in filt ibias gmc_lowpass
xcomparator vdd 0 filt thr iref_cmp wake hysteresis_comparator
cwake wake 0 10p

* estimated wire loads as in lfwake
cwire_in in 0 5f
cwire_thr thr 0 8f
cwire_filt filt 0 5f
cwire_ibias ibias 0 3f
cwire_dac iref_dac 0 3f
cwire_det iref_det 0 3f
cwire_cmp iref_cmp 0 5f

* current injections for the capacitance solve
iprobe1 0 xfilter.n1 dc 0 ac 0
iprobe2 0 filt dc 0 ac 0

* OTA on the filter's own tail bias, output held at the level
* Each input ramps up from the level in turn, as env and filt move in the receiver. The ramps are a
* slow transient, because every point of a DC sweep of this deck falls back to gmin stepping.
vlevel otalevel 0 dc {level:.6f}
vsweepp otadrivep otalevel dc 0 ac 0 pwl({ramp_pwl(OTA_RAMPS[0], span)})
vsweepn otadriven otalevel dc 0 ac 0 pwl({ramp_pwl(OTA_RAMPS[1], span)})
rp otadrivep otap {SOURCE}
rn otadriven otan {SOURCE}
vout otaout otalevel dc 0
xota vdd 0 otap otan otaout xfilter.nbias linear_ota

{string_nodeset("xreference")}
.save v(in) v(filt) v(xfilter.n1) v(otap) v(otan) i(vout) {FILTER_PROBE}
.end
"""


def measure_filter(folder, header_text, netlist, code, level, vdd):
    """OTA, capacitance and transistor filter figures at a code and input level."""
    span = min(SPAN, vdd - 0.3 - level)
    if span < 0.2:
        raise MeasurementError(f"the level {level:.3f} V leaves no input range")
    deck = os.path.join(folder, "filter.sp")
    with open(deck, "w") as handle:
        handle.write(filter_deck(header_text, netlist, code, level, span))

    with Session(deck, folder, os.path.join(folder, "filter.log")) as session:
        reference_na(session, FILTER_PROBE)

        # drive each OTA input alone at 10 Hz and at 4 kHz
        say(f"OTA transadmittance at {level:.4f} V")
        admittance = {}
        for name, node, sign in (("p", "otap", 1), ("n", "otan", -1)):
            for frequency in (LOW_HZ, PROBE_HZ):
                admittance[name, frequency] = sign * complex_value(session, [
                    f"alter vsweep{name} ac = 1",
                    f"ac lin 1 {frequency:g} {frequency:g}",
                    f"alter vsweep{name} ac = 0",
                ], f"i(vout)/v({node})")

        # inject at n1, then at filt
        say("capacitance on n1 and filt at 4 kHz")
        solved = []
        for probe in ("iprobe1", "iprobe2"):
            commands = [f"alter {probe} ac = 1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", f"alter {probe} ac = 0"]
            solved.append((complex_value(session, commands, "v(xfilter.n1)"),
                           complex_value(session, [], "v(filt)")))

        # take the filter response
        say("transistor filter response")
        response = fresh(folder, "filter_ac.txt")
        session.step([
            "alter vin ac = 1",
            "ac dec 50 100 100k",
            *WRITE,
            "let gain = abs(v(filt)/v(in))",
            f"wrdata {response} gain",
            "alter vin ac = 0",
        ])

        # ramp the OTA inputs, then step the filter
        say(f"OTA inputs ramped up by {span:.2f} V, then the filter step")
        record = fresh(folder, "filter_tran.txt")
        session.step([
            f"tran 1u {STEP_STOP:g} 0 1u",
            *WRITE,
            "let filt = v(filt)",
            "let difference = v(otap) - v(otan)",
            "let iout = i(vout)",
            f"wrdata {record} filt difference iout",
        ])

    # fit the transconductor
    low = (admittance["p", LOW_HZ] + admittance["n", LOW_HZ]) / 2
    high = (admittance["p", PROBE_HZ] + admittance["n", PROBE_HZ]) / 2
    gm = abs(low)
    pole = excess_pole(low, high, PROBE_HZ)
    table = read_table(os.path.join(folder, record))
    time = column(table, "time")
    offset = float(np.interp(OTA_RAMPS[0][0], time, column(table, "iout")))
    ramps = np.zeros(time.size, dtype=bool)
    for start, stop in OTA_RAMPS:
        ramps |= (time >= start) & (time <= stop)
    vlin = tanh_range(column(table, "difference")[ramps], column(table, "iout")[ramps] - offset, gm)
    q = q_from_overshoot(step_overshoot(time, column(table, "filt"), STEP_TIME))

    # solve C1, C2 and the input coupling, taking the model's own transconductor out of out
    c1, c2, cx, c_out = filter_capacitance(admittance_matrix(*solved), PROBE_HZ, gm / complex(1, PROBE_HZ / pole))

    table = read_table(os.path.join(folder, response))
    fc = corner_hz(column(table, "frequency"), column(table, "gain"))
    say(f"gm {gm * 1e9:.2f} nS, pole {pole * 1e-3:.1f} kHz, C1 {c1 * 1e15:.0f} fF, C2 {c2 * 1e15:.0f} fF, "
        f"transistor corner {fc * 1e-3:.4f} kHz, Q {q:.3f}")
    return {"gm": gm, "vlin": vlin, "pole": pole, "c1": c1, "c2": c2, "cx": cx, "c_out_read": c_out,
            "fc_transistor": fc, "q_transistor": q}


# the reference's outputs in port order, each with the diode that stands for its block
REFERENCE_LOADS = (
    ("iref_dac", "xldac", "w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"),
    ("iref_det", "xldet", "w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"),
    ("iref_cmp", "xlcmp", "w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"),
    ("iref_grd", "xlgrd", "w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"),
    ("iref_vcm", "xlvcm", "w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"),
    ("iref_lim", "xllim", "w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58"),
)


def reference_loaded(used):
    """ptat_reference with every output but used into its diode, and used on a 5 fF wire."""
    if used not in [name for name, _, _ in REFERENCE_LOADS]:
        raise SimulationError(f"the reference has no output {used}")
    lines = ["* reference, its other outputs into diodes",
             "xreference vdd 0 " + " ".join(name for name, _, _ in REFERENCE_LOADS) + " ptat_reference"]
    lines += [f"{instance} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 {size}"
              for name, instance, size in REFERENCE_LOADS if name != used]
    lines.append(f"cwire_{used.split('_')[1]} {used} 0 5f")
    return "\n".join(lines)


def limiter_deck(header_text, netlist):
    return f"""* input limiter on its reference output
{header_text}
.include {netlist}
vsupply vdd 0 {{vdd}}

{reference_loaded("iref_lim")}

* tank terminals held by sources, vcm at mid-supply
vcm vcm 0 dc {{vdd/2}}
vrfin rfin 0 dc {{vdd/2}}
xlimiter vdd 0 rfin vcm iref_lim field_limiter

{string_nodeset("xreference")}
.save v(rfin) i(vrfin) {FILTER_PROBE}
.end
"""


def measure_limiter(folder, header_text, netlist, vdd):
    """Shunt current with rfin at each rail and past it, from DC operating points."""
    deck = os.path.join(folder, "limiter.sp")
    with open(deck, "w") as handle:
        handle.write(limiter_deck(header_text, netlist))

    points = {}
    with Session(deck, folder, os.path.join(folder, "limiter.log")) as session:
        reference_na(session, FILTER_PROBE)
        for level in (-LIMITER_PAST, 0.0, vdd, vdd + LIMITER_PAST):
            # The source takes in what the shunt passes from rfin to vcm.
            (current,) = values_of(session, [
                f"alter vrfin dc = {level:.6f}",
                "op",
                "let shunt = -i(vrfin)",
                "print shunt",
            ], ["shunt"])
            points[level] = current
    negative = [(level, current) for level, current in points.items() if level <= 0]
    positive = [(level, current) for level, current in points.items() if level >= vdd]
    if any(current >= 0 for _, current in negative) or any(current <= 0 for _, current in positive):
        raise MeasurementError("the limiter's current does not flow toward vcm's side at a rail")
    ineg, sneg = rail_knee(negative, 0.0, -1)
    ipos, spos = rail_knee(positive, vdd, +1)
    say(f"limiter {ineg * 1e6:.3f} uA at vss, {sneg * 1e3:.1f} mV per e-fold below, "
        f"{ipos * 1e6:.3f} uA at vdd, {spos * 1e3:.1f} mV per e-fold above")
    return {"ineg": ineg, "sneg": sneg, "ipos": ipos, "spos": spos}


def vcm_deck(header_text, netlist, force):
    """vcm_bias on its reference, held from a source through a resistor, or on the board's capacitor after a ramp."""
    if force:
        supply = "vsupply vdd 0 {vdd}"
        load = f"vforce forcing 0 dc {{vdd/2}}\nrforce forcing vcm {FREE}"
        nodeset = string_nodeset("xreference")
        saved = "i(vforce)"
    else:
        supply = supply_ramp()
        load = "cboard vcm 0 10n\nrboard vcm 0 10g"
        nodeset = ""
        saved = ""
    return f"""* vcm bias on its reference output
{header_text}
.include {netlist}
{supply}

{reference_loaded("iref_vcm")}

* cell on a source, or on the board's capacitor
xvcm vdd 0 iref_vcm vcm vcm_bias
{load}

{nodeset}
.save v(vdd) v(vcm) {saved} {FILTER_PROBE}
.end
"""


def measure_vcm(folder, header_text, netlist, vdd):
    """Settled level and drive of vcm_bias from operating points, and its boost after a supply ramp."""
    deck = os.path.join(folder, "vcm_force.sp")
    with open(deck, "w") as handle:
        handle.write(vcm_deck(header_text, netlist, True))
    pulled = {}
    with Session(deck, folder, os.path.join(folder, "vcm_force.log")) as session:
        reference_na(session, FILTER_PROBE)

        # take the level with the source far away, then hold vcm off it
        (level,) = values_of(session, ["op", "let level = v(vcm)", "print level"], ["level"])
        session.step(["alter rforce = 1"])
        for offset in (-VCM_OFFSETS[1], -VCM_OFFSETS[0], VCM_OFFSETS[0], VCM_OFFSETS[1]):
            # The source takes in what the cell pushes into vcm.
            (pushed,) = values_of(session, [
                f"alter vforce dc = {level + offset:.6f}",
                "op",
                "let pushed = i(vforce)",
                "print pushed",
            ], ["pushed"])
            pulled[offset] = -pushed

    deck = os.path.join(folder, "vcm_ramp.sp")
    with open(deck, "w") as handle:
        handle.write(vcm_deck(header_text, netlist, False))
    wave = fresh(folder, "vcm_ramp.txt")
    with Session(deck, folder, os.path.join(folder, "vcm_ramp.log")) as session:
        session.step([
            f"tran 1u {VCM_RECORD:g} 0 1u",
            *WRITE,
            "let vcm = v(vcm)",
            "let supply = v(vdd)",
            f"wrdata {wave} vcm supply",
        ])
    table = read_table(os.path.join(folder, wave))

    # fit the hold on each side of the level, then the boost
    above = class_a_fit([(offset, pulled[offset]) for offset in VCM_OFFSETS])
    below = class_a_fit([(-offset, pulled[-offset]) for offset in VCM_OFFSETS])
    idrive, vdrive = (above[0] + below[0]) / 2, (above[1] + below[1]) / 2
    iboost, vboost, switchoff = boost_fit(column(table, "time"), column(table, "vcm"), level, BOARD)
    say(f"vcm {level:.4f} V, drive {idrive * 1e9:.2f} nA over {vdrive * 1e3:.1f} mV, "
        f"boost {iboost * 1e6:.1f} uA over {vboost * 1e3:.1f} mV, off {switchoff * 1e3:.2f} mV below")
    return {"vcm_ratio": level / vdd, "vcm_drive": idrive, "vcm_vdrive": vdrive, "vcm_boost": iboost,
            "vcm_vboost": vboost, "vcm_switchoff": switchoff}


def measure_blocks(run, code, temp=None, vdd=None):
    """Every block figure that the model takes, at the run's process and passive corner.

    temp and vdd default to the run's own. The res_xhigh_po coefficient is restored for temp
    where run.restore says so, which trimmed_code() sets. Each temperature and supply
    gets a folder of its own under the run's.
    """
    temp = run.temp if temp is None else temp
    vdd = run.vdd if vdd is None else vdd
    folder = blocks_folder(run, temp, vdd)
    os.makedirs(folder, exist_ok=True)
    header_text = header_at(run.header, temp, vdd)
    netlist = netlist_at(folder, run.netlist, temp, run.restore, run.res)

    say(f"block runs at code {code}, {temp:g} C and {vdd:g} V")
    detector = measure_detector(folder, header_text, netlist, code, vdd)
    lowpass = measure_filter(folder, header_text, netlist, code, detector["env_off"], vdd)
    limiter = measure_limiter(folder, header_text, netlist, vdd)
    bias = measure_vcm(folder, header_text, netlist, vdd)
    return Blocks(code=code, temp=temp, vdd=vdd, **detector, **lowpass, **limiter, **bias)


def blocks_folder(run, temp, vdd):
    return os.path.join(run.folder, f"blocks_{temp:g}C_{vdd:g}V")
