"""Run fixed-seed mismatch samples at the typical corner, and write doc/mismatch.md from
the runs."""

import argparse
import sys
from pathlib import Path

from . import sweeps
from .sweeps import SweepError, format_value, markdown_table

CONFIGURATION = "sweeps/mismatch.toml"
OUT = "build/sweeps/mismatch"
DOCUMENT = "doc/mismatch.md"
CORNER = "tt"

# bench, planned samples, and each figure with its sampled row and the locked row it answers
SETS = {
    "residual": (100, [("residual_na", "residual_mismatch", "residual")]),
    "offset": (100, [("offset_mv", "offset_dark_mismatch", None),
                     ("offset_mv", "offset_ambient_mismatch", None)]),
    "ambient": (30, [("shift_mv", "ambient_shift_mismatch", "ambient_shift_mismatch")]),
    "test_mode": (30, [("gain_error_pct", "test_gain", "test_gain")]),
}


def run_paths(out, bench):
    return Path(out) / bench, Path(out) / f"{bench}.json"


def run_set(root, configuration, out, bench, samples, jobs):
    folder, record = run_paths(out, bench)
    arguments = [configuration, bench, "--corner", CORNER, "--samples", str(samples), "-j", str(jobs)]
    entry = sweeps.run_signoff(arguments, folder, root, record)
    print(f"{bench}, {samples} samples: exit {entry['returncode']} after {entry['seconds']:.0f} s",
          flush=True)
    return entry


def command_option(record, option, meaning):
    """The integer after one option of a run record's command."""
    words = record["command"].split()
    if option not in words:
        raise SweepError(f"the run record of {record['command']} names no {meaning}")
    return int(words[words.index(option) + 1])


def samples_requested(record):
    return command_option(record, "--samples", "sample count")


def runs_at_once(record):
    return command_option(record, "-j", "count of runs at once")


def figure_label(bench, figure, row):
    """bench.figure, with the row's parameter values where it sets any."""
    label = f"{bench}.{figure}"
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        label += f" {name}=" + ",".join(format_value(value) for value in values)
    return label


def logged_samples(out, bench, figure, row):
    """(sample number, value) of one figure from the run logs of a set that did not finish."""
    if row.get("at"):
        # the run folders of the points of one row are not told apart here
        raise SweepError(f"{bench}.{figure}: a row with parameter values cannot be read from "
                         "the run logs of an unfinished set")
    found = []
    for run in (Path(out) / bench / "spec" / bench).glob(f"{CORNER}_sample_*"):
        number = run.name.rsplit("_", 1)[1]
        if not number.isdigit() or not (run / "run.log").is_file():
            continue
        values = sweeps.read_run_figures(run).get(figure)
        if values:
            found.append((int(number), values[-1]))
    return sorted(found)


def summarise(configuration, out, bench):
    """The set's run record, or None, and one summary line per figure, or None where the
    set left nothing."""
    planned, figures = SETS[bench]
    folder, record_path = run_paths(out, bench)
    record = sweeps.read_record(record_path)
    unfinished = record is None or record["returncode"] is None
    if unfinished and not (folder / "spec" / bench).is_dir():
        return None, [None for _ in figures]
    if not unfinished:
        requested = samples_requested(record)
        values = sweeps.read_values(folder / "spec" / "values.csv")
        status = sweeps.read_status(folder / "spec" / "table.md")
    lines = []
    for figure, sample_row, locked_row in figures:
        row = sweeps.row_by_name(configuration, sample_row)
        if unfinished:
            numbered = logged_samples(out, bench, figure, row)
            line_status = "unfinished, not judged"
            started = len([run for run in (folder / "spec" / bench).glob(f"{CORNER}_sample_*")])
        else:
            numbered = sweeps.sample_values(values, sample_row)
            line_status = status.get(row.get("about", sample_row), "absent")
            started = requested
            if not numbered and record["returncode"] != 0:
                # runs that timed out leave the row unjudged, so the finished samples
                # are read from their own logs
                numbered = logged_samples(out, bench, figure, row)
                line_status = "some runs failed, not judged"
        samples = [value for _, value in numbered]
        line = {"figure": figure_label(bench, figure, row), "row": row, "locked": locked_row,
                "unit": row.get("unit", ""), "planned": planned, "requested": started,
                "count": len(samples), "status": line_status, "unfinished": unfinished}
        if len(samples) >= 2:
            line["worst"] = sweeps.worst_value(samples, row)
            line["worst_sample"] = numbered[samples.index(line["worst"])][0]
            line["mean"], line["sigma"] = sweeps.statistics(samples)
            bounded = "min" in row or "max" in row
            line["met"] = sum(sweeps.meets(value, row) for value in samples) if bounded else None
        lines.append(line)
    return record, lines


def earlier_record(path, bench):
    """The commit line and table lines of one set in the document as it stands, or None."""
    if not Path(path).is_file():
        return None
    text = Path(path).read_text().splitlines()
    commit = [line for line in text if line.startswith(f"The {bench} set ran on commit ")]
    rows = [line for line in text if line.startswith(f"| {bench}.")]
    if len(commit) != 1 or not rows:
        return None
    return commit[0], rows


def write_document(configuration, out, benches, path, configuration_path):
    table, notes, records, unrecorded, ran_on, carried = [], [], [], [], [], []
    for bench in benches:
        planned, figures = SETS[bench]
        record, lines = summarise(configuration, out, bench)
        earlier = earlier_record(path, bench)
        if record is None and lines[0] is None and earlier is not None:
            # a set that was not rerun keeps its figures and commit from the last document
            commit_line, rows = earlier
            carried.append(commit_line)
            table += [[cell.strip() for cell in row.strip().strip("|").split("|")]
                      for row in rows]
            notes.append(f"The {bench} set was not rerun with the others, so its lines and "
                         "commit are carried over from the previous version of this file.")
            continue
        if record is None and lines[0] is None:
            notes.append(f"The {bench} set ({planned} samples) was not run.")
            for figure, sample_row, locked in figures:
                row = sweeps.row_by_name(configuration, sample_row)
                limit = sweeps.limit_text(row) if locked else "none"
                table.append([figure_label(bench, figure, row), locked or "none", 0, "", "", "",
                              row.get("unit", ""), limit, "", "not run"])
            continue
        if record is not None:
            records.append(record)
            ran_on.append((bench, record["commit"]))
        if lines[0]["unfinished"]:
            if record is None:
                started = min(run.stat().st_mtime for run in
                              (Path(out) / bench / "spec" / bench).iterdir())
                try:
                    unrecorded.append((bench, sweeps.source_commit(Path.cwd(), started)))
                except SweepError:
                    unrecorded.append((bench, None))
            started, finished = lines[0]["requested"], lines[0]["count"]
            if finished:
                notes.append(f"The {bench} set did not finish, so signoff wrote no table for it. "
                             f"{started} of its {planned} samples had started, and the figures "
                             f"of the {finished} that finished are taken from their run logs and "
                             "are not judged by signoff.")
            else:
                notes.append(f"The {bench} set did not finish, and none of the {started} samples "
                             f"of its {planned} that had started finished.")
        for line in lines:
            row = line["row"]
            limit = sweeps.limit_text(row) if line["locked"] else "none"
            met = "" if line.get("met") is None else f"{line['met']} of {line['count']}"
            worst = (f"{format_value(line['worst'])} (sample {line['worst_sample']})"
                     if "worst" in line else "")
            table.append([line["figure"], line["locked"] or "none", line["count"],
                          worst, format_value(line.get("mean")),
                          format_value(line.get("sigma")), line["unit"], limit, met,
                          line["status"] if line["locked"] else "recorded"])
            if not line["unfinished"] and line["requested"] < planned:
                notes.append(f"{line['figure']} ran {line['requested']} of its {planned} planned "
                             "samples.")
            if line["count"] < line["requested"] and not line["unfinished"]:
                notes.append(f"{line['figure']} has values from {line['count']} of "
                             f"{line['requested']} samples; the others gave none "
                             f"(see {run_paths(out, bench)[0]}).")
            if line.get("met") is not None and line["met"] < line["count"]:
                notes.append(f"{line['figure']}: {line['count'] - line['met']} of {line['count']} "
                             f"samples miss the row {line['locked']} ({limit}).")
        if record is not None and record["returncode"] not in (0, None):
            messages = sweeps.signoff_messages(record["stdout"], bench)
            notes.append(f"signoff exited with {record['returncode']} on the {bench} set"
                         + (f": {'; '.join(messages)}" if messages else "."))

    extracted = sorted({cell for bench in benches
                        for run in sorted((Path(out) / bench / "spec" / bench).glob("*"))
                        for cell in sweeps.extracted_cells(run)})
    commit_lines = [f"The {bench} set ran on commit {commit}." for bench, commit in ran_on]
    commit_lines += carried
    for bench, commit in unrecorded:
        if commit is None:
            commit_lines.append(f"The {bench} set has no run record, and its commit is not known.")
        else:
            commit_lines.append(f"The {bench} set has no run record. Its run folders are newer "
                                f"than commit {commit}, the last commit before them to change "
                                "circuits/, benches/, rtl/, signoff/ or sweeps/.")
    minutes = sum(record["seconds"] for record in records if record["returncode"] is not None) / 60
    at_once = max((runs_at_once(record) for record in records if record["returncode"] is not None),
                  default=0)
    lines = [
        "# Mismatch samples",
        "",
        f"This file is generated by bollard_null/mismatch.py through `make mismatch` from the "
        f"runs in {out}/, and is not edited by hand.",
        "",
        "The channel takes every error untrimmed, so the figures that matching moves are "
        "sampled at the typical corner beyond the ten samples that CI runs. Each set is one "
        f"`signoff sim {configuration_path} BENCH --corner {CORNER} --samples N`, on the kit's "
        "mismatch libraries. Sample k is drawn with seed k, so a set repeats exactly and its "
        "first ten samples are drawn as in CI. The configuration adds sampled copies of the "
        "residual and offset figures to the project's own configuration, whose locked rows "
        "stay as they are.",
        "",
        *commit_lines,
        (f"Simulation time of the sets run from {out}/: {minutes:.0f} min of wall time, with "
         f"at most {at_once} runs at once."
         if minutes else "No set finished, so no simulation time is recorded."),
        (f"Cells extracted from their layout: {', '.join(extracted)}. Every other cell is "
         "simulated from its schematic." if extracted else
         "Every cell is simulated from its schematic."),
        "",
        "## Results",
        "",
        "Worst is the sample nearest to the row's limit, or of largest magnitude where there is "
        "no row. Sigma is the sample standard deviation. Status is the sign-off's own verdict "
        "on the sampled row.",
        "",
        markdown_table(["Figure", "Row", "Samples", "Worst", "Mean", "Sigma", "Unit", "Limit",
                        "Met", "Status"], table),
        "",
        "The zero-signal output (bench offset) is read from the second of two frames with no "
        "beacon at one ambient, 0 or 2 uA, so that it follows a frame at its own ambient. The "
        "specification sets no bound on it, so the sampled rows are recorded and judged against "
        "nothing. The project's own row zero_signal bounds the unsampled output.",
        "",
        "## Not run or not met",
        "",
    ]
    lines += [f"- {note}" for note in notes] if notes else [
        "Every set ran all of its planned samples, and every sample met its row."]
    lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--configuration", default=CONFIGURATION)
    parser.add_argument("--out", default=OUT, help="folder of the runs")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=5, help="runs at once, one core each")
    parser.add_argument("--sets", default=",".join(SETS),
                        help="benches to sample, in this order, with commas between them")
    parser.add_argument("--samples", type=int,
                        help="samples of each set in place of the planned count")
    parser.add_argument("--report-only", action="store_true",
                        help="write the document from the runs already made")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        configuration = sweeps.load_configuration(args.configuration, root)
        chosen = args.sets.split(",")
        unknown = [bench for bench in chosen if bench not in SETS]
        if unknown:
            raise SweepError(f"no mismatch set named {', '.join(unknown)}")
        if args.samples is not None and args.samples < 2:
            raise SweepError("a set needs two or more samples")
        if not args.report_only:
            for bench in chosen:
                samples = args.samples or SETS[bench][0]
                run_set(root, args.configuration, args.out, bench, samples, args.jobs)
        notes = write_document(configuration, args.out, list(SETS), args.document,
                               args.configuration)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.document}: {len(notes)} notes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
