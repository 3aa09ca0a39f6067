"""Parameters of the channel's real-number model, fitted from block simulations at one corner,
and the model bench that compares the model with transistor frames."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ripple
from .frames import frame_outputs, transfer_end_outputs, worst_abs
from .post import FRAME_PLANS
from .sweeps import SweepError, figure_lines, load_configuration
from .waveform import MeasurementError, read_wrdata, window_mean

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "circuits" / "channel.spice"
INTEGRATOR = ROOT / "circuits" / "correlating_integrator.spice"
CHANNEL_BENCH = ROOT / "benches" / "channel_bench.spice"

CLOCK = 62.5e-9
PERIOD = 1e-6
HALF = PERIOD / 2
EDGE = 2e-9
FULL_SCALE = 1.0

# frontend sub-frames: ambient and the beacon of each period. A dark period after the
# dump and one between phases tell the two switch charges apart, and the lit periods mix
# two levels, so that the fit sees how the charge bends with the signal
BEACONS = [0.0, 500e-9, 250e-9, 500e-9, 500e-9, 0.0, 500e-9, 250e-9, 500e-9, 500e-9]
FRONTEND_FRAMES = [
    {"ambient": 3.5e-6, "beacons": []},
    {"ambient": 2e-6, "beacons": BEACONS},
    {"ambient": 0.0, "beacons": BEACONS},
    {"ambient": 5e-6, "beacons": BEACONS},
]
# reset, compensate and settle ahead of the first period of a sub-frame
FRONTEND_LEAD = 3e-6
# calibration charge, put on and taken off each cap in the first compensate window
CALIBRATION_CHARGE = 0.5e-12
CALIBRATION_TIME = 250e-9
CALIBRATION_A = 1.1e-6
CALIBRATION_B = 1.8e-6


def merged(windows):
    """Windows sorted, with those that touch or overlap joined."""
    joined = []
    for start, stop in sorted(windows):
        if joined and start <= joined[-1][1] + EDGE:
            joined[-1] = (joined[-1][0], max(stop, joined[-1][1]))
        else:
            joined.append((start, stop))
    return joined


def window_points(windows, high, low=0, edge=EDGE):
    """Points of a waveform that is high inside each (start, stop) window."""
    windows = merged(windows)
    points = [(0.0, high if windows and windows[0][0] <= 0 else low)]
    for start, stop in windows:
        if start > 0:
            points += [(start, low), (start + edge, high)]
        points += [(stop, high), (stop + edge, low)]
    return points


def control(name, windows):
    """A control line at dvdd levels with 2 ns edges, through 1 kohm."""
    return (source_lines(f"v{name}", f"{name}_source", "0", window_points(windows, "{vddl}"))
            + f"r{name} {name}_source {name} 1k\n")


def source_lines(name, positive, negative, points):
    """A pwl source, its points wrapped over continuation lines."""
    words = [f"{time * 1e9:.4f}n {value}" for time, value in points]
    lines = [f"{name} {positive} {negative} pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def frontend_schedule(frames=FRONTEND_FRAMES):
    """Absolute times of the frontend sub-frames: their starts, windows and read times."""
    schedule = []
    start = 0.0
    for index, frame in enumerate(frames):
        periods = len(frame["beacons"])
        integrate = start + FRONTEND_LEAD
        phases = [(integrate + p * PERIOD, integrate + p * PERIOD + HALF) for p in range(periods)]
        stop = integrate + periods * PERIOD
        schedule.append({
            **frame,
            "start": start,
            "integrate": integrate,
            "stop": stop,
            "phase_a": phases,
            "phase_b": [(a + HALF, a + PERIOD) for a, _ in phases],
            "lit_windows": [(opens, closes, level) for (opens, closes), level
                            in zip(phases, frame["beacons"]) if level > 0],
            "first": index == 0,
            # each cap is read while the other one takes the current
            "read_a": [a + 0.75 * PERIOD for a, _ in phases],
            "read_b": [a + 1.25 * PERIOD for a, _ in phases],
            "read_start": integrate - 10e-9,
        })
        start = stop + HALF
    return schedule, start


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3}


def spice_value(text):
    """A SPICE number with an optional scale suffix (30f, 1.5p, 2e-15)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def subcircuit_lines(path, name):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside, found = False, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            if inside:
                return found
        elif inside:
            found.append(words)
    raise MeasurementError(f"{path}: no whole subcircuit {name}")


def wire_estimates(path=CHANNEL):
    """The channel's estimated wire capacitors (cw_*), as (name, net, farads)."""
    estimates = []
    for words in subcircuit_lines(path, "bollard_null_analog"):
        if not words[0].lower().startswith("cw_"):
            continue
        if len(words) != 4 or words[2] not in ("vss", "0"):
            raise MeasurementError(f"{path}: unreadable wire estimate '{' '.join(words)}'")
        estimates.append((words[0].lower(), words[1], spice_value(words[3])))
    if not estimates:
        raise MeasurementError(f"{path}: no wire estimates (cw_*) in bollard_null_analog")
    return estimates


def bench_capacitors(path=CHANNEL_BENCH):
    """Capacitors that the frame benches hang on the channel (photodiode, sampler), by name,
    each as (net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) == 4 and words[2] in ("0", "vss"):
            found[words[0].lower()] = (words[1], spice_value(words[3]))
    return found


def bench_lines(names, capacitors=None):
    """The frame benches' own capacitors of the given names, each required."""
    capacitors = bench_capacitors() if capacitors is None else capacitors
    missing = [name for name in names if name not in capacitors]
    if missing:
        raise MeasurementError(f"the frame benches have no capacitor {', '.join(missing)}")
    return "".join(f"{name} {capacitors[name][0]} 0 {capacitors[name][1]:.6g}\n" for name in names)


def wire_lines(nets, estimates):
    """The channel's wire estimates on the given nets, as capacitors to ground."""
    return "".join(f"{name} {net} 0 {value:.6g}\n" for name, net, value in estimates if net in nets)


def wire_on(net, estimates):
    return sum(value for _, on, value in estimates if on == net)


def capacitor_units(path=INTEGRATOR):
    """The integrator's unit capacitor (model and sizes) and the number of units on each cap."""
    units = {"capa": [], "capb": []}
    for words in subcircuit_lines(path, "correlating_integrator"):
        if (words[0].lower().startswith("x") and len(words) >= 4 and words[1] in units
                and words[2] == "vss" and words[3].startswith("cap_")):
            units[words[1]].append(" ".join(words[3:]))
    kinds = set(units["capa"] + units["capb"])
    if len(kinds) != 1 or len(units["capa"]) != len(units["capb"]):
        raise MeasurementError(f"{path}: caps a and b are not built of one unit in equal numbers")
    return kinds.pop(), len(units["capa"])


# nets that the frontend and amplifier decks share with the channel
FRONTEND_NETS = {"pd", "sense", "capa", "capb", "vrst", "vdump", "vpdr", "vocm", "ibn_cmp",
                 "ibp_cmp", "ibn_int", "ibp_int", "ibn_amp", "ibp_amp", "ibp_inj"}
AMPLIFIER_NETS = {"capa", "capb", "vrst", "vdump", "vpdr", "vocm", "ibn_cmp", "ibp_cmp",
                  "ibn_int", "ibp_int", "ibn_amp", "ibp_amp", "ibp_inj"}


def frontend_deck(header, netlist, frames=FRONTEND_FRAMES, estimates=None):
    """Compensator, integrator and the injector on pd, with the bias block, at several ambient levels."""
    estimates = wire_estimates() if estimates is None else estimates
    schedule, end = frontend_schedule(frames)
    rst, dmp, cmp, pha, phb = [], [], [], [], []
    for frame in schedule:
        t0 = frame["start"]
        if frame["first"]:
            # operating point in the compensate state, as the previous frame leaves the memory
            cmp.append((0.0, 20e-9))
            rst.append((0.0, 1e-6))
            dmp.append((40e-9, 1e-6))
        else:
            rst.append((t0 + CLOCK, t0 + 1e-6))
            dmp.append((t0, t0 + 1e-6))
        cmp.append((t0 + 17 * CLOCK, t0 + 39 * CLOCK))
        dmp.append((t0 + 40 * CLOCK, frame["integrate"]))
        dmp.append((frame["stop"], frame["stop"] + HALF))
        pha += frame["phase_a"]
        phb += frame["phase_b"]

    ambient = [(0.0, schedule[0]["ambient"])]
    beacon = [(0.0, 0.0)]
    for frame in schedule:
        if frame["start"] > 0:
            ambient += [(frame["start"], ambient[-1][1]), (frame["start"] + 10e-9, frame["ambient"])]
        for start, stop, level in frame["lit_windows"]:
            beacon += [(start, 0.0), (start + EDGE, level), (stop, level), (stop + EDGE, 0.0)]

    current = CALIBRATION_CHARGE / CALIBRATION_TIME
    calibration = {}
    for cap, at in (("a", CALIBRATION_A), ("b", CALIBRATION_B)):
        calibration[cap] = [(0.0, 0.0),
                            (at, 0.0), (at + EDGE, current),
                            (at + CALIBRATION_TIME, current), (at + CALIBRATION_TIME + EDGE, 0.0),
                            (at + 300e-9, 0.0), (at + 300e-9 + EDGE, -current),
                            (at + 300e-9 + CALIBRATION_TIME, -current),
                            (at + 300e-9 + CALIBRATION_TIME + EDGE, 0.0)]

    text = f"""frontend of the channel model: sub-frames at three ambient levels
.include {header}
.include {netlist}

* supplies and the bias block from a 1 uA reference
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vddl}}
iiref avdd iref 1u
riref avdd iref 1g
ciref iref 0 1p
xbias avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj vrst vdump vpre vocm vpdr
+ bias_distribution

* the amplifier's bias lines end in their own diodes
xloadn ibn_amp ibn_amp 0 0 sg13_hv_nmos w=2u l=2u
xloadp ibp_amp ibp_amp avdd avdd sg13_hv_pmos w=1u l=1u

* the injector loads pd with its legs steered away, as in optical use
vlegs legs_source 0 0
rlegs legs_source legs 1k
xinj avdd dvdd 0 pd vpdr legs legs legs legs legs ibp_inj test_injector

* photodiode: ambient steps at each sub-frame's reset, beacon in phase a
vcathode cathode 0 {{vdd}}
{bench_lines(["cpd"])}{source_lines("iambient", "cathode", "pd", ambient)}{source_lines("ibeacon", "cathode", "pd", beacon)}
* calibration: a known charge on and off each cap while it stands alone
{source_lines("ical_a", "0", "capa", calibration["a"])}{source_lines("ical_b", "0", "capb", calibration["b"])}
* controls; pre stays low, so the first sub-frame is a steady-state one
vpre pre 0 0
{control("rst", rst)}{control("dmp", dmp)}{control("cmp", cmp)}{control("pha", pha)}{control("phb", phb)}
xcomp avdd dvdd 0 pd sense cmp pre vpre ibn_cmp ibp_cmp ambient_compensator
xint avdd dvdd 0 pd pd sense capa capb vrst vdump pha phb dmp rst pre ibn_int ibp_int correlating_integrator

* wire estimates of the channel
{wire_lines(FRONTEND_NETS, estimates)}
.control
set num_threads=1
save v(capa) v(capb) v(vrst) v(vdump) v(pd)
tran 2n {end * 1e9:.4f}n
wrdata frontend.txt v(capa) v(capb) v(vrst) v(vdump) v(pd)
.endc
.end
"""
    return text, schedule


# amplifier bench frames: charges on caps a and b as voltage steps on 4 pF, in V
AMPLIFIER_STEPS = [(0.0, 0.0), (0.25, 0.0), (0.5, 0.0), (0.62, 0.0), (0.1, 0.35)]
AMPLIFIER_START = 5e-6
# a bench frame is cycles 136 to 191 of the channel frame
BENCH_CYCLES = 56
BENCH_FRAME = BENCH_CYCLES * CLOCK
PRECHARGE_END = 1.0e-6
INJECT = (1.2e-6, 2.2e-6)
NOMINAL_CAPACITOR = 4e-12


def amplifier_schedule(steps=AMPLIFIER_STEPS):
    frames = []
    for index, (step_a, step_b) in enumerate(steps):
        start = AMPLIFIER_START + index * BENCH_FRAME
        frames.append({
            "start": start,
            "step_a": step_a,
            "step_b": step_b,
            "transfer": start + 41 * CLOCK,
            # the frame bench reads the output up to the clock edge on which valid falls
            "read_out": start + (BENCH_CYCLES - 1) * CLOCK,
            "read_before": start + INJECT[0] - 50e-9,
            "read_after": start + INJECT[1] + 100e-9,
            "read_held": start + 41 * CLOCK - 10e-9,
        })
    return frames, AMPLIFIER_START + len(steps) * BENCH_FRAME


def amplifier_deck(header, netlist, steps=AMPLIFIER_STEPS, estimates=None):
    """The amplifier with its bias block, transferring known charges from the integrator's caps."""
    estimates = wire_estimates() if estimates is None else estimates
    unit, count = capacitor_units()
    frames, end = amplifier_schedule(steps)
    xfr, cf1, cf2, precharge = [], [], [], [(0.0, AMPLIFIER_START)]
    for cycle in range(int(round(end / CLOCK))):
        bench_cycle = (cycle - int(round(AMPLIFIER_START / CLOCK))) % BENCH_CYCLES
        at = cycle * CLOCK
        if cycle * CLOCK >= AMPLIFIER_START and bench_cycle >= 41:
            xfr.append((at, at + CLOCK))
        # refresh one cycle in four, two apart, up to channel cycle 183
        channel_cycle = bench_cycle + 136 if at >= AMPLIFIER_START else cycle % 4
        if channel_cycle <= 183 and channel_cycle % 4 == 0:
            cf1.append((at, at + CLOCK))
        if channel_cycle <= 183 and channel_cycle % 4 == 2:
            cf2.append((at, at + CLOCK))
    injections = {"a": [(0.0, 0.0)], "b": [(0.0, 0.0)], "ref": [(0.0, 0.0)]}
    for frame in frames:
        precharge.append((frame["start"], frame["start"] + PRECHARGE_END))
        for cap, step in (("a", frame["step_a"]), ("b", frame["step_b"]), ("ref", 0.25)):
            current = NOMINAL_CAPACITOR * step / (INJECT[1] - INJECT[0])
            t0, t1 = frame["start"] + INJECT[0], frame["start"] + INJECT[1]
            injections[cap] += [(t0, 0.0), (t0 + EDGE, current), (t1, current), (t1 + EDGE, 0.0)]
    on = window_points(precharge, "{vdd}")
    off = window_points(precharge, 0, low="{vdd}")
    units = "\n".join(f"xc{cap}{index} cap{cap} 0 {unit}"
                      for cap in ("a", "b", "ref") for index in range(1, count + 1))

    text = f"""amplifier of the channel model: transfers of known charges
.include {header}
.include {netlist}

* supplies ramp from zero and the first bench frame starts when the
* common mode has settled
vavdd avdd 0 pwl(0 0 1u {{vdd}})
vdvdd dvdd 0 pwl(0 0 1u {{vddl}})
vbench bench 0 pwl(0 0 1u {{vdd}})

* bias from the bias block, its other outputs loaded by diodes
iiref avdd iref 1u
riref avdd iref 1g
ciref iref 0 1p
xbias avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj vrst vdump vpre vocm vpdr
+ bias_distribution
xloadcn ibn_cmp ibn_cmp 0 0 sg13_hv_nmos w=2u l=2u
xloadin ibn_int ibn_int 0 0 sg13_hv_nmos w=2u l=2u
xloadcp ibp_cmp ibp_cmp avdd avdd sg13_hv_pmos w=1u l=1u
xloadip ibp_int ibp_int avdd avdd sg13_hv_pmos w=1u l=1u
xloadjp ibp_inj ibp_inj avdd avdd sg13_hv_pmos w=1u l=1u

* controls at dvdd levels through 1 kohm
{control("xfr", xfr)}{control("cf1", cf1)}{control("cf2", cf2)}
* caps a and b, of the integrator's units, precharged to 0.8 V through
* bench gates; a third cap with its own gate calibrates the units alone
vprecharge level 0 0.8
{source_lines("vpron", "pron", "0", on)}{source_lines("vproff", "proff", "0", off)}xpan level pron capa 0 sg13_hv_nmos w=4u l=0.6u
xpap level proff capa bench sg13_hv_pmos w=4u l=0.5u
xpbn level pron capb 0 sg13_hv_nmos w=4u l=0.6u
xpbp level proff capb bench sg13_hv_pmos w=4u l=0.5u
xprn level pron capref 0 sg13_hv_nmos w=4u l=0.6u
xprp level proff capref bench sg13_hv_pmos w=4u l=0.5u
{units}

* known charges while the caps stand alone
{source_lines("iqa", "0", "capa", injections["a"])}{source_lines("iqb", "0", "capb", injections["b"])}{source_lines("iqref", "0", "capref", injections["ref"])}
xamp avdd dvdd 0 capa capb outp outn vocm xfr cf1 cf2 ibn_amp ibp_amp sc_amplifier

* wire estimates of the channel, and the sampler
{wire_lines(AMPLIFIER_NETS, estimates)}{bench_lines(["cload_p", "cload_n"])}
.control
set num_threads=1
save v(capa) v(capb) v(capref) v(outp) v(outn) v(xamp.xcore.inp) v(xamp.xcore.inn)
tran 1n {end * 1e9:.4f}n
wrdata amplifier.txt v(capa) v(capb) v(capref) v(outp) v(outn) v(xamp.xcore.inp) v(xamp.xcore.inn)
.endc
.end
"""
    return text, frames


INJECTOR_CODES = [0, 1, 8, 15]


def injector_deck(header, netlist):
    """The injector into a pd node held by a replica of the booster, code by code."""
    cases = []
    for code in INJECTOR_CODES:
        bits = [(code >> bit) & 1 for bit in range(4)]
        cases.append((f"code{code}", bits, 0))
    cases.append(("ambient_leg", [0, 0, 0, 0], 1))
    steps = []
    for name, bits, amb in cases:
        for bit, value in enumerate(bits):
            steps.append(f"alter vleg{bit} dc = {'$vl' if value else 0}")
        steps.append(f"alter vamb dc = {'$vl' if amb else 0}")
        steps.append("op")
        if name == "code0":
            steps.append("set vl = $&v(dvdd)")
        steps.append(f"let {name} = i(vpdsense)")
        steps.append(f'echo "injector_{name} = $&{name}"')
    control = "\n".join(steps)
    legs = "".join(f"vleg{bit} leg{bit}_source 0 dc 0\nrleg{bit} leg{bit}_source leg{bit} 1k\n"
                   for bit in range(4))
    return f"""injector of the channel model: current into pd at each code
.include {header}
.include {netlist}

vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vddl}}
iiref avdd iref 1u
riref avdd iref 1g
ciref iref 0 1p
xbias avdd 0 iref ibn_cmp ibp_cmp ibn_int ibp_int ibn_amp ibp_amp ibp_inj vrst vdump vpre vocm vpdr
+ bias_distribution
xloadcn ibn_cmp ibn_cmp 0 0 sg13_hv_nmos w=2u l=2u
xloadin ibn_int ibn_int 0 0 sg13_hv_nmos w=2u l=2u
xloadan ibn_amp ibn_amp 0 0 sg13_hv_nmos w=2u l=2u
xloadcp ibp_cmp ibp_cmp avdd avdd sg13_hv_pmos w=1u l=1u
xloadip ibp_int ibp_int avdd avdd sg13_hv_pmos w=1u l=1u
xloadap ibp_amp ibp_amp avdd avdd sg13_hv_pmos w=1u l=1u

* pd held near its level in the channel by a replica of the booster, with the
* injector's current read on its way in
xreplica level level avdd avdd sg13_hv_pmos w=20u l=1u
ireplica level 0 35u
vpdsense pd level 0
cpd pd 0 1p

{legs}vamb amb_source 0 dc 0
ramb amb_source amb 1k
xinj avdd dvdd 0 pd vpdr leg0 leg1 leg2 leg3 amb ibp_inj test_injector

.control
set num_threads=1
{control}
.endc
.end
"""


# transistor frames: the second follows a frame at its own ambient and beacon, so it is in
# steady state, and the first is the first after power-up
AGREEMENT_POINT = (2e-6, 250e-9)
FRAME_PLAN = [AGREEMENT_POINT, AGREEMENT_POINT]
SEQUENCER = "sequencer.vvp"


def frame_deck(header, netlist, plan=FRAME_PLAN):
    """Frames of the whole channel at one ambient, one beacon level a frame, driven as the
    project's frame benches drive them."""
    ambients = {ambient for ambient, _ in plan}
    if len(ambients) != 1:
        raise MeasurementError("the transistor frames run at one ambient")
    ambient = ambients.pop()
    beacons = "".join(f"ibeacon{index} pdsup pd pulse(0 {beacon:.6g} {{tframe0+{index}*tframe+48*tclk}} "
                      f"2n 2n 498n 1u 8)\n" for index, (_, beacon) in enumerate(plan) if beacon > 0)
    levels = ", ".join(f"{beacon * 1e9:g}" for _, beacon in plan)
    # release, the frames and one cycle after the last valid, as in benches/frame.sp
    stop = 6.35 + 12 * len(plan)
    return f"""bollard-null frames for the model bench, {ambient * 1e6:g} uA ambient, beacon {levels} nA
.include {header}
.include {netlist}
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/sequencer.spice
.include $ROOT/benches/channel_supplies.spice
.include $ROOT/benches/channel_bench.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["./{SEQUENCER}"]

* light: ambient, and eight beacon periods a frame from the clock edge that opens phase a
iambient pdsup pd {ambient:.6g}
{beacons}
* optical path
rtest test 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k

.control
set num_threads=1
save v(outp) v(outn) v(valid) v(clk)
tran 5n {stop:g}u uic
let vdiff = v(outp) - v(outn)
wrdata frames.txt vdiff v(valid) v(clk)
.endc
.end
"""


# fitting


def lag_step(start, target, lag, elapsed):
    """Charge and end current of a first-order lag, as the model integrates it."""
    if lag <= 0:
        return target * elapsed, target
    decay = math.exp(-elapsed / lag)
    return target * elapsed + (start - target) * lag * (1 - decay), target + (start - target) * decay


def leaky_level(level, charge, capacitance, conductance, reference, elapsed):
    """A node that takes `charge` evenly over `elapsed` and leaks towards `reference`."""
    offset = level - reference
    if elapsed <= 0:
        return level + charge / capacitance
    decay = conductance * elapsed / capacitance
    if decay < 1e-9:
        return level + (charge - conductance * offset * elapsed) / capacitance
    return reference + offset + (charge / (conductance * elapsed) - offset) * -math.expm1(-decay)


def integrate_frame(frame, gain, curvature, lag, switch_node, conductance, residual, switch_charge,
                    changeover_charge, capacitor_a, capacitor_b, start_a, start_b, vdump):
    """Voltages of caps a and b at the frame's read times, by the model's equations.

    d stands on vdump before the first period, the residual has settled, and
    the beacon is lit from the first edge of each lit period's phase a.
    """

    def stage(current):
        return gain * current * (1 + curvature * current)

    level_a, level_b, node = start_a, start_b, vdump
    current = stage(residual)
    read_a, read_b = [], []
    for period, _ in enumerate(frame["phase_a"]):
        for phase in ("a", "b"):
            light = frame["beacons"][period] if phase == "a" else 0.0
            charge, current = lag_step(current, stage(residual + light), lag, HALF)
            if phase == "a":
                level_a = (capacitor_a * level_a + switch_node * node) / (capacitor_a + switch_node)
                if period > 0:
                    level_a += changeover_charge / capacitor_a
                level_a = leaky_level(level_a, charge, capacitor_a + switch_node, conductance,
                                      vdump, HALF)
                node = level_a
                level_a += switch_charge / capacitor_a
                read_a.append(level_a)
            else:
                level_b = (capacitor_b * level_b + switch_node * node) / (capacitor_b + switch_node)
                level_b = leaky_level(level_b, charge, capacitor_b + switch_node, conductance,
                                      vdump, HALF)
                node = level_b
                read_b.append(level_b)
    return np.array(read_a + read_b)


def gauss_newton(residuals, start, scales, iterations=30):
    """Least squares by Gauss-Newton with a numerical Jacobian; start and scales per parameter."""
    values = np.array(start, dtype=float)
    scales = np.array(scales, dtype=float)
    for _ in range(iterations):
        error = residuals(values)
        jacobian = np.empty((error.size, values.size))
        for index in range(values.size):
            shifted = values.copy()
            shifted[index] += 1e-3 * scales[index]
            jacobian[:, index] = (residuals(shifted) - error) / (1e-3 * scales[index])
        step = np.linalg.lstsq(jacobian * scales, -error, rcond=None)[0] * scales
        values += step
        if np.all(np.abs(step) < 1e-6 * scales):
            break
    return values, residuals(values)


# worst misfits that a fit may leave: rms over a frontend sub-frame's cap reads, and the
# amplifier's charge conservation; beyond them the bench's own reads are wrong
FRONTEND_FIT_LIMIT = 0.5e-3
AMPLIFIER_FIT_LIMIT = 2e-3


def fit_frontend(time, columns, schedule):
    """Capacitors, residual, lag, charge gain, switch-node capacitance and conductance, switch charge."""
    capa, capb, vrst, vdump, pd = columns

    def at(wave, when):
        if not time[0] <= when <= time[-1]:
            raise MeasurementError(f"the frontend run ends before {when:.4g} s")
        return float(np.interp(when, time, wave))

    capacitors = []
    for wave, start in ((capa, CALIBRATION_A), (capb, CALIBRATION_B)):
        before = at(wave, start - 10e-9)
        charged = at(wave, start + CALIBRATION_TIME + 25e-9)
        if not charged - before > 1e-3:
            raise MeasurementError("a calibration charge did not raise its cap")
        capacitors.append(CALIBRATION_CHARGE / (charged - before))
    capacitor_a, capacitor_b = capacitors

    # the curvature, the lag, the switch node, its conductance and the switch charge
    # are shared; each sub-frame has its own charge gain and residual
    frames = []
    for frame in schedule:
        if not frame["read_a"]:
            continue
        start_a, start_b = at(capa, frame["read_start"]), at(capb, frame["read_start"])
        measured = np.array([at(capa, t) for t in frame["read_a"]]
                            + [at(capb, t) for t in frame["read_b"]])
        dark = ((measured[0] - start_a) * capacitor_a
                + (measured[len(frame["read_a"])] - start_b) * capacitor_b)
        frames.append((frame, start_a, start_b, at(vdump, frame["read_start"]), measured,
                       dark / PERIOD))
    if len(frames) < 3:
        raise MeasurementError("the frontend fit needs three sub-frames with reads")

    shared = 6

    def misfit(values):
        curvature_per_ua, lag_ns, node_ff, conductance_ns, charge_fc, changeover_fc = values[:shared]
        errors = []
        for index, (frame, start_a, start_b, level, measured, _) in enumerate(frames):
            gain, residual_na = values[shared + 2 * index:shared + 2 + 2 * index]
            errors.append(integrate_frame(frame, gain, curvature_per_ua * 1e6, max(lag_ns, 0) * 1e-9,
                                          max(node_ff, 0) * 1e-15, max(conductance_ns, 0) * 1e-9,
                                          residual_na * 1e-9, charge_fc * 1e-15,
                                          changeover_fc * 1e-15, capacitor_a, capacitor_b,
                                          start_a, start_b, level) - measured)
        return np.concatenate(errors)

    start = [0.0, 1.0, 5.0, 1.0, 0.0, 0.0] + [value for item in frames
                                              for value in (1.0, item[5] * 1e9)]
    scales = [0.01, 1.0, 1.0, 1.0, 0.1, 0.1] + [0.01, 1.0] * len(frames)
    values, error = gauss_newton(misfit, start, scales)
    curvature = values[0] * 1e6
    lag, switch_node, conductance = (max(value, 0) * unit for value, unit in
                                     zip(values[1:4], (1e-9, 1e-15, 1e-9)))
    switch_charge = values[4] * 1e-15
    changeover_charge = values[5] * 1e-15
    fits = []
    for index, (frame, start_a, start_b, level, measured, _) in enumerate(frames):
        gain, residual_na = values[shared + 2 * index:shared + 2 + 2 * index]
        part = error[index * measured.size:(index + 1) * measured.size]
        rms = float(np.sqrt(np.mean(part ** 2)))
        if not math.isfinite(rms) or rms > FRONTEND_FIT_LIMIT:
            raise MeasurementError(
                f"the frontend sub-frame at {frame['ambient'] * 1e6:g} uA leaves {rms * 1e3:.3g} mV "
                f"rms after the fit (at most {FRONTEND_FIT_LIMIT * 1e3:g} mV)")
        fits.append({"ambient": frame["ambient"], "gain": gain, "residual": residual_na * 1e-9,
                     "rms": rms, "start_a": start_a, "start_b": start_b, "vdump": level,
                     "vrst": at(vrst, frame["read_start"]), "pd": at(pd, frame["read_start"])})
    return {"capacitor_a": capacitor_a, "capacitor_b": capacitor_b, "lag": lag,
            "charge_curvature": curvature,
            "switch_node": switch_node, "switch_node_conductance": conductance,
            "switch_charge": switch_charge, "changeover_charge": changeover_charge,
            "frames": fits}


def quadratic(x, y):
    """Coefficients (constant, linear, square) of the parabola through three or more points."""
    if len(x) < 3 or len(set(x)) < 3:
        raise MeasurementError("a fit against ambient needs three ambient levels")
    square, linear, constant = np.polyfit(np.asarray(x, float), np.asarray(y, float), 2)
    return constant, linear, square


def amplifier_output(drive, feedback, beta, ota_gain, ota_swing):
    """The differential output that model/sc_amplifier.sv settles to, for an ideal-amplifier
    output `drive`, by the same bisection."""
    low, high = min(drive, 0.0), max(drive, 0.0)
    middle = 0.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if middle * (1.0 + (1.0 + (middle / ota_swing) ** 2) / (ota_gain * beta)) > drive:
            high = middle
        else:
            low = middle
    return middle


def fit_amplifier(time, columns, frames, estimates=None):
    """Cf, the OTA's gain and swing, offset, input common mode and the amplifier's input load."""
    estimates = wire_estimates() if estimates is None else estimates
    capa, capb, capref, outp, outn, inp, inn = columns

    def at(wave, when):
        if not time[0] <= when <= time[-1]:
            raise MeasurementError(f"the amplifier run ends before {when:.4g} s")
        return float(np.interp(when, time, wave))

    sizes = {"a": [], "b": [], "ref": []}
    rows = []
    for frame in frames:
        for cap, wave, step in (("a", capa, frame["step_a"]), ("b", capb, frame["step_b"]),
                                ("ref", capref, 0.25)):
            if step > 0:
                rise = at(wave, frame["read_after"]) - at(wave, frame["read_before"])
                if not rise > 1e-3:
                    raise MeasurementError(f"cap {cap} did not take its charge")
                sizes[cap].append(NOMINAL_CAPACITOR * step / rise)
        window = (frame["read_out"] - 50e-9, frame["read_out"])
        rows.append({
            "va": at(capa, frame["read_held"]), "vb": at(capb, frame["read_held"]),
            "vout": window_mean(time, outp - outn, *window),
            "cm": window_mean(time, (outp + outn) / 2, *window),
            "vid": window_mean(time, inp - inn, *window),
            "icm": window_mean(time, (inp + inn) / 2, *window),
        })
    if not sizes["a"] or not sizes["b"]:
        raise MeasurementError("the amplifier run needs a charge on each cap")
    bench_a, bench_b, units = (float(np.mean(sizes[cap])) for cap in ("a", "b", "ref"))

    va = np.array([row["va"] for row in rows])
    vb = np.array([row["vb"] for row in rows])
    vout = np.array([row["vout"] for row in rows])
    vid = np.array([row["vid"] for row in rows])
    icm = np.array([row["icm"] for row in rows])
    if np.ptp(vout) < 0.5:
        raise MeasurementError(f"the amplifier's outputs span only {np.ptp(vout):.3g} V")

    ota = np.linalg.lstsq(np.column_stack([np.ones_like(vout), vout, vout ** 3]), vid, rcond=None)[0]
    input_offset, inverse_gain, cubic = ota
    if not inverse_gain > 0:
        raise MeasurementError("the OTA's input difference does not follow its output")
    ota_gain = 1 / inverse_gain
    # the output at which the OTA's gain has halved; none seen is taken as 1 kV
    compression = cubic / inverse_gain
    ota_swing = 1 / math.sqrt(compression) if compression > 1e-6 else 1e3

    common = np.linalg.lstsq(np.column_stack([np.ones_like(va), (va + vb) / 2]), icm, rcond=None)[0]

    drive = bench_a * (va - icm) - bench_b * (vb - icm)
    feedback = 2e-12
    for _ in range(5):
        beta = feedback / (feedback + (bench_a + bench_b) / 2)
        slope, intercept = np.linalg.lstsq(np.column_stack([drive, np.ones_like(drive)]),
                                           vout + vid / beta, rcond=None)[0]
        feedback = 1 / slope
    beta = feedback / (feedback + (bench_a + bench_b) / 2)
    offset = intercept - input_offset / beta

    # charge conservation with the measured input difference: Cf and the caps alone
    conserved = drive / feedback + intercept - vid / beta
    conservation = float(np.max(np.abs(conserved - vout)))
    if not math.isfinite(conservation) or conservation > AMPLIFIER_FIT_LIMIT:
        raise MeasurementError(f"the amplifier's transfer breaks charge conservation by "
                               f"{conservation * 1e3:.3g} mV (at most {AMPLIFIER_FIT_LIMIT * 1e3:g} mV)")

    # the model's own equation from the fitted parameters, which sees the OTA's inputs only
    # through its gain and swing
    ground = common[0] + common[1] * (va + vb) / 2
    modelled = np.array([amplifier_output((bench_a * (a - g) - bench_b * (b - g)) / feedback + offset,
                                          feedback, beta, ota_gain, ota_swing)
                         for a, b, g in zip(va, vb, ground)])
    # the sign-off judges this misfit as a row, so the bench carries on past a bad fit and
    # the rows that the model sets still fail on their own figures
    worst = float(np.max(np.abs(modelled - vout)))
    if not math.isfinite(worst):
        raise MeasurementError("the model's equation gives no number for the amplifier's transfer")
    return {
        "feedback": feedback,
        "ota_gain": ota_gain,
        "ota_swing": ota_swing,
        "amplifier_offset": offset,
        "input_common_mode_0": common[0],
        "input_common_mode_1": common[1],
        "vocm": float(np.mean([row["cm"] for row in rows])),
        "input_load_a": bench_a - units - wire_on("capa", estimates),
        "input_load_b": bench_b - units - wire_on("capb", estimates),
        "bench_a": bench_a,
        "bench_b": bench_b,
        "units": units,
        "misfit": worst,
        "conservation": conservation,
    }


def read_echoes(path, names):
    """Values of 'name = number' lines of an ngspice log, each of them required."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def fit_injector(values):
    """DAC unit (least squares over the codes) and the ambient leg, above the code-0 current."""
    codes = np.array(INJECTOR_CODES, dtype=float)
    currents = np.array([values[f"injector_code{code}"] for code in INJECTOR_CODES])
    unit, _ = np.polyfit(codes, currents, 1)
    if not unit > 0:
        raise MeasurementError("the injector's current does not rise with the code")
    return {"injector_unit": float(unit),
            "injector_ambient": values["injector_ambient_leg"] - values["injector_code0"]}


# model bench

GRID_AMBIENT = [step * 1e-6 for step in range(6)]
GRID_SIGNAL = [step * 100e-9 for step in range(6)]
MODEL_SOURCES = ["model/channel_parameters.sv", "model/channel_equations.sv",
                 "model/test_injector.sv", "model/photodiode_node.sv",
                 "model/ambient_compensator.sv", "model/input_stage.sv",
                 "model/correlating_integrator.sv", "model/sc_amplifier.sv",
                 "model/channel_model.sv", "rtl/sequencer.sv"]
SOURCES = MODEL_SOURCES + ["tb/channel_model_bench.sv"]
DESIGN = {"ib1": 5e-6, "icg": 4e-6}
CONFIGURATION = "signoff/bollard_null.toml"
# frames that each deck's figure is read from; linearity's first frame only settles
COMPARED_BENCHES = {"gain": 0, "linearity": 1}


def deck_runs(bench, corner, root=ROOT, configuration=CONFIGURATION):
    """The ambient of each run that the sign-off makes of a frame deck at a corner, with the
    suffix of its run folder: the deck's own iambient, or every iamb that its rows are judged
    at. Empty where no row of the deck is judged at that corner."""
    deck = root / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    values = [line.split()[3] for line in deck.read_text().splitlines()
              if line.split()[:3] == ["iambient", "pdsup", "pd"] and len(line.split()) == 4]
    if len(values) != 1:
        raise MeasurementError(f"{deck}: no single iambient line")
    try:
        loaded = load_configuration(root / configuration, root)
    except SweepError as error:
        raise MeasurementError(str(error))
    every = [item["name"] for item in loaded["corner"]]
    rows = [row for row in loaded["spec"] if row.get("figure", "").startswith(f"{bench}.")
            and corner in row.get("corners", every)]
    if not rows:
        return []
    if values[0] != "{iamb}":
        return [(spice_value(values[0]), "")]
    found = set()
    for row in rows:
        levels = row.get("at", {}).get("iamb")
        found.update(levels if isinstance(levels, list) else [] if levels is None else [levels])
    if not found:
        raise MeasurementError(f"no row gives {bench} its iamb")
    return [(float(level), f"_iamb_{level}") for level in sorted(found)]


def compared_plans(corner, root=ROOT):
    """The model's plans for the sign-off's gain and linearity decks at a corner: name, bench,
    run folder suffix, plan of (ambient, beacon) and the first frame that is compared."""
    plans = []
    for bench, first in COMPARED_BENCHES.items():
        for ambient, suffix in deck_runs(bench, corner, root):
            plan = [(ambient, beacon * 1e-9) for beacon in FRAME_PLANS[bench]]
            plans.append({"name": f"{bench}{suffix}", "bench": bench, "suffix": suffix,
                          "plan": plan, "first": first})
    return plans


def transistor_frames(folder, bench):
    """Frame outputs (V) that a finished frame bench's post script printed."""
    log = Path(folder) / "post.log"
    count = len(FRAME_PLANS[bench])
    if not Path(folder).is_dir():
        raise MeasurementError(f"no {bench} run at {folder}")
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log (the {bench} run has not finished)")
    figures = figure_lines(log.read_text(errors="replace"))
    names = [f"frame{index}_vout_mv" for index in range(1, count + 1)]
    missing = [name for name in names if len(figures.get(name, [])) != 1]
    if missing:
        raise MeasurementError(f"{log}: no single value of {', '.join(missing)}")
    return np.array([figures[name][0] for name in names]) * 1e-3


def frame_gap_mv(model, transistor, first=0):
    """Worst distance between model and transistor frames from `first` on, in mV."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size != transistor.size or model.size <= first:
        raise MeasurementError(f"{model.size} model frames against {transistor.size} transistor frames")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasurementError("an output to compare is not a number")
    return float(np.max(np.abs(model[first:] - transistor[first:]))) * 1e3


def deck_gaps(model_folder, frames_root, corner, root=ROOT, benches=COMPARED_BENCHES):
    """Worst gap of each bench compared at a corner (gain, and linearity where it runs) between
    the model's outputs that the model bench left in its run folder and the sign-off's
    transistor frames."""
    gaps = {}
    for item in compared_plans(corner, root):
        if item["bench"] not in benches:
            continue
        log = Path(model_folder) / f"model_{item['name']}.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no such model log")
        model = parse_model_log(log.read_text(), len(item["plan"]))
        transistor = transistor_frames(
            Path(frames_root) / item["bench"] / f"{corner}{item['suffix']}", item["bench"])
        gap = frame_gap_mv(model, transistor, item["first"])
        gaps[item["bench"]] = max(gaps.get(item["bench"], 0.0), gap)
    return gaps


def agreement_mv(model, transistor):
    """Distance between the model's output and the transistors', in mV."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise MeasurementError("an output to compare is not a number")
    return abs(model - transistor) * 1e3


def grid_inl_percent(signal, vout, full_scale=FULL_SCALE):
    """Largest distance of any grid point from one best-fit line of output against signal."""
    signal = np.asarray(signal, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if signal.size < 3 or signal.size != vout.size or np.ptp(signal) == 0:
        raise MeasurementError("the grid needs three or more points over two or more signals")
    if not np.all(np.isfinite(vout)):
        raise MeasurementError("the grid holds an output that is not a number")
    fit = np.polyval(np.polyfit(signal, vout, 1), signal)
    return float(np.max(np.abs(vout - fit)) / full_scale * 100)


def model_parameters(frontend, amplifier, injector, vdd):
    """The model's parameter file contents, from the three fits."""
    frames = sorted(frontend["frames"], key=lambda frame: frame["ambient"])
    ambient = [frame["ambient"] for frame in frames]
    at_point = min(frames, key=lambda frame: abs(frame["ambient"] - AGREEMENT_POINT[0]))
    parameters = dict(DESIGN)
    parameters["lag"] = frontend["lag"]
    parameters["charge_curvature"] = frontend["charge_curvature"]
    for name, key in (("charge_gain", "gain"), ("residual", "residual")):
        for order, value in enumerate(quadratic(ambient, [frame[key] for frame in frames])):
            parameters[f"{name}_{order}"] = value
    parameters["capacitor_a"] = frontend["capacitor_a"] + amplifier["input_load_a"]
    parameters["capacitor_b"] = frontend["capacitor_b"] + amplifier["input_load_b"]
    parameters["switch_node"] = frontend["switch_node"]
    parameters["switch_node_conductance"] = frontend["switch_node_conductance"]
    parameters["switch_charge"] = frontend["switch_charge"]
    parameters["changeover_charge"] = frontend["changeover_charge"]
    parameters["reset_level_a"] = at_point["start_a"]
    parameters["reset_level_b"] = at_point["start_b"]
    parameters["vdump"] = at_point["vdump"]
    parameters["avdd"] = vdd
    for name in ("feedback", "ota_gain", "ota_swing", "input_common_mode_0",
                 "input_common_mode_1", "amplifier_offset", "vocm"):
        parameters[name] = amplifier[name]
    parameters.update(injector)
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is not a number")
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("# generated by bollard_null.model from block simulations at one corner\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.12e}\n")


def run_logged(command, folder, log, env=None):
    """Run a command in a folder with its output in a log; a failure raises.

    Returns the command's own CPU time in seconds.
    """
    with open(folder / log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed in {folder} (see {log})")
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, deck, outputs, root=ROOT):
    """Run a deck in its own folder; an error line or a missing output file fails it."""
    # ngspice expands $ROOT and $PDK_ROOT in .include lines itself, and keeps their case
    cpu = run_logged(["ngspice", "-b", deck], folder, "run.log", env=dict(os.environ, ROOT=str(root)))
    for line in (folder / "run.log").read_text().splitlines():
        lowered = line.lower()
        # d_cosim only warns when it cannot open its program, and the run goes on without it
        if ("error" in lowered or "aborted" in lowered or "timestep too small" in lowered
                or "unable to open" in lowered):
            raise MeasurementError(f"{folder / 'run.log'}: {line.strip()}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / deck} wrote no {name}")
    return cpu


def build_model(folder, root=ROOT, top="channel_model_bench", sources=SOURCES):
    """Verilator binary of a bench around the model, built from source in the run folder."""
    build = folder / "verilator"
    if build.exists():
        shutil.rmtree(build)
    environment = dict(os.environ, OBJCACHE="")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
               "--top-module", top, "-Mdir", str(build),
               "-o", top] + [str(root / source) for source in sources]
    run_logged(command, folder, "verilator.log", env=environment)
    return build / top


def run_model(binary, folder, parameters_path, plan, name="model"):
    """Model outputs, one a frame of the plan, and the CPU time of the run."""
    plan_path = folder / f"{name}_plan.txt"
    plan_path.write_text("".join(f"{ambient:.6e} {beacon:.6e}\n" for ambient, beacon in plan))
    cpu = run_logged([str(binary), f"+model_params={parameters_path}", f"+model_plan={plan_path}"],
                     folder, f"{name}.log")
    outputs = parse_model_log((folder / f"{name}.log").read_text(), len(plan))
    return outputs, cpu


def parse_model_log(text, frames):
    """Frame outputs that the model bench printed, exactly `frames` of them in order."""
    outputs = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["frame"]:
            if len(words) != 8 or words[2::2] != ["ambient", "beacon", "vout"]:
                raise MeasurementError(f"model bench: unreadable line '{line}'")
            if int(words[1]) != len(outputs):
                raise MeasurementError(f"model bench: frame {words[1]} out of order")
            value = float(words[7])
            if not math.isfinite(value):
                raise MeasurementError(f"model bench: frame {words[1]} output is not a number")
            outputs.append(value)
    if len(outputs) != frames:
        raise MeasurementError(f"model bench: {len(outputs)} frames printed, expected {frames}")
    return np.array(outputs)


def transistor_outputs(folder, vddl, frames):
    """The transistor frames' outputs, read as the frame bench reads them, and how far they
    move in the cycle after valid falls, worst, in mV.

    The model's transfer is read at the same instant, so the two are compared there even
    when the output is still moving; the frame bench's own rows judge the stillness.
    """
    time, (vdiff, valid, clock) = read_wrdata(folder / "frames.txt", 3)
    vout = frame_outputs(time, vdiff, valid, clock, frames, 0.5 * vddl)
    held = transfer_end_outputs(time, vdiff, valid, clock, frames, 0.5 * vddl)
    return vout, worst_abs(held - vout) * 1e3


def required(value, name):
    if value in (None, ""):
        raise MeasurementError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vddl", default=os.environ.get("SIGNOFF_VDDL"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    try:
        folder = Path(required(args.dir, "SIGNOFF_DIR")).resolve()
        header = Path(required(args.header, "SIGNOFF_HEADER")).resolve()
        netlist = Path(required(args.netlist, "SIGNOFF_NETLIST")).resolve()
        vdd = float(required(args.vdd, "SIGNOFF_VDD"))
        vddl = float(required(args.vddl, "SIGNOFF_VDDL"))
        sequencer = ROOT / "build" / "rtl" / "sequencer.vvp"
        for path in (header, netlist, sequencer):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing (make rtl builds the sequencer)")
        if not os.environ.get("PDK_ROOT"):
            raise MeasurementError("PDK_ROOT is not set")
        corner = required(args.corner, "SIGNOFF_CORNER")
        plans = compared_plans(corner)

        # block decks and the transistor frames
        estimates = wire_estimates()
        frontend_text, schedule = frontend_deck(header, netlist, estimates=estimates)
        amplifier_text, amplifier_frames = amplifier_deck(header, netlist, estimates=estimates)
        decks = {
            "frame": (frame_deck(header, netlist), ["frames.txt"]),
            "frontend": (frontend_text, ["frontend.txt"]),
            "amplifier": (amplifier_text, ["amplifier.txt"]),
            "injector": (injector_deck(header, netlist), []),
        }
        for name, (text, _) in decks.items():
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / f"{name}.sp").write_text(text)
        # d_cosim takes its program's path in lower case, so the copy beside the deck is
        # named relatively and in lower case
        shutil.copyfile(sequencer, folder / "frame" / SEQUENCER)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {name: pool.submit(run_ngspice, folder / name, f"{name}.sp", outputs)
                    for name, (_, outputs) in decks.items()}
            spice_cpu = {name: run.result() for name, run in runs.items()}

        # fits
        time, columns = read_wrdata(folder / "frontend" / "frontend.txt", 5)
        frontend = fit_frontend(time, columns, schedule)
        time, columns = read_wrdata(folder / "amplifier" / "amplifier.txt", 7)
        amplifier = fit_amplifier(time, columns, amplifier_frames, estimates)
        injector = fit_injector(read_echoes(
            folder / "injector" / "run.log",
            [f"injector_code{code}" for code in INJECTOR_CODES] + ["injector_ambient_leg"]))
        parameters = model_parameters(frontend, amplifier, injector, vdd)
        parameters_path = folder / "model_params.txt"
        write_parameters(parameters_path, parameters)
        for frame in frontend["frames"]:
            print(f"frontend at {frame['ambient'] * 1e6:g} uA: charge gain {frame['gain']:.6f}, "
                  f"residual {frame['residual'] * 1e9:.4g} nA, fit {frame['rms'] * 1e6:.3g} uV rms, "
                  f"pd {frame['pd']:.4g} V, vrst {frame['vrst']:.4g} V")
        print(f"amplifier: bench caps {amplifier['bench_a'] * 1e12:.5f} and "
              f"{amplifier['bench_b'] * 1e12:.5f} pF, units alone {amplifier['units'] * 1e12:.5f} pF, "
              f"model fit {amplifier['misfit'] * 1e6:.3g} uV, "
              f"conservation {amplifier['conservation'] * 1e6:.3g} uV")
        for name, value in parameters.items():
            print(f"parameter {name} {value:.6e}")

        # model against the transistors
        binary = build_model(folder)
        grid = [AGREEMENT_POINT] + [(a, s) for a in GRID_AMBIENT for s in GRID_SIGNAL]
        outputs, model_cpu = run_model(binary, folder, parameters_path, grid)
        inl = grid_inl_percent([s for _, s in grid[1:]], outputs[1:])
        model_frames, _ = run_model(binary, folder, parameters_path, FRAME_PLAN, "model_frames")
        for item in plans:
            run_model(binary, folder, parameters_path, item["plan"], f"model_{item['name']}")
        transistor, still = transistor_outputs(folder / "frame", vddl, len(FRAME_PLAN))
        agreement = agreement_mv(model_frames[1], transistor[1])
        first_gap = agreement_mv(model_frames[0], transistor[0])
        print(f"transistor_first_vout_mv = {transistor[0] * 1e3:.4f}")
        print(f"transistor_vout_mv = {transistor[1] * 1e3:.4f}")
        print(f"transistor_still_mv = {still:.4g}")
        print(f"model_first_vout_mv = {model_frames[0] * 1e3:.4f}")
        print(f"model_vout_mv = {model_frames[1] * 1e3:.4f}")
        print(f"model_cpu_ms_per_frame = {model_cpu / len(grid) * 1e3:.4g}")
        for name, cpu in spice_cpu.items():
            print(f"{name}_cpu_s = {cpu:.4g}")
        print(f"first_frame_gap_mv = {first_gap:.4f}")
        print(f"amplifier_misfit_mv = {amplifier['misfit'] * 1e3:.4f}")

        # ripple on the ambient, in both windows
        rows = ripple.run(folder / "ripple", parameters_path)
        ripple.write_curve(folder / "ripple" / "ripple_curve.txt", rows)
        for name, value in ripple.figures(rows).items():
            print(f"{name} = {value:.4f}")

        print(f"agreement_mv = {agreement:.4f}")
        print(f"grid_inl_pct = {inl:.5f}")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
