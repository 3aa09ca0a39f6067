"""Rejection of a rippling ambient by the channel's real-number model, in the square window
and in the ramp-rejecting window."""

import argparse
import math
import sys
from functools import partial
from pathlib import Path

from . import model, sweeps
from .sweeps import SweepError, format_value, markdown_table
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


def run(folder, parameters_path, frames=None):
    """Run the ripple plan on the model in `folder`; returns the analysed rows."""
    frames = plan() if frames is None else frames
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.build_model(folder, top="ripple_bench",
                               sources=model.MODEL_SOURCES + ["tb/ripple_bench.sv"])
    plan_path = folder / "ripple_plan.txt"
    write_plan(plan_path, frames)
    model.run_logged([str(binary), f"+model_params={parameters_path}", f"+ripple_plan={plan_path}"],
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


# transistor record at tt

CONFIGURATION = "signoff/bollard_null.toml"
RIPPLE_CONFIGURATION = "sweeps/ripple.toml"
OUT = "build/sweeps/ripple"
DOCUMENT = "doc/ripple.md"
CORNER = "tt"
PHASE_RUNS = [0, 90]
MODE_BENCHES = ["frame", "gain", "ambient"]


def record_runs():
    """Name, configuration, bench and settings of every run of the record, longest first."""
    runs = [("model", CONFIGURATION, "model", [])]
    for window in WINDOWS:
        for phase in PHASE_RUNS:
            runs.append((f"ripple_window{window}_phase{phase}", RIPPLE_CONFIGURATION, "ripple",
                         ["--at", f"window={window}", "--at", f"rphase={phase}"]))
    for bench in MODE_BENCHES:
        for window in WINDOWS:
            runs.append((f"{bench}_window{window}", CONFIGURATION, bench,
                         ["--at", f"window={window}", "--samples", "0"]))
    return runs


def run_one(root, out, name, configuration, bench, settings):
    arguments = [configuration, bench, "--corner", CORNER, *settings]
    return sweeps.run_signoff(arguments, Path(out) / name, root, Path(out) / f"{name}.json")


def run_folders(out, name, bench):
    """The run folders that signoff left for a run of the record, by the settings in their
    names other than the window (for example 'iamb=0'), at least one."""
    folders = sorted((Path(out) / name / "spec" / bench).glob(f"{CORNER}*"))
    if not folders:
        raise SweepError(f"{Path(out) / name}: no run folder of {bench}")
    found = {}
    for folder in folders:
        words = folder.name[len(CORNER):].strip("_").split("_")
        pairs = [f"{words[i]}={words[i + 1]}" for i in range(0, len(words) - 1, 2)
                 if words[i] not in ("window", "rphase")]
        found[" ".join(pairs)] = folder
    return found


def folder_figures(folder):
    """Figures of one run folder: a deck's run.log and post logs, or a command's command.log."""
    command = folder / "command.log"
    if command.is_file() and not (folder / "run.log").is_file():
        lines = sweeps.figure_lines(command.read_text(errors="replace"))
    else:
        lines = sweeps.read_run_figures(folder)
    return {key: values[-1] for key, values in lines.items()}


def collect(out):
    """Each run's record and figures; a run not made or failed has its reason instead."""
    results = {}
    for name, _, bench, _ in record_runs():
        record = sweeps.read_record(Path(out) / f"{name}.json")
        result = {"record": record, "figures": {}, "folders": {}, "problem": None}
        if record is None:
            result["problem"] = "not run"
        elif record["returncode"] != 0:
            messages = sweeps.signoff_messages(record["stdout"], bench)
            result["problem"] = (messages[0] if messages else
                                 f"signoff exited with {record['returncode']}")
        else:
            try:
                result["folders"] = run_folders(out, name, bench)
                for settings, folder in result["folders"].items():
                    for key, value in folder_figures(folder).items():
                        label = f"{key} {settings}" if len(result["folders"]) > 1 else key
                        result["figures"][label] = value
            except SweepError as error:
                result["problem"] = str(error)
        results[name] = result
    return results


def gain_at(figures, ambient):
    """The gain bench's gain at an ambient, linear between the ambients that it ran."""
    points = []
    for key, value in figures.items():
        words = key.split()
        if words[0] == "gain_mv_per_na" and len(words) == 2 and words[1].startswith("iamb="):
            points.append((float(words[1][5:]), value))
    points.sort()
    if len(points) < 2:
        raise SweepError("the gain bench ran at fewer than two ambients")
    (low, low_gain), (high, high_gain) = points[0], points[-1]
    return low_gain + (high_gain - low_gain) * (ambient - low) / (high - low)


def read_curve(path):
    rows = []
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[:2] != ["window", "frequency_hz"]:
        raise SweepError(f"{path}: not a ripple curve")
    names = lines[0].split()
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise SweepError(f"{path}: unreadable line '{line}'")
        rows.append({"window": words[0], **{key: float(value) for key, value in
                                             zip(names[1:], words[1:])}})
    return rows


def transistor_check(results, curve):
    """Rows of the transistor check: each window's ripple from two phases in quadrature,
    referred to the input by the window's own gain, beside the model."""
    rows = []
    for window, label in WINDOWS.items():
        halves = []
        for phase in PHASE_RUNS:
            result = results[f"ripple_window{window}_phase{phase}"]
            halves.append(result["figures"].get("ripple_half_mv") if not result["problem"]
                          else None)
        gain_run = results[f"gain_window{window}"]
        gain = None if gain_run["problem"] else gain_at(gain_run["figures"], CHECK_MEAN)
        matches = [row for row in curve if row["window"] == label and row["mean_a"] == CHECK_MEAN
                 and math.isclose(row["frequency_hz"], ANTIPHASE, rel_tol=1e-6)]
        model_mv = matches[0]["output_v"] * 1e3 if matches else None
        model_db = matches[0]["rejection_db"] if matches else None
        amplitude = math.hypot(*halves) if None not in halves else None
        measured_db = None
        if amplitude and gain:
            measured_db = rejection_db(DEPTH * CHECK_MEAN, amplitude * 1e-3, gain * 1e6)
        difference = (measured_db - model_db
                      if measured_db is not None and model_db is not None else None)
        rows.append([label, format_value(halves[0]), format_value(halves[1]),
                     format_value(amplitude), format_value(model_mv), format_value(gain),
                     format_value(measured_db), format_value(model_db), format_value(difference)])
    return rows


def write_document(out, path, root):
    results = collect(out)
    records = [result["record"] for result in results.values() if result["record"]]
    commits = sorted({record["commit"] for record in records})
    model_run = results["model"]
    curve = []
    if not model_run["problem"]:
        curve_path = next(iter(model_run["folders"].values())) / "ripple" / "ripple_curve.txt"
        if curve_path.is_file():
            curve = read_curve(curve_path)
        else:
            model_run["problem"] = f"the model run left no {curve_path.name}"

    lines = [
        "# Ambient ripple",
        "",
        "<!-- generated by `make ripple` (bollard_null.ripple); do not edit by hand -->",
        "",
        "The square window (window low) rejects a constant residue of ambient, and the "
        "ramp-rejecting window (window high) also rejects a ramp. This record gives the "
        "rejection of a sinusoidal ripple on the ambient by the real-number model, and checks "
        "it against transistor frames of the channel at tt.",
        "",
        f"Runs: `signoff sim` at {CORNER} on commit {', '.join(commits) or 'none'}, "
        f"{sum(record['seconds'] for record in records):.0f} s of runs in all. The transistor "
        "frames use the drawn core extracted from its layout and the other blocks as "
        "schematics. The model's parameters are fitted by the model bench run of the record "
        "(bench model, the drawn core extracted), at the same corner.",
        "",
        "## Transistor frames against the model",
        "",
        f"10% of {CHECK_MEAN * 1e6:g} uA of ambient ripples at {ANTIPHASE / 1e3:.2f} kHz, so "
        "frames 12 us apart are exactly antiphase. Each run reads frames 2 to 4 after "
        "power-up. Half the difference of antiphase frames removes the zero-signal output, "
        "and runs with the ripple's phase 0 and 90 degrees at the start of frame 2 give its "
        "amplitude. The rejection refers the amplitude to the input with the window's own "
        "gain from the gain bench, taken linearly between its runs at 0 and 5 uA.",
        "",
        markdown_table(["Window", "Phase 0 (mV)", "Phase 90 (mV)", "Transistors (mV)",
                        "Model (mV)", "Gain (mV/nA)", "Transistors (dB)", "Model (dB)",
                        "Difference (dB)"], transistor_check(results, curve)),
        "",
        "## Rejection by the model",
        "",
        f"10% of {MEAN * 1e6:g} uA of ambient at {CORNER}, four phases a frequency.",
        "",
    ]
    frequencies = sorted({row["frequency_hz"] for row in curve if row["mean_a"] == MEAN})
    table = []
    for frequency in frequencies:
        cells = [format_value(frequency)]
        for label in WINDOWS.values():
            found = [row for row in curve if row["window"] == label and row["mean_a"] == MEAN
                     and row["frequency_hz"] == frequency]
            cells += ([format_value(found[0]["output_v"] * 1e6),
                       format_value(found[0]["rejection_db"])] if found else ["", ""])
        table.append(cells)
    lines += [markdown_table(["Frequency (Hz)", "Square, output (uV)", "Square (dB)",
                              "Ramp, output (uV)", "Ramp (dB)"], table)
              if table else "No model curve: see the failures below.", "",
              "Where the ramp window leaves well under 1 uV of output, the figures no longer "
              "fall steadily with frequency, so they are best read as lower bounds.", ""]

    lines += ["## Frames in both windows", "",
              f"The frame, gain and ambient benches at {CORNER}, each run once with window "
              "low and once with window high.", ""]
    rows = []
    for bench in MODE_BENCHES:
        names = sorted({key for window in WINDOWS for key in
                        results[f"{bench}_window{window}"]["figures"]})
        for figure in names:
            rows.append([f"{bench}.{figure}"] + [
                format_value(results[f"{bench}_window{window}"]["figures"].get(figure))
                for window in WINDOWS])
    lines += [markdown_table(["Figure", "Window low", "Window high"], rows), ""]

    problems = [(name, result["problem"]) for name, result in results.items()
                if result["problem"]]
    lines += ["## Failures", ""]
    if problems:
        lines += [f"- {name}: {problem}" for name, problem in problems]
    else:
        lines.append("Every run of the record ended and gave its figures.")
    Path(path).write_text("\n".join(lines) + "\n")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    on_model = commands.add_parser("model", help="the model's rejection at one corner")
    on_model.add_argument("--params", required=True, help="model parameters of one corner")
    on_model.add_argument("--dir", required=True, help="run folder")
    record = commands.add_parser("record", help="transistor frames at tt, and doc/ripple.md")
    record.add_argument("--jobs", type=int, default=4)
    record.add_argument("--out", default=OUT)
    record.add_argument("--document-only", action="store_true",
                        help="write the document from the runs already made")
    args = parser.parse_args(argv)
    try:
        if args.command == "model":
            folder = Path(args.dir).resolve()
            results = run(folder, Path(args.params).resolve())
            write_curve(folder / "ripple_curve.txt", results)
            for name, value in figures(results).items():
                print(f"{name} = {value:.4f}")
            return 0
        out = ROOT / args.out
        if not args.document_only:
            out.mkdir(parents=True, exist_ok=True)
            jobs = [partial(run_one, ROOT, out, *run) for run in record_runs()]
            sweeps.run_all(jobs, args.jobs)
        problems = write_document(out, ROOT / DOCUMENT, ROOT)
        print(f"wrote {DOCUMENT}; {len(problems)} runs failed or gave no figures")
        return 1 if problems else 0
    except (MeasurementError, SweepError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
