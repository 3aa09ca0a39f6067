"""Shared parts of the one-off sweeps: reading configurations, running `signoff sim` and
reading back what it leaves in its run folders."""

import csv
import json
import math
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

SIGNOFF = "signoff"
SIGNIFICANT = 5

# a figure as signoff takes it: a bare name, '=', a number, then anything
FIGURE_LINE = re.compile(
    r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SweepError(RuntimeError):
    pass


def load_configuration(path, root=None):
    """A configuration with its includes, as one dict whose lists of tables are joined."""
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    if not path.is_file():
        raise SweepError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}")
    merged = {"corner": [], "spec": [], "bench": [], "own_corners": list(data.get("corner", []))}
    include = data.get("include")
    if include is not None:
        for name in [include] if isinstance(include, str) else include:
            inner = load_configuration(root / name, root)
            for key in ("corner", "spec", "bench"):
                merged[key] += inner[key]
    for key in ("corner", "spec", "bench"):
        merged[key] += data.get(key, [])
    return merged


def corner_by_name(configuration, name):
    for corner in configuration["corner"]:
        if corner.get("name") == name:
            return corner
    raise SweepError(f"no corner named {name}")


def row_by_name(configuration, name):
    for row in configuration["spec"]:
        if row.get("name") == name:
            return row
    raise SweepError(f"no [[spec]] row named {name}")


def limit_text(row):
    """The row's bounds in the words of the sign-off's table."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "none"


def meets(value, row):
    if "min" in row and not value >= row["min"]:
        return False
    if "max" in row and not value <= row["max"]:
        return False
    return math.isfinite(value)


def worst_value(values, row=None):
    """The value nearest to failing the row, or of largest magnitude for a row with no bound."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SweepError("no values to pick a worst from")
    if row is None or ("min" not in row and "max" not in row):
        return float(values[np.argmax(np.abs(values))])
    margins = np.full(values.shape, np.inf)
    if "min" in row:
        margins = np.minimum(margins, values - row["min"])
    if "max" in row:
        margins = np.minimum(margins, row["max"] - values)
    return float(values[np.argmin(margins)])


def statistics(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SweepError("a mean and sigma need two or more values")
    return float(values.mean()), float(values.std(ddof=1))


def figure_lines(text):
    """Figures printed as 'name = number', in order, with every value of a repeated name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_run_figures(run_folder):
    """Figures of one run: the deck's own in run.log and any that its post script printed."""
    run_folder = Path(run_folder)
    log = run_folder / "run.log"
    if not log.is_file():
        raise SweepError(f"{log}: no run log")
    figures = figure_lines(log.read_text(errors="replace"))
    for extra in sorted(run_folder.glob("post*.log")):
        for name, values in figure_lines(extra.read_text(errors="replace")).items():
            figures.setdefault(name, []).extend(values)
    return figures


def extracted_cells(run_folder):
    """Cells that a run simulated from an extracted layout, as its cells.spice names them."""
    path = Path(run_folder) / "cells.spice"
    if not path.is_file():
        return []
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\* (\S+), extracted by (\S+)", line)
        if match:
            found.append(f"{match.group(1)} ({match.group(2)})")
    return found


def read_values(path):
    """Rows of the sign-off's values.csv: (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no values table")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise SweepError(f"{path}: not a values table")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number: {fields[2]}")
            rows.append((fields[0], fields[1], value, fields[3]))
    return rows


def read_status(path):
    """Status of each row in the sign-off's table.md, by the row's 'about' words."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no specification table")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise SweepError(f"{path}: not a specification table")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SweepError(f"{path}: a row of {len(cells)} cells, expected 8")
        status[cells[0]] = cells[7]
    return status


def sample_values(values, row):
    """(sample number, value) of a row's mismatch samples, ordered by sample number."""
    found = {}
    for name, where, value, _ in values:
        # a row with parameter values names them beside the sample
        match = re.fullmatch(r"\S+ (?:\S+=\S+ )*sample (\d+)(?: \S+=\S+)*", where)
        if name == row and match:
            found[int(match.group(1))] = value
    return [(number, found[number]) for number in sorted(found)]


def format_value(value):
    if value is None:
        return ""
    if not math.isfinite(value):
        return str(value)
    return f"{value:.{SIGNIFICANT}g}"


def git_commit(root):
    """HEAD's commit, marked when the tree has changes to tracked files."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise SweepError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True).stdout
    changed = [line[3:] for line in status.splitlines() if line.strip()]
    if not changed:
        return head.stdout.strip()
    return f"{head.stdout.strip()} with uncommitted changes to {', '.join(changed)}"


def run_signoff(arguments, out, root, record):
    """Run `signoff sim` into `out` and keep its output, exit code and time in `record`."""
    out, record = Path(out), Path(record)
    record.parent.mkdir(parents=True, exist_ok=True)
    command = [SIGNOFF, "sim", *arguments, "--out", str(out)]

    # the record is written before the run too, so that a run stopped from outside still
    # names its commit
    entry = {"command": " ".join(command), "returncode": None, "seconds": 0.0,
             "commit": git_commit(root), "stdout": "", "stderr": ""}
    record.write_text(json.dumps(entry, indent=1))
    start = time.monotonic()
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    entry.update(returncode=result.returncode, seconds=round(time.monotonic() - start, 1),
                 stdout=result.stdout, stderr=result.stderr)
    record.write_text(json.dumps(entry, indent=1))
    return entry


def source_commit(root, before):
    """The last commit before a time (seconds since the epoch) to change what a run reads."""
    result = subprocess.run(["git", "log", "-1", "--format=%H", f"--before=@{int(before)}", "--",
                             "circuits", "benches", "signoff", "sweeps", "rtl"],
                            cwd=root, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SweepError(f"no commit before the run: {result.stderr.strip()}")
    return result.stdout.strip()


def run_all(jobs, workers):
    """Call each job (a function of no arguments) with at most `workers` at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


def read_record(path):
    path = Path(path)
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise SweepError(f"{path}: not a run record")
    for key in ("command", "returncode", "seconds", "commit", "stdout"):
        if key not in record:
            raise SweepError(f"{path}: the run record has no {key}")
    return record


def signoff_messages(stdout, bench):
    """Lines of signoff's output that report a failed run or an unmet row."""
    messages = []
    for line in stdout.splitlines():
        if line.startswith(f"{bench} ") and ":" in line:
            rest = line.split(":", 1)[1].strip()
            if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*=", rest):
                messages.append(line.strip())
        elif line.startswith("row ") and ", met" not in line.split(":", 1)[0]:
            messages.append(line.strip())
    return messages


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)
