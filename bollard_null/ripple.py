"""Rejection of a rippling ambient by the channel's real-number model, in the square window
and in the ramp-rejecting window."""

import argparse
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

WINDOWS = {0: "square", 1: "ramp"}
PHASES = [0.0, 90.0, 180.0, 270.0]
SIGNAL = 250e-9
MEAN = 5e-6
DEPTH = 0.1

# two frames a ripple period, so frames 12 us apart are exactly antiphase
FRAME = 192 * 62.5e-9
ANTIPHASE = 1 / (2 * FRAME)

FREQUENCIES = [100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 1e4, 2e4, 4e4, ANTIPHASE, 1e5]
REPORTED = {"1khz": 1e3, "40khz": 4e4}

# the transistor check runs 10% of 2 uA at the antiphase frequency
CHECK_MEAN = 2e-6

SOURCES = ["model/channel_parameters.sv", "model/channel_equations.sv",
           "model/test_injector.sv", "model/photodiode_node.sv", "model/ambient_compensator.sv",
           "model/input_stage.sv", "model/correlating_integrator.sv", "model/sc_amplifier.sv",
           "model/channel_model.sv", "rtl/sequencer.sv", "tb/ripple_bench.sv"]


def plan(frequencies=FREQUENCIES, mean=MEAN, depth=DEPTH, windows=WINDOWS):
    """Frames of the ripple run: for each window a dark and a lit frame with no ripple,
    then every frequency at four phases, then the transistor check's point."""
    frames = []
    for window in windows:
        frames.append((window, mean, 0.0, 0.0, 0.0, 0.0))
        frames.append((window, mean, 0.0, 0.0, 0.0, SIGNAL))
        for frequency in frequencies:
            for phase in PHASES:
                frames.append((window, mean, depth * mean, frequency, phase, 0.0))
        for phase in PHASES:
            frames.append((window, CHECK_MEAN, depth * CHECK_MEAN, ANTIPHASE, phase, 0.0))
    return frames


def write_plan(path, frames):
    with open(path, "w") as handle:
        handle.write("# window, mean ambient, ripple amplitude, frequency, phase, beacon\n")
        for window, mean, amplitude, frequency, phase, beacon in frames:
            handle.write(f"{window} {mean:.6e} {amplitude:.6e} {frequency:.9e} {phase:.3f} "
                         f"{beacon:.6e}\n")


def parse_log(text, frames):
    """Outputs that the ripple bench printed, one a frame of the plan, in order."""
    outputs = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["frame"]:
            continue
        if len(words) != 10 or words[2::2] != ["window", "frequency", "phase", "vout"]:
            raise MeasurementError(f"ripple bench: unreadable line '{line}'")
        if int(words[1]) != len(outputs):
            raise MeasurementError(f"ripple bench: frame {words[1]} out of order")
        value = float(words[9])
        if not math.isfinite(value):
            raise MeasurementError(f"ripple bench: frame {words[1]} output is not a number")
        outputs.append(value)
    if len(outputs) != len(frames):
        raise MeasurementError(f"ripple bench: {len(outputs)} frames printed, "
                               f"expected {len(frames)}")
    return outputs


def ripple_amplitude(by_phase):
    """Output amplitude of the ripple from frames at 0, 90, 180 and 270 degrees.

    Each phase is the half-difference of two antiphase frames, so the zero-signal
    output and the beacon drop out, and the two in quadrature give the amplitude.
    """
    missing = [phase for phase in PHASES if phase not in by_phase]
    if missing:
        raise MeasurementError(f"no frame at ripple phase {missing[0]:g} deg")
    in_phase = (by_phase[0.0] - by_phase[180.0]) / 2
    quadrature = (by_phase[90.0] - by_phase[270.0]) / 2
    return math.hypot(in_phase, quadrature)


def rejection_db(ripple, amplitude, gain):
    """Ripple current against the input current that gives the same output, in dB."""
    if not gain > 0:
        raise MeasurementError(f"the signal gain is {gain:.4g} V/A")
    if not amplitude > 0:
        raise MeasurementError("the ripple leaves no output, so its rejection is unmeasured")
    return 20 * math.log10(ripple * gain / amplitude)


def analyse(frames, outputs):
    """Gain, and for each window and frequency the ripple's output and its rejection."""
    if len(frames) != len(outputs):
        raise MeasurementError(f"{len(outputs)} outputs for {len(frames)} frames")
    gains = {}
    dark = {}
    table = {}
    for (window, mean, amplitude, frequency, phase, beacon), vout in zip(frames, outputs):
        if amplitude == 0:
            if beacon == 0:
                dark[window] = vout
            else:
                gains.setdefault(window, []).append((beacon, vout))
            continue
        table.setdefault((window, mean, amplitude, frequency), {})[phase] = vout
    results = []
    for (window, mean, amplitude, frequency), by_phase in table.items():
        if window not in dark or window not in gains:
            raise MeasurementError(f"window {window} has no frames without ripple")
        beacon, lit = gains[window][0]
        gain = (lit - dark[window]) / beacon
        output = ripple_amplitude(by_phase)
        results.append({"window": window, "mean": mean, "ripple": amplitude,
                        "frequency": frequency, "gain": gain, "output": output,
                        "rejection_db": rejection_db(amplitude, output, gain)})
    return results


def figures(results):
    """The printed figures: rejection at 1 kHz and 40 kHz for each window, and the output
    at the transistor check's point."""
    found = {}
    for row in results:
        name = WINDOWS[row["window"]]
        if row["mean"] == MEAN:
            for label, frequency in REPORTED.items():
                if math.isclose(row["frequency"], frequency):
                    found[f"rejection_{label}_db_{name}"] = row["rejection_db"]
        elif row["mean"] == CHECK_MEAN and math.isclose(row["frequency"], ANTIPHASE):
            found[f"check_ripple_mv_{name}"] = row["output"] * 1e3
    wanted = [f"rejection_{label}_db_{name}" for name in WINDOWS.values() for label in REPORTED]
    wanted += [f"check_ripple_mv_{name}" for name in WINDOWS.values()]
    for name in wanted:
        if name not in found:
            raise MeasurementError(f"the ripple run gives no {name}")
    return {name: found[name] for name in wanted}


def build(folder, root=ROOT):
    """Verilator binary of the ripple bench, built from source in the run folder."""
    from .model import run_logged
    target = folder / "verilator"
    if target.exists():
        shutil.rmtree(target)
    environment = dict(os.environ, OBJCACHE="")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
               "--top-module", "ripple_bench", "-Mdir", str(target),
               "-o", "ripple_bench"] + [str(root / source) for source in SOURCES]
    run_logged(command, folder, "verilator.log", env=environment)
    return target / "ripple_bench"


def run(folder, parameters_path, frames=None):
    """Run the ripple plan on the model in `folder`; returns the analysed rows."""
    from .model import run_logged
    frames = plan() if frames is None else frames
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)
    plan_path = folder / "ripple_plan.txt"
    write_plan(plan_path, frames)
    run_logged([str(binary), f"+model_params={parameters_path}", f"+ripple_plan={plan_path}"],
               folder, "ripple.log")
    outputs = parse_log((folder / "ripple.log").read_text(), frames)
    return analyse(frames, outputs)


def write_curve(path, results):
    with open(path, "w") as handle:
        handle.write("window frequency_hz mean_a ripple_a gain_v_per_a output_v rejection_db\n")
        for row in results:
            handle.write(f"{WINDOWS[row['window']]} {row['frequency']:.6g} {row['mean']:.6g} "
                         f"{row['ripple']:.6g} {row['gain']:.6g} {row['output']:.6e} "
                         f"{row['rejection_db']:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="model parameters of one corner")
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.dir).resolve()
        results = run(folder, Path(args.params).resolve())
        write_curve(folder / "ripple_curve.txt", results)
        for name, value in figures(results).items():
            print(f"{name} = {value:.4f}")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
