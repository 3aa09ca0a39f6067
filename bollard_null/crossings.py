"""Run each block's shortest benches at the crossings of the specification's ranges, and
write doc/crossings.md from the runs."""

import argparse
import sys
from functools import partial
from pathlib import Path

from . import sweeps
from .sweeps import SweepError, format_value, markdown_table

CONFIGURATION = "sweeps/crossings.toml"
OUT = "build/sweeps/crossings"
DOCUMENT = "doc/crossings.md"

# blocks and the benches run for them at every crossing
BLOCKS = [
    ("bias_distribution", ["bias"]),
    ("ambient_compensator and correlating_integrator", ["residual", "frontend"]),
    ("input booster", ["booster_loop"]),
    ("ambient sampling loop", ["sampling_loop"]),
    ("sc_amplifier", ["ota_loops", "amplifier"]),
    ("test_injector", ["injector"]),
]

# the whole channel runs only where the level shifters see their worst ratio
FRAME_BENCH = "frame"
FRAME_CORNERS = ["sf_cold_high", "fs_cold_high"]


# longest first, from one run of each at tt, so that the pool ends on short runs
RUN_ORDER = ["frame", "amplifier", "ota_loops", "residual", "frontend", "booster_loop",
             "sampling_loop", "injector", "bias"]


def plan(corners, benches=None):
    """(bench, corner) pairs in the document's order."""
    pairs = []
    for _, block_benches in BLOCKS:
        for bench in block_benches:
            if benches is None or bench in benches:
                pairs += [(bench, corner) for corner in corners]
    if benches is None or FRAME_BENCH in benches:
        pairs += [(FRAME_BENCH, corner) for corner in FRAME_CORNERS if corner in corners]
    return pairs


def run_order(pairs):
    return sorted(pairs, key=lambda pair: RUN_ORDER.index(pair[0])
                  if pair[0] in RUN_ORDER else len(RUN_ORDER))


def run_paths(out, bench, corner):
    base = Path(out) / corner
    return base / bench, base / f"{bench}.json", base / bench / "spec" / bench / corner


def run_one(root, configuration, out, bench, corner):
    folder, record, _ = run_paths(out, bench, corner)
    arguments = [configuration, bench, "--corner", corner, "-j", "1"]
    entry = sweeps.run_signoff(arguments, folder, root, record)
    print(f"{bench} at {corner}: exit {entry['returncode']} after {entry['seconds']:.0f} s",
          flush=True)
    return entry


def applying_rows(configuration, bench):
    """Locked rows on a bench's figures that hold at every corner."""
    return [row for row in configuration["spec"]
            if row["figure"].split(".")[0] == bench and "corners" not in row
            and "samples" not in row and not row.get("stretch")]


def collect(configuration, out, bench, corner):
    """What one run left: its record, figures, row values and statuses, and messages."""
    folder, record_path, run_folder = run_paths(out, bench, corner)
    record = sweeps.read_record(record_path)
    result = {"record": record, "figures": {}, "rows": {}, "messages": [], "extracted": [],
              "stopped": False}
    if record is None:
        return result
    result["messages"] = sweeps.signoff_messages(record["stdout"], bench)
    if record["returncode"] is None:
        result["messages"].append(f"{bench} {corner}: the run did not end")
    result["stopped"] = any(not message.startswith("row ") for message in result["messages"])
    result["extracted"] = sweeps.extracted_cells(run_folder)
    # a run that ngspice stopped is void, whatever it printed before
    if (run_folder / "run.log").is_file() and not result["stopped"]:
        result["figures"] = sweeps.read_run_figures(run_folder)
    rows = applying_rows(configuration, bench)
    if rows:
        status = sweeps.read_status(folder / "spec" / "table.md")
        values = {name: value for name, where, value, _ in
                  sweeps.read_values(folder / "spec" / "values.csv") if where == corner}
        for row in rows:
            result["rows"][row["name"]] = (values.get(row["name"]),
                                           status.get(row.get("about", row["name"]), "absent"))
    return result


def short_status(status):
    for word in ("met", "missed"):
        if status.startswith(word + " "):
            return word
    return status


def figure_cell(values):
    if len(values) == 1:
        return format_value(values[0])
    return f"{format_value(min(values))} to {format_value(max(values))}"


def corner_table(configuration):
    rows = []
    for corner in configuration["own_corners"]:
        params = corner.get("params", {})
        rows.append([corner["name"], corner["process"], f"{corner['temp']:g}",
                     f"{corner['vdd']:g}", f"{params.get('vddl', ''):g}" if "vddl" in params else "",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return markdown_table(["Crossing", "Process", "Temperature (C)", "avdd (V)", "dvdd (V)",
                           "res", "cap"], rows)


def bench_section(configuration, results, bench, corners):
    """Figure table of one bench, and the failures it adds."""
    failures = []
    names = []
    for corner in corners:
        for name in results[(bench, corner)]["figures"]:
            if name not in names:
                names.append(name)
    row_figures = {row["figure"].split(".")[1]: row for row in applying_rows(configuration, bench)}

    not_run = [corner for corner in corners if results[(bench, corner)]["record"] is None]
    if not_run:
        failures.append(f"{bench} was not run at {', '.join(not_run)}.")
    for corner in corners:
        result = results[(bench, corner)]
        if result["record"] is None:
            continue
        if result["stopped"] or not result["figures"]:
            reason = "; ".join(message for message in result["messages"]
                               if not message.startswith("row "))
            reason = reason or f"signoff exited with {result['record']['returncode']}"
            failures.append(f"{bench} at {corner} stopped, so none of its figures counts ({reason}).")
            continue
        missing = [name for name in names if name not in result["figures"]]
        if missing:
            failures.append(f"{bench} at {corner} printed no {', '.join(missing)}.")

    table = []
    for name in names:
        limit = sweeps.limit_text(row_figures[name]) if name in row_figures else ""
        cells = [name, limit]
        for corner in corners:
            result = results[(bench, corner)]
            if result["record"] is None:
                cells.append("not run")
            elif result["stopped"] or not result["figures"]:
                cells.append("stopped")
            elif name in result["figures"]:
                cells.append(figure_cell(result["figures"][name]))
            else:
                cells.append("missing")
        table.append(cells)
    if not table:
        table = [["(none)", ""] + ["stopped" if results[(bench, c)]["record"] else "not run"
                                   for c in corners]]
    return markdown_table(["Figure", "Row limit", *corners], table), failures


def rows_section(configuration, results, pairs, corners):
    """Locked rows against the crossings, and the misses among them."""
    table, misses = [], []
    benches = []
    for bench, _ in pairs:
        if bench not in benches:
            benches.append(bench)
    for bench in benches:
        for row in applying_rows(configuration, bench):
            cells = [row["name"], bench, sweeps.limit_text(row), row.get("unit", "")]
            for corner in corners:
                if (bench, corner) not in results:
                    cells.append("")
                    continue
                result = results[(bench, corner)]
                if result["record"] is None:
                    cells.append("not run")
                    continue
                value, status = result["rows"].get(row["name"], (None, "absent"))
                word = short_status(status)
                cells.append(f"{format_value(value)} {word}".strip())
                if word != "met":
                    shown = (f"{format_value(value)} {row.get('unit', '')}".strip()
                             if value is not None else "no value")
                    misses.append(f"Row {row['name']} is {word} at {corner} with {shown} "
                                  f"({sweeps.limit_text(row)}).")
            table.append(cells)
    return markdown_table(["Row", "Bench", "Limit", "Unit", *corners], table), misses


def netlist_sentence(extracted):
    if not extracted:
        return "Every cell is simulated from its schematic."
    parts = [f"{cell} in {', '.join(sorted(benches))}" for cell, benches in sorted(extracted.items())]
    return ("Cells extracted from their layout: " + "; ".join(parts) + ". Every other cell is "
            "simulated from its schematic.")


def write_document(configuration, out, corners, path, configuration_path):
    pairs = plan(corners)
    results = {(bench, corner): collect(configuration, out, bench, corner) for bench, corner in pairs}
    records = [result["record"] for result in results.values() if result["record"]]
    commits = sorted({record["commit"] for record in records})
    extracted = {}
    for (bench, _), result in results.items():
        for cell in result["extracted"]:
            extracted.setdefault(cell, set()).add(bench)
    seconds = sum(record["seconds"] for record in records)

    rows_table, failures = rows_section(configuration, results, pairs, corners)
    bench_parts = []
    for block, benches in BLOCKS:
        bench_parts.append(f"### {block}")
        for bench in benches:
            table, bench_failures = bench_section(configuration, results, bench, corners)
            failures += bench_failures
            bench_parts += ["", f"Bench {bench}.", "", table]
        bench_parts.append("")
    frame_corners = [corner for corner in FRAME_CORNERS if corner in corners]
    frame_table, frame_failures = bench_section(configuration, results, FRAME_BENCH, frame_corners)
    failures += frame_failures

    lines = [
        "# Corner crossings",
        "",
        f"This file is generated by bollard_null/crossings.py through `make crossings` from the "
        f"runs in {out}/, and is not edited by hand.",
        "",
        "Each block's shortest testbenches, including every bench that prints a figure of a "
        "locked row, are run once at the crossings of the process, supply and temperature "
        "ranges below, outside CI. The whole-channel frame bench runs as well where the level "
        "shifters see their worst ratio of avdd to dvdd. Every run is one `signoff sim` of "
        f"{configuration_path}, which adds these corners to the project's own configuration "
        "and keeps its cells, benches and spice options.",
        "",
        f"Commit: {', '.join(commits) if commits else 'none, since nothing was run'}.",
        netlist_sentence(extracted),
        f"Simulation time: {len(records)} runs of one core each, {seconds / 60:.0f} min in all.",
        "",
        "## Crossings",
        "",
        corner_table(configuration),
        "",
        "Passives and bipolars are typical wherever res and cap are not given.",
        "",
        "## Locked rows",
        "",
        "Only rows that hold at every corner are judged here. Rows that the specification sets at "
        "typical alone (power, function_typical) are not judged at a crossing, although the "
        "frame bench prints their figures. The status is the sign-off's own, from the table of "
        "each run.",
        "",
        rows_table,
        "",
        "## Failures",
        "",
    ]
    if failures:
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every run finished, printed all of its figures and met every locked row.")
    lines += [
        "",
        "## Figures",
        "",
        "A figure printed more than once in a run (one per operating point or switch state) "
        "is given as its least and greatest value.",
        "",
        *bench_parts,
        "### Whole channel",
        "",
        f"Bench {FRAME_BENCH}, one frame at 2 uA ambient and 250 nA beacon.",
        "",
        frame_table,
        "",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--configuration", default=CONFIGURATION)
    parser.add_argument("--out", default=OUT, help="folder of the runs")
    parser.add_argument("--document", default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=5, help="runs at once, one core each")
    parser.add_argument("--benches", help="only these benches, with commas between them")
    parser.add_argument("--corners", help="only these crossings, with commas between them")
    parser.add_argument("--report-only", action="store_true",
                        help="write the document from the runs already made")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        configuration = sweeps.load_configuration(args.configuration, root)
        corners = [corner["name"] for corner in configuration["own_corners"]]
        if not corners:
            raise SweepError(f"{args.configuration}: no crossing corners of its own")
        if not args.report_only:
            chosen = args.corners.split(",") if args.corners else corners
            unknown = [corner for corner in chosen if corner not in corners]
            if unknown:
                raise SweepError(f"no crossing named {', '.join(unknown)}")
            benches = args.benches.split(",") if args.benches else None
            jobs = [partial(run_one, root, args.configuration, args.out, bench, corner)
                    for bench, corner in run_order(plan(chosen, benches))]
            if not jobs:
                raise SweepError("nothing to run")
            sweeps.run_all(jobs, args.jobs)
        failures = write_document(configuration, args.out, corners, args.document,
                                  args.configuration)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.document}: {len(failures)} failures listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
