"""Write the datasheet, doc/datasheet.md, and its plots from the runs that a whole sign-off
leaves in the build folder."""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import mismatch, ripple, sweeps
from .post import FRAME_PLANS

CHANNEL = "bollard_null"
CORE = "bollard_null_core"
CONFIGURATIONS = (CHANNEL, CORE)
DRAWN = ("ambient_compensator", "correlating_integrator")
CORNERS = ("tt", "ss_cold", "ff_hot")
DOCUMENT = "doc/datasheet.md"
GENERATOR = "bollard_null/datasheet.py"
FULL_SCALE_V = 1.0
PLOT_LIMIT_BYTES = 100_000

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# command benches, which print figures of no netlist of the channel
COMMAND_SOURCES = {
    "model": "model",
    "logic": "logic simulation of the RTL",
    "reset_check": "logic simulation of the RTL",
    "flow": "stock flow, routed sequencer",
}
NOISE_LABEL = "estimate from .noise with the ambient shot noise added analytically"
NOISE_PARTS = [("input_stage_uv", "input stage"), ("shot_uv", "ambient shot noise"),
               ("ktc_uv", "kT/C"), ("amplifier_uv", "amplifier"), ("total_uv", "total")]

UNITS = {"na": "nA", "mv": "mV", "pct": "%"}

PLOTS = {
    "gain": "datasheet_gain.png",
    "shift": "datasheet_ambient_shift.png",
    "inl": "datasheet_inl.png",
    "noise": "datasheet_noise.png",
    "mismatch": "datasheet_mismatch.png",
    "ripple": "datasheet_ripple.png",
}


class DatasheetError(RuntimeError):
    pass


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path):
    """Rows of the sign-off's table.md, keyed by their 'about' words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no specification table")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.startswith("|")]
    if (len(lines) < 2 or table_cells(lines[0][1]) != TABLE_HEADER
            or not all(set(cell) <= {"-", ":"} and cell for cell in table_cells(lines[1][1]))):
        raise DatasheetError(f"{path}: not a specification table")
    rows = {}
    for number, line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        if cells[0] in rows:
            raise DatasheetError(f"{path}:{number}: the row '{cells[0]}' is repeated")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    """Figures of the sign-off's values.csv, as dicts with the keys of its header."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values table")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: not a values table")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            entry = dict(zip(header, fields))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number: {fields[2]}")
            if not math.isfinite(entry["value"]):
                raise DatasheetError(f"{path}:{number}: not a finite number: {fields[2]}")
            values.append(entry)
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})")
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: the report has no {key}")
    return report


def run_folder(spec, bench, where):
    """A run's folder, as the sign-off names it after the row's 'where' words."""
    folder = Path(spec) / bench / re.sub(r"[ =]", "_", where)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run folder for {bench} at {where}")
    return folder


def value_source(bench, folder, netlist):
    """Whether a figure comes from the model, the schematic or the extracted layout."""
    if "command" in bench:
        if bench["name"] not in COMMAND_SOURCES:
            raise DatasheetError(f"the command bench {bench['name']} has no source label")
        return COMMAND_SOURCES[bench["name"]]
    if netlist == "layout":
        return "extracted"
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells}: no cell list, so the run's netlists are not known")
    extracted = re.findall(r"^\* (\S+), extracted by ", cells.read_text(errors="replace"), re.M)
    return "extracted" if any(cell in DRAWN for cell in extracted) else "schematic"


def summary(values):
    """Least, typical and greatest of a row's figures.

    Typical is the figure at tt, or the mean of them where the row has several there
    (conditions or mismatch samples)."""
    if not values:
        raise DatasheetError("no figures to summarise")
    numbers = [entry["value"] for entry in values]
    typical = [entry["value"] for entry in values if entry["where"].split()[0] == "tt"]
    return {"least": min(numbers), "greatest": max(numbers),
            "typical": float(np.mean(typical)) if typical else None,
            "typical_count": len(typical)}


def agrees(printed, value):
    """A figure of table.md, printed to five significant digits, against values.csv."""
    try:
        number = float(printed)
    except ValueError:
        return False
    return abs(number - value) <= 1e-4 * max(abs(number), abs(value)) + 1e-12


def characteristics(configuration, name, spec):
    """One entry per [[spec]] row of a configuration, from its table.md, values.csv and run
    folders under `spec`."""
    spec = Path(spec)
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    known = {row["name"] for row in configuration["spec"]}
    strays = sorted({entry["row"] for entry in values} - known)
    if strays:
        raise DatasheetError(f"{spec / 'values.csv'}: rows not in the configuration: {', '.join(strays)}")
    entries = []
    for row in configuration["spec"]:
        about = row.get("about", row["name"])
        if about not in table:
            raise DatasheetError(f"{spec / 'table.md'}: no row '{about}'")
        printed = table[about]
        bench_name = row["figure"].split(".", 1)[0]
        mine = [entry for entry in values if entry["row"] == row["name"]]
        entry = {"name": row["name"], "about": about, "limit": printed["Limit"],
                 "unit": printed["Unit"], "status": printed["Status"], "bench": bench_name,
                 "stretch": bool(row.get("stretch")), "configuration": name, "sources": {}}
        if not mine:
            if printed["Least"] or printed["Greatest"] or printed["Status"] != "not measured":
                raise DatasheetError(f"{spec / 'table.md'}: the row '{about}' has figures that "
                                     "values.csv does not hold")
            entry["summary"] = None
            entries.append(entry)
            continue
        if bench_name not in benches:
            raise DatasheetError(f"{name}: the row {row['name']} has figures from the bench "
                                 f"{bench_name}, which the configuration does not hold")
        entry["summary"] = summary(mine)
        if not (agrees(printed["Least"], entry["summary"]["least"])
                and agrees(printed["Greatest"], entry["summary"]["greatest"])):
            raise DatasheetError(f"{spec}: table.md and values.csv disagree on the row '{about}'")
        units = {value["unit"] for value in mine}
        if units != {printed["Unit"]}:
            raise DatasheetError(f"{spec / 'values.csv'}: the row {row['name']} is in "
                                 f"{', '.join(sorted(units))}, table.md says '{printed['Unit']}'")
        for value in mine:
            folder = run_folder(spec, bench_name, value["where"])
            source = value_source(benches[bench_name], folder, value["netlist"])
            entry["sources"].setdefault(source, []).append(value["where"])
        entries.append(entry)
    return entries


def source_text(entry):
    sources = entry["sources"]
    if not sources:
        return COMMAND_SOURCES.get(entry["bench"], "not run")
    if len(sources) == 1:
        text = next(iter(sources))
    else:
        text = "; ".join(f"{source} ({', '.join(places)})" for source, places in sources.items())
    if entry["bench"] == "noise":
        text += f", {NOISE_LABEL}"
    return text


def status_text(entry):
    # the sign-off says "on the schematic" for every row of a configuration of kind models,
    # so the source column names the netlist instead
    status = re.sub(r" on the (schematic|layout)", "", entry["status"])
    if entry["stretch"] and "stretch" not in status:
        status += " (stretch)"
    return status


def git(root, *arguments, check=True):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True)
    if check and result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result


def digest(data):
    return hashlib.sha256(data).hexdigest()


def run_commit(root, report, build=None, own_outputs=()):
    """The commit that a sign-off ran on, and the files that differed from it.

    The report's input digests must match the files in the tree, or the commit that git
    names now would not be the run's. Built inputs (build/...) are looked up in the build
    folder, which may lie outside the tree."""
    root = Path(root)
    build = Path(build) if build is not None else root / "build"
    head = git(root, "rev-parse", "HEAD").stdout.decode().strip()
    inputs = report["inputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the report lists no inputs, so its commit cannot be named")
    changed = set()
    for name, recorded in sorted(inputs.items()):
        built = Path(name).parts[:1] == ("build",)
        path = build.joinpath(*Path(name).parts[1:]) if built else root / name
        if not path.is_file():
            raise DatasheetError(f"{path}: read by the run and now missing, so the run's commit "
                                 "cannot be named")
        if digest(path.read_bytes()) != recorded:
            raise DatasheetError(f"{path}: changed since the run, so the run's commit cannot be "
                                 "named; run the sign-off again")
        if built:
            continue
        committed = git(root, "show", f"HEAD:{name}", check=False)
        if committed.returncode == 0 and digest(committed.stdout) != recorded:
            changed.add(name)
    status = git(root, "status", "--porcelain", "--untracked-files=no").stdout.decode()
    changed |= {line[3:] for line in status.splitlines()
                if line.strip() and line[3:] not in own_outputs}
    return head, sorted(changed)


def commit_text(head, changed, short=False):
    text = head[:7] if short else head
    if changed:
        text += " with uncommitted changes" + ("" if short else f" to {', '.join(changed)}")
    return text


def netlist_label(folder):
    """A legend's words for the netlists of one transistor run."""
    source = value_source({"name": Path(folder).parent.name}, folder, "")
    return "extracted core" if source == "extracted" else "schematic"


def read_figures(folder, names):
    """Named figures of one run, the last value printed under each name."""
    try:
        figures = sweeps.read_run_figures(folder)
    except sweeps.SweepError as error:
        raise DatasheetError(str(error))
    missing = [name for name in names if not figures.get(name)]
    if missing:
        raise DatasheetError(f"{folder}: no {', '.join(missing)} in its run log")
    return {name: figures[name][-1] for name in names}


def frame_outputs_v(folder, bench):
    plan = FRAME_PLANS[bench]
    names = [f"frame{index}_vout_mv" for index in range(1, len(plan) + 1)]
    figures = read_figures(folder, names)
    return np.array([figures[name] for name in names]) * 1e-3


def read_model_grid(folder):
    """Ambients, signals and outputs (V) of the model's grid, from its model.log.

    The model bench's first frame is its agreement point with the transistors, and the rest
    are the ambient-by-signal grid."""
    log = Path(folder) / "model.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: no model log")
    frames = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if words[:1] != ["frame"]:
            continue
        if len(words) != 8 or words[2::2] != ["ambient", "beacon", "vout"]:
            raise DatasheetError(f"{log}:{number}: unreadable frame line")
        try:
            frame = [int(words[1]), float(words[3]), float(words[5]), float(words[7])]
        except ValueError:
            raise DatasheetError(f"{log}:{number}: unreadable frame line")
        if frame[0] != len(frames) or not all(math.isfinite(value) for value in frame[1:]):
            raise DatasheetError(f"{log}:{number}: frame out of order or not a number")
        frames.append(frame[1:])
    grid = np.array(frames[1:])
    if grid.ndim != 2 or len(grid) < 4:
        raise DatasheetError(f"{log}: no ambient-by-signal grid")
    ambients = np.unique(grid[:, 0])
    signals = np.unique(grid[:, 1])
    if len(grid) != len(ambients) * len(signals) or len(signals) < 3:
        raise DatasheetError(f"{log}: the frames after the first do not form a full grid")
    if ambients[0] != 0 or signals[0] != 0:
        raise DatasheetError(f"{log}: the grid does not start at no ambient and no beacon")
    outputs = np.full((len(ambients), len(signals)), np.nan)
    for ambient, signal, vout in grid:
        outputs[np.searchsorted(ambients, ambient), np.searchsorted(signals, signal)] = vout
    if not np.all(np.isfinite(outputs)):
        raise DatasheetError(f"{log}: the grid has a point twice and another not at all")
    return ambients, signals, outputs


def model_folders(build, extra):
    """The model bench's run folder at each corner, from the build or from the folders given."""
    roots = [Path(folder) for folder in extra] if extra else [Path(build) / "signoff" / CHANNEL]
    folders = {}
    for corner in CORNERS:
        found = [root / "spec" / "model" / corner for root in roots
                 if (root / "spec" / "model" / corner).is_dir()]
        if not found:
            raise DatasheetError(f"no model run folder at {corner} under "
                                 f"{', '.join(str(root) for root in roots)} (spec/model/{corner})")
        if len(found) > 1:
            raise DatasheetError(f"model runs at {corner} in more than one folder: "
                                 f"{', '.join(str(folder) for folder in found)}; give one")
        folders[corner] = found[0]
    return folders


def mismatch_sets(out):
    """Samples of each figure of the mismatch sets, with the set's run record."""
    out = Path(out)
    if not out.is_dir():
        raise DatasheetError(f"{out}: no mismatch runs (make mismatch)")
    sets = []
    for bench, (planned, figures) in mismatch.SETS.items():
        folder, record_path = mismatch.run_paths(out, bench)
        try:
            record = sweeps.read_record(record_path)
            finished = record is not None and record["returncode"] is not None
            values = sweeps.read_values(folder / "spec" / "values.csv") if finished else None
        except sweeps.SweepError as error:
            raise DatasheetError(str(error))
        for figure, sample_row, locked in figures:
            if finished:
                samples = sweeps.sample_values(values, sample_row)
            else:
                samples = mismatch.logged_samples(out, bench, figure)
            read = (folder / "spec" / "values.csv" if finished
                    else folder / "spec" / bench / f"{mismatch.CORNER}_sample_*")
            sets.append({"bench": bench, "figure": figure, "locked": locked, "planned": planned,
                         "record": record, "finished": finished, "read": read,
                         "values": [value for _, value in samples],
                         "ran": record is not None or (folder / "spec" / bench).is_dir()})
    if not any(entry["values"] for entry in sets):
        raise DatasheetError(f"{out}: no mismatch sample has a figure")
    return sets


def row_limits(configuration, name):
    for row in configuration["spec"]:
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise DatasheetError(f"no [[spec]] row named {name}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 6.5})
    return plt


def finish(plt, figure, caption, stamp, columns=4):
    labels = {}
    for axis in figure.axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            labels.setdefault(label, handle)
    rows = math.ceil(len(labels) / columns) if labels else 0
    bottom = 0.05 + 0.045 * rows
    if labels:
        figure.legend(list(labels.values()), list(labels), loc="lower center", ncol=columns,
                      bbox_to_anchor=(0.5, 0.04), frameon=False)
    figure.text(0.01, 0.005, textwrap.fill(stamp, 190), fontsize=5, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=110,
                   metadata={"Title": caption, "Description": stamp, "Software": GENERATOR})
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"the plot '{caption}' is {len(data)} bytes, over {PLOT_LIMIT_BYTES}")
    return data


def gain_plot(configuration, spec, models, stamp):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 3.4), sharey=True)
    reads = []
    for axis, corner in zip(axes, CORNERS):
        ambients, signals, outputs = read_model_grid(models[corner])
        reads.append(models[corner] / "model.log")
        nonzero = signals > 0
        for colour, index in enumerate((0, len(ambients) - 1)):
            gain = ((outputs[index, nonzero] - outputs[index, signals == 0][0]) * 1e3
                    / (signals[nonzero] * 1e9))
            axis.plot(signals[nonzero] * 1e9, gain, "-" if colour == 0 else "--", color=f"C{colour}",
                      label=f"model, {ambients[index] * 1e6:g} uA")
        for index, ambient in enumerate(("0", "5e-06")):
            folder = run_folder(spec, "gain", f"{corner} iamb={ambient}")
            reads.append(folder)
            measured = read_figures(folder, ["gain_mv_per_na"])["gain_mv_per_na"]
            axis.plot([max(FRAME_PLANS["gain"])], [measured], "o", color=f"C{index}",
                      label=f"{netlist_label(folder)}, {float(ambient) * 1e6:g} uA")
        if corner == "tt":
            folder = run_folder(spec, "linearity", corner)
            reads.append(folder)
            vout = frame_outputs_v(folder, "linearity")
            plan = np.array(FRAME_PLANS["linearity"][1:], dtype=float)
            steps = vout[1:][plan > 0] - vout[1:][plan == 0][0]
            axis.plot(plan[plan > 0], steps * 1e3 / plan[plan > 0], "s", color="C2",
                      markersize=4, label=f"{netlist_label(folder)}, 1 uA")
        low, high = row_limits(configuration, "gain" if corner != "tt" else "gain_typical")
        for bound in (low, high):
            axis.axhline(bound, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner} (limits {low:g} to {high:g})")
        axis.set_xlabel("beacon current (nA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("signal gain (mV/nA)")
    return finish(plt, figure, "signal gain against beacon current", stamp), reads


def shift_plot(configuration, spec, models, stamp):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 3.4), sharey=True)
    reads = []
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        ambients, signals, outputs = read_model_grid(models[corner])
        reads.append(models[corner] / "model.log")
        for index, signal in enumerate(signals):
            axis.plot(ambients * 1e6, (outputs[:, index] - outputs[0, index]) * 1e3, "-",
                      color=colours(index / max(len(signals) - 1, 1)), linewidth=1,
                      label=f"model, {signal * 1e9:g} nA")
        folder = run_folder(spec, "ambient", corner)
        reads.append(folder)
        before, after = frame_outputs_v(folder, "ambient")
        axis.plot([5], [(after - before) * 1e3], "o", color="C3",
                  label=f"{netlist_label(folder)}, step at {FRAME_PLANS['ambient'][0]} nA")
        dark = [run_folder(spec, "gain", f"{corner} iamb={ambient}") for ambient in ("0", "5e-06")]
        reads += dark
        low_ambient, high_ambient = (frame_outputs_v(folder, "gain") for folder in dark)
        for frame, marker in ((0, "^"), (1, "v")):
            axis.plot([5], [(high_ambient[frame] - low_ambient[frame]) * 1e3], marker, color="C1",
                      label=f"{netlist_label(dark[1])}, {FRAME_PLANS['gain'][frame]} nA, "
                            "separate runs")
        _, limit = row_limits(configuration, "ambient_shift")
        axis.set_title(f"{corner} (limit {limit:g} mV)")
        axis.set_xlabel("ambient current (uA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output shift from 0 uA (mV)")
    return finish(plt, figure, "output shift against ambient current", stamp), reads


def inl_plot(configuration, spec, models, stamp):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 3.4), sharey=True)
    reads = []
    colours = plt.get_cmap("plasma")
    for axis, corner in zip(axes, CORNERS):
        ambients, signals, outputs = read_model_grid(models[corner])
        reads.append(models[corner] / "model.log")
        flat_signal = np.tile(signals, len(ambients))
        fit = np.polyfit(flat_signal, outputs.ravel(), 1)
        for index, ambient in enumerate(ambients):
            error = (outputs[index] - np.polyval(fit, signals)) / FULL_SCALE_V * 100
            axis.plot(signals * 1e9, error, "-", linewidth=1,
                      color=colours(index / max(len(ambients) - 1, 1) * 0.85),
                      label=f"model, {ambient * 1e6:g} uA")
        if corner == "tt":
            folder = run_folder(spec, "linearity", corner)
            reads.append(folder)
            vout = frame_outputs_v(folder, "linearity")[1:]
            plan = np.array(FRAME_PLANS["linearity"][1:], dtype=float)
            own = np.polyval(np.polyfit(plan, vout, 1), plan)
            axis.plot(plan, (vout - own) / FULL_SCALE_V * 100, "s", color="C2", markersize=4,
                      label=f"{netlist_label(folder)}, 1 uA, own line")
        _, limit = row_limits(configuration, "model_inl")
        axis.set_title(f"{corner} (limit {limit:g} %)")
        axis.set_xlabel("beacon current (nA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("distance from best-fit line (% of 1 V)")
    return finish(plt, figure, "integral nonlinearity over the ambient-by-signal grid", stamp), reads


def read_ripple_curves(models):
    """The model's ripple curve at each corner, from the model bench's run folders."""
    curves = {}
    for corner in CORNERS:
        path = models[corner] / "ripple" / "ripple_curve.txt"
        if not path.is_file():
            raise DatasheetError(f"{path}: no ripple curve in the model run")
        try:
            curves[corner] = [row for row in ripple.read_curve(path)
                              if row["mean_a"] == ripple.MEAN]
        except sweeps.SweepError as error:
            raise DatasheetError(str(error))
        for label in ripple.WINDOWS.values():
            if not any(row["window"] == label for row in curves[corner]):
                raise DatasheetError(f"{path}: no {label} window")
    return curves


def ripple_plot(curves, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    styles = {"square": "-", "ramp": "--"}
    for index, corner in enumerate(CORNERS):
        for label, style in styles.items():
            rows = sorted((row for row in curves[corner] if row["window"] == label),
                          key=lambda row: row["frequency_hz"])
            axis.semilogx([row["frequency_hz"] for row in rows],
                          [row["rejection_db"] for row in rows], style, color=f"C{index}",
                          linewidth=1, marker="o", markersize=3,
                          label=f"{label} window, {corner}")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    return finish(plt, figure, "rejection of 10% ripple on 5 uA of ambient, model", stamp,
                  columns=2)


def ripple_table(curves):
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for label in ripple.WINDOWS.values():
            for frequency in ripple.REPORTED.values():
                found = [row["rejection_db"] for row in curves[corner] if row["window"] == label
                         and math.isclose(row["frequency_hz"], frequency)]
                cells.append(sweeps.format_value(found[0]) if found else "not run")
        rows.append(cells)
    return sweeps.markdown_table(["Corner", "Square, 1 kHz (dB)", "Square, 40 kHz (dB)",
                                  "Ramp, 1 kHz (dB)", "Ramp, 40 kHz (dB)"], rows)


def noise_budget(spec):
    budget = {}
    for corner in CORNERS:
        folder = run_folder(spec, "noise", corner)
        budget[corner] = (folder, read_figures(folder, [name for name, _ in NOISE_PARTS]
                                               + ["dynamic_range_db"]))
    return budget


def noise_plot(budget, stamp):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    width = 0.8 / len(NOISE_PARTS)
    positions = np.arange(len(CORNERS))
    for index, (name, label) in enumerate(NOISE_PARTS):
        heights = [budget[corner][1][name] * 1e-3 for corner in CORNERS]
        axis.bar(positions + (index - (len(NOISE_PARTS) - 1) / 2) * width, heights, width,
                 label=label, color="0.25" if name == "total_uv" else f"C{index}")
    for position, corner in zip(positions, CORNERS):
        figures = budget[corner][1]
        axis.annotate(f"{figures['dynamic_range_db']:.1f} dB",
                      (position + (len(NOISE_PARTS) - 1) / 2 * width, figures["total_uv"] * 1e-3),
                      ha="center", va="bottom", fontsize=6.5)
    axis.set_xticks(positions, CORNERS)
    axis.set_ylim(0, 1.12 * max(budget[corner][1]["total_uv"] for corner in CORNERS) * 1e-3)
    axis.set_ylabel("output noise (mV rms)")
    axis.set_title(f"output noise at 5 uA ambient, {NOISE_LABEL}")
    axis.grid(axis="y", alpha=0.3)
    return finish(plt, figure, "output noise budget", stamp, columns=5)


def mismatch_plot(configuration, sets, stamp):
    plt = pyplot()
    shown = [entry for entry in sets if entry["values"]]
    figure, axes = plt.subplots(1, len(shown), figsize=(1.9 * len(shown) + 0.6, 2.6), squeeze=False)
    for axis, entry in zip(axes[0], shown):
        values = np.array(entry["values"])
        axis.hist(values, bins=min(20, max(5, len(values) // 4)), color="C0")
        title = f"{entry['bench']}.{entry['figure']}\n{len(values)} samples"
        if not entry["finished"]:
            title += ", unfinished"
        if entry["locked"]:
            low, high = row_limits(configuration, entry["locked"])
            for bound in (low, high):
                if bound is not None:
                    axis.axvline(bound, color="C3", linestyle="--", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel(UNITS.get(entry["figure"].rsplit("_", 1)[-1], ""))
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("samples")
    return finish(plt, figure, "mismatch spread at tt", stamp)


def readme_section(text, heading):
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match or not match.group(1).strip():
        raise DatasheetError(f"README.md: no section '{heading}'")
    return match.group(1).strip()


def pending_reasons(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def conditions_table(configuration):
    rows = []
    for corner in configuration["corner"]:
        parameters = corner.get("params", {})
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                     f"{parameters['vddl']:g}" if "vddl" in parameters else "not set",
                     f"{corner['temp']:g}", passives or "typical"])
    return sweeps.markdown_table(["Corner", "Process", "avdd (V)", "dvdd (V)", "Temperature (C)",
                                  "Resistors, capacitors, HBT"], rows)


def figure_cell(value):
    return sweeps.format_value(value)


def characteristics_table(entries, runs):
    rows = []
    for entry in entries:
        figures = entry["summary"]
        if figures is None:
            least = typical = greatest = "not measured"
        else:
            least, greatest = figure_cell(figures["least"]), figure_cell(figures["greatest"])
            typical = figure_cell(figures["typical"]) if figures["typical"] is not None else "none at tt"
            if figures["typical_count"] > 1:
                typical += f" (mean of {figures['typical_count']})"
        rows.append([entry["about"], entry["limit"], least, typical, greatest, entry["unit"],
                     source_text(entry), f"{entry['configuration']}, {runs[entry['configuration']]}",
                     status_text(entry)])
    return sweeps.markdown_table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source",
                                  "Run", "Status"], rows)


def document(context):
    channel, core = context["runs"][CHANNEL], context["runs"][CORE]
    entries = context["entries"]
    not_measured = [entry for entry in entries if entry["summary"] is None]
    reasons = context["pending"]
    noise = context["noise"]
    noise_source = next((source_text(entry).split(",")[0] for entry in entries
                         if entry["bench"] == "noise" and entry["sources"]), "not run")
    sets = context["sets"]
    areas = context["areas"]
    lines = [
        "# bollard-null datasheet",
        "",
        f"This file and the plots doc/datasheet_*.png are generated by {GENERATOR} "
        f"(`make datasheet`) from the sign-off runs in {context['build']}/signoff/{CHANNEL}/ "
        f"(commit {channel['commit']}) and {context['build']}/signoff/{CORE}/ "
        f"(commit {core['commit']}), the model runs in {context['model_root']} and "
        + (f"the mismatch record {context['mismatch']}" if context["sets"] is None
           else f"the mismatch sets in {context['mismatch']}/")
        + ". Do not edit it by hand.",
        "",
        "bollard-null is an ambient-rejecting synchronous photoreceiver channel, hard IP on "
        "IHP SG13G2 for an infrared optical-wireless link. It detects an on-off-keyed beacon "
        "of up to 500 nA at 1 MHz under up to 5 uA of ambient photocurrent, and delivers "
        "2.0 mV/nA as a differential voltage into a 1 pF sampler load, 1.0 V at full scale.",
        "",
        "## Design",
        "",
        "Ambient is removed twice. A cascoded sg13_hv NMOS current memory "
        "(ambient_compensator) samples the photodiode current during the transmitter's dark "
        "slot and sinks it at the photodiode node for the rest of the frame. A regulated-cascode "
        "common-gate input (correlating_integrator) holds the photodiode node and steers what "
        "is left onto two 4 pF cap_cmim capacitors by beacon phase, so the residue of ambient "
        "lands on both equally and cancels in their difference. A switched-capacitor amplifier "
        "of gain 2 (sc_amplifier) delivers that difference at the end of the frame. A 4-bit "
        "PMOS DAC with a fixed 2 uA leg (test_injector) replaces the light under test, "
        "bias_distribution derives every bias from the 1 uA reference, and a sequencer in "
        "SystemVerilog on sg13g2_stdcell drives the switches. Nothing is trimmed.",
        "",
        "ambient_compensator and correlating_integrator are drawn. A bench that holds "
        "either of them simulates it from the netlist extracted from its layout, and the "
        "other blocks from their schematics with estimated wire loads.",
        "",
        "## Operating conditions",
        "",
        "Rows are judged at the corners below, or at tt alone where the specification names "
        "the typical case. Corner ss_cold is also the corner of least headroom.",
        "",
        conditions_table(context["configurations"][CHANNEL]),
        "",
        "## Pins",
        "",
        context["pins"],
        "",
        "## Frame timing",
        "",
        context["frame"],
        "",
        "## Electrical characteristics",
        "",
        "Min and Max are the least and greatest figure over the corners, the row's conditions "
        "and its mismatch samples. Typ is the figure at tt, or the mean of the figures at tt "
        "where the row has several. Source says which netlists made each figure: extracted "
        "(the drawn core extracted from its layout, with the other blocks as schematics), "
        "schematic (no drawn cell in the bench), model (the real-number model, parameterised "
        "from block simulations at the same corner), or the logic simulation and stock flow "
        "of the sequencer. Status is the sign-off's own verdict on the row.",
        "",
        characteristics_table(entries, {name: run["short"] for name, run in context["runs"].items()}),
        "",
        "The dynamic range is a stretch row and gates nothing. It is an "
        f"{NOISE_LABEL}, because ngspice has no periodic noise analysis and its devices are "
        "silent in transient.",
        "",
    ]
    if not_measured:
        lines += ["These rows were not measured in these runs:", ""]
        for entry in not_measured:
            reason = reasons.get(f"{entry['configuration']}:spec:{entry['name']}", "").rstrip(".")
            said = entry.get("report_text", "").rstrip(".")
            text = f"- {entry['about']}."
            if said:
                text += f" The sign-off reports: {said}."
            text += (f" The pending list gives the reason: {reason}." if reason
                     else " The row is not on the pending list.")
            lines.append(text)
        lines.append("")
    lines += [
        "## Gain, ambient rejection and linearity",
        "",
        "The lines are the model, parameterised from block simulations at each corner and "
        "run over its ambient-by-signal grid. The marks are frames of the whole channel on "
        "transistors (benches gain, ambient and linearity), labelled by their netlists.",
        "",
        f"![Signal gain against beacon current]({PLOTS['gain']})",
        "",
        "Gain is the output step from the frame with no beacon, over the beacon current.",
        "",
        f"![Output shift against ambient current]({PLOTS['shift']})",
        "",
        "Output shift is the output at each ambient less the output at no ambient, at the "
        "same beacon current. The ambient bench steps the ambient between two frames of one "
        "run, and the gain bench runs each ambient from power-up.",
        "",
        f"![Integral nonlinearity]({PLOTS['inl']})",
        "",
        "The model's nonlinearity is the distance of every grid point from one best-fit line "
        "through the whole grid, as the model row judges it. The transistor marks are "
        "measured from their own best-fit line, as the row inl judges it.",
        "",
        "## Ambient ripple",
        "",
        "The window pin selects the correlation window for the next frame. The square window "
        "(window low) rejects a constant residue of ambient. The ramp-rejecting window (window "
        "high) starts with phase B a quarter period before the first phase A and ends its last "
        "phase B a quarter period early, so its phases have equal area and equal first moment "
        "and it also rejects a ramp. Its rejection of a sinusoidal ripple rises 40 dB a decade "
        "where the square window's rises 20 dB. The curves are the model at each corner, from "
        "antiphase frames, with the rejection referred to the input by the model's own gain. "
        "Below 1 kHz the ramp window leaves well under 1 uV of output and its curve no longer "
        "falls steadily, so those points are best read as lower bounds.",
        "",
        f"![Rejection of ambient ripple]({PLOTS['ripple']})",
        "",
        ripple_table(context["ripple"]),
        "",
    ]
    if context["ripple_check"]:
        lines += ["Transistor frames at tt against the model, from doc/ripple.md (`make ripple`):",
                  "", context["ripple_check"], ""]
    else:
        lines += ["The transistor check of the ripple (`make ripple`, doc/ripple.md) has no "
                  "record yet.", ""]
    lines += [
        "## Noise",
        "",
        f"![Output noise budget]({PLOTS['noise']})",
        "",
        "The budget is an estimate from .noise, with the ambient shot noise and kT/C added "
        f"analytically, from the noise bench ({noise_source}). The input stage's noise is "
        "weighted by the correlation window, "
        "and the amplifier's is integrated in transfer. The dynamic range is full scale over "
        "the total.",
        "",
        sweeps.markdown_table(
            ["Corner"] + [f"{label} (uV rms)" for _, label in NOISE_PARTS] + ["Dynamic range (dB)"],
            [[corner] + [sweeps.format_value(noise[corner][1][name]) for name, _ in NOISE_PARTS]
             + [sweeps.format_value(noise[corner][1]["dynamic_range_db"])] for corner in CORNERS]),
        "",
        "## Mismatch",
        "",
    ]
    if sets is None:
        lines += [
            "The mismatch sets at tt beyond the ten samples of the sign-off were not rerun "
            "with these runs, so no spread is plotted. The table is the record of their last "
            "runs in doc/mismatch.md, which names the commit of each set.",
            "",
            context["mismatch_record"],
        ]
    else:
        lines += [
            f"![Mismatch spread]({PLOTS['mismatch']})",
            "",
            "The spread comes from the fixed-seed mismatch sets at tt beyond the ten samples of "
            "the sign-off, the runs that doc/mismatch.md records. The dashed lines are the limits "
            "of the rows that each figure answers. A set that did not finish is shown from the "
            "samples that finished, which the sign-off did not judge.",
            "",
        ]
    for entry in sets or []:
        record = entry["record"]
        label = f"{entry['bench']}.{entry['figure']}"
        if not entry["ran"]:
            earlier = context["earlier"].get(entry["bench"])
            if earlier is None:
                lines.append(f"- {label}: the set was not run.")
            else:
                lines.append(f"- {label}: the set was not rerun with these runs, and "
                             f"doc/mismatch.md carries its last record "
                             f"({earlier[0].rstrip('.').split()[-1]}).")
            continue
        commit = record["commit"] if record else "not recorded (no run record)"
        state = "finished" if entry["finished"] else "unfinished"
        lines.append(f"- {label}: {len(entry['values'])} of {entry['planned']} planned samples "
                     f"with a figure, {state}, commit {commit}.")
    lines += [
        "",
        "## Layout",
        "",
        "The drawn core is placed from the kit's PCells by the scripts in layout/. Caps A and B "
        "form a common-centroid array with the phase switches mirrored about its axis, and the "
        "hold capacitor sits beside the diode-connect switch and its dummy. The pictures are "
        "drawn by `make pictures` from build/gds/, and the areas, DRC and LVS results are those "
        f"of the run of {CORE}.",
        "",
        sweeps.markdown_table(["Cell", "Area (um2)", "DRC", "LVS"],
                              [[cell, sweeps.format_value(areas[cell]["area"]), areas[cell]["drc"],
                                areas[cell]["lvs"]] for cell in DRAWN]),
        "",
        "![ambient_compensator](ambient_compensator.png)",
        "",
        "![correlating_integrator](correlating_integrator.png)",
        "",
        "## Runs",
        "",
        sweeps.markdown_table(
            ["Configuration", "Command", "Commit", "Verdict"],
            [[name, f"signoff run signoff/{name}.toml", run["commit"], run["verdict"]]
             for name, run in context["runs"].items()]),
        "",
        "Each plot reads these run files:",
        "",
    ]
    for plot, reads in context["reads"].items():
        lines.append(f"- {PLOTS[plot]}: {', '.join(reads)}")
    lines.append("")
    return "\n".join(lines)


def relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def layout_figures(report, report_path):
    checks = report["checks"]
    found = {}
    for cell in DRAWN:
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"{report_path}: no area of {cell}")
        texts = {}
        for check in ("drc", "lvs"):
            items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == cell]
            if not items:
                raise DatasheetError(f"{report_path}: no {check} item for {cell}")
            texts[check] = f"{items[0]['status']}, {items[0]['text']}"
        found[cell] = {"area": area, **texts}
    return found


def build_datasheet(root, build, model_runs, mismatch_out, document_path, mismatch_record=False):
    """The datasheet's text and its plots, as {path: bytes}; nothing is written here."""
    root, build = Path(root), Path(build)
    document_path = Path(document_path)
    doc = document_path.parent
    own_outputs = {relative(document_path, root)} | {relative(doc / name, root) for name in PLOTS.values()}
    context = {"build": relative(build, root), "configurations": {}, "runs": {}, "entries": [],
               "mismatch": relative(mismatch_out, root), "reads": {}}

    # sign-off tables
    for name in CONFIGURATIONS:
        try:
            configuration = sweeps.load_configuration(root / "signoff" / f"{name}.toml", root)
        except sweeps.SweepError as error:
            raise DatasheetError(str(error))
        context["configurations"][name] = configuration
        report_path = build / "signoff" / name / "report.json"
        report = read_report(report_path)
        head, changed = run_commit(root, report, build, own_outputs)
        context["runs"][name] = {"commit": commit_text(head, changed),
                                 "short": commit_text(head, changed, short=True),
                                 "verdict": report["verdict"]}
        found = characteristics(configuration, name, build / "signoff" / name / "spec")
        items = {item.get("name"): item.get("text", "")
                 for item in report["checks"].get("spec", {}).get("items", [])}
        for entry in found:
            entry["report_text"] = items.get(entry["name"], "")
        context["entries"] += found
        if name == CORE:
            context["areas"] = layout_figures(report, report_path)

    # plots
    channel = context["configurations"][CHANNEL]
    spec = build / "signoff" / CHANNEL / "spec"
    models = model_folders(build, model_runs)
    context["model_root"] = ", ".join(sorted({relative(folder.parents[2], root)
                                              for folder in models.values()}))
    runs = ", ".join(f"{name} at {run['short']}" for name, run in context["runs"].items())
    stamp = f"generated by {GENERATOR} from {runs} and the model runs in {context['model_root']}"
    files = {}
    for key, plot in (("gain", gain_plot), ("shift", shift_plot), ("inl", inl_plot)):
        files[doc / PLOTS[key]], reads = plot(channel, spec, models, stamp)
        context["reads"][key] = sorted({relative(path, root) for path in reads})
    context["ripple"] = read_ripple_curves(models)
    files[doc / PLOTS["ripple"]] = ripple_plot(context["ripple"], stamp)
    context["reads"]["ripple"] = [relative(models[corner] / "ripple" / "ripple_curve.txt", root)
                                  for corner in CORNERS]
    record = root / ripple.DOCUMENT
    context["ripple_check"] = (readme_section(record.read_text(), "Transistor frames against the model")
                               if record.is_file() else None)
    context["noise"] = noise_budget(spec)
    files[doc / PLOTS["noise"]] = noise_plot(context["noise"], stamp)
    context["reads"]["noise"] = [relative(folder, root) for folder, _ in context["noise"].values()]
    if mismatch_record:
        # the sets take hours, so a datasheet may carry their last record instead
        record_path = root / mismatch.DOCUMENT
        if not record_path.is_file():
            raise DatasheetError(f"{record_path}: no mismatch record")
        results = readme_section(record_path.read_text(), "Results")
        context["mismatch_record"] = "\n".join(line for line in results.splitlines()
                                               if line.startswith("|"))
        if not context["mismatch_record"]:
            raise DatasheetError(f"{record_path}: no results table")
        context["sets"] = None
        context["mismatch"] = f"{relative(record_path, root)} (the record, not rerun)"
    else:
        context["sets"] = mismatch_sets(mismatch_out)
        context["earlier"] = {bench: mismatch.earlier_record(root / mismatch.DOCUMENT, bench)
                              for bench in mismatch.SETS}
        files[doc / PLOTS["mismatch"]] = mismatch_plot(
            channel, context["sets"], f"generated by {GENERATOR} from {relative(mismatch_out, root)}")
        context["reads"]["mismatch"] = sorted({relative(entry["read"], root)
                                               for entry in context["sets"] if entry["values"]})

    # text
    readme = (root / "README.md").read_text()
    context["pins"] = readme_section(readme, "Pins")
    context["frame"] = readme_section(readme, "Frame")
    pending = root / "signoff" / "pending"
    context["pending"] = pending_reasons(pending) if pending.is_file() else {}
    for cell in DRAWN:
        picture = doc / f"{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no picture of the cell (make pictures)")
    files[document_path] = document(context).encode()
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="the project's root, for its configurations and git")
    parser.add_argument("--build", default="build", help="build folder of a whole sign-off")
    parser.add_argument("--model-runs", nargs="+", default=[],
                        help="signoff output folders holding spec/model/CORNER, in place of the build's")
    parser.add_argument("--mismatch", help="folder of the mismatch sets (default: BUILD/sweeps/mismatch)")
    parser.add_argument("--mismatch-record", action="store_true",
                        help="take the mismatch section from doc/mismatch.md and keep its plot")
    parser.add_argument("--document", default=DOCUMENT)
    args = parser.parse_args(argv)
    mismatch_out = args.mismatch or str(Path(args.build) / "sweeps" / "mismatch")
    try:
        files = build_datasheet(args.root, args.build, args.model_runs, mismatch_out, args.document,
                                args.mismatch_record)
    except (DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, data in files.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_bytes(data)
        print(f"{path}: {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
