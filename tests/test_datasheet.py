import shutil
import subprocess
from pathlib import Path

import pytest

from bollard_null import datasheet, sweeps
from bollard_null.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"


def configuration():
    return sweeps.load_configuration(CASES / "case.toml", CASES)


def entries(spec=CASES / "spec"):
    return {entry["name"]: entry for entry in datasheet.characteristics(configuration(), "case", spec)}


def copy_case(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(CASES / "spec", spec)
    return spec


def test_known_table_gives_min_typ_max():
    gain = entries()["gain"]["summary"]
    assert gain["least"] == 1.8 and gain["greatest"] == 2.2
    assert gain["typical"] == pytest.approx(1.98) and gain["typical_count"] == 2
    margin = entries()["pm_differential"]["summary"]
    assert (margin["least"], margin["typical"], margin["greatest"]) == (62, 70, 75)
    shift = entries()["ambient_shift_mismatch"]["summary"]
    assert shift["typical"] == pytest.approx(0.4) and shift["typical_count"] == 2


def test_sources_and_labels():
    found = entries()
    assert datasheet.source_text(found["gain"]) == "extracted"
    assert datasheet.source_text(found["pm_differential"]) == "schematic"
    assert datasheet.source_text(found["model_agreement"]) == "model"
    assert datasheet.source_text(found["logic_reset"]) == "logic simulation of the RTL"
    noise = datasheet.source_text(found["dynamic_range"])
    assert noise.startswith("extracted (tt, ff_hot); schematic (ss_cold)")
    assert noise.endswith(datasheet.NOISE_LABEL)
    assert datasheet.status_text(found["dynamic_range"]) == "missed (stretch)"
    assert datasheet.status_text(found["gain"]) == "met"
    assert found["model_inl"]["summary"] is None


def test_unequal_values_in_both_orders():
    low = {"where": "ss_cold", "value": -3.0}
    high = {"where": "ff_hot", "value": 2.0}
    typical = {"where": "tt", "value": 1.0}
    for values in ([low, typical, high], [high, typical, low]):
        found = datasheet.summary(values)
        assert (found["least"], found["typical"], found["greatest"]) == (-3.0, 1.0, 2.0)


def test_values_in_reverse_order_give_the_same_rows(tmp_path):
    spec = copy_case(tmp_path)
    lines = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert entries(spec)["gain"]["summary"] == entries()["gain"]["summary"]
    assert entries(spec)["pm_differential"]["summary"] == entries()["pm_differential"]["summary"]


def test_missing_table_fails_with_its_path(tmp_path):
    spec = copy_case(tmp_path)
    (spec / "table.md").unlink()
    with pytest.raises(DatasheetError, match=str(spec / "table.md")):
        entries(spec)


@pytest.mark.parametrize("old, new", [
    ("| 62 | deg | ff_hot |", "| 62 | deg |"),
    ("| Row | Limit |", "| Row | Bound |"),
    ("| 1.8 | 2.2 |", "| 1.7 | 2.2 |"),
    ("| at most 0.5 |  | % |  |  |  |", "| at most 0.5 |  | % |  | 0.1 | 0.1 |"),
])
def test_garbled_table_fails(tmp_path, old, new):
    spec = copy_case(tmp_path)
    text = (spec / "table.md").read_text()
    assert old in text
    (spec / "table.md").write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        entries(spec)


@pytest.mark.parametrize("old, new", [
    ("gain,tt iamb=0,1.96,", "gain,tt iamb=0,one,"),
    ("pm_differential,tt,70,deg,schematic", "pm_differential,tt,70,deg"),
    ("pm_differential,tt,70,deg", "pm_differential,tt,nan,deg"),
    ("gain,ss_cold iamb=0,1.8,", "gain,ss_cold iamb=0,1.75,"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
])
def test_garbled_values_fail(tmp_path, old, new):
    spec = copy_case(tmp_path)
    text = (spec / "values.csv").read_text()
    assert old in text
    (spec / "values.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        entries(spec)


def test_missing_run_folder_or_cell_list_fails(tmp_path):
    spec = copy_case(tmp_path)
    (spec / "ota_loops" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice"):
        entries(spec)
    shutil.rmtree(spec / "ota_loops" / "tt")
    with pytest.raises(DatasheetError, match="ota_loops/tt"):
        entries(spec)


def test_model_grid():
    ambients, signals, outputs = datasheet.read_model_grid(CASES)
    assert list(ambients) == [0, 5e-6] and list(signals) == [0, 2.5e-7, 5e-7]
    assert outputs[1, 2] == pytest.approx(1.003)


def test_incomplete_model_grid_fails(tmp_path):
    lines = (CASES / "model.log").read_text().splitlines()
    (tmp_path / "model.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="full grid"):
        datasheet.read_model_grid(tmp_path)
    with pytest.raises(DatasheetError, match="no model log"):
        datasheet.read_model_grid(tmp_path / "absent")


def git(root, *arguments):
    subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True)


def test_commit_of_a_run(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("title\n")
    (tmp_path / "notes.txt").write_text("first\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "x")
    report = {"inputs": {"deck.sp": datasheet.digest(b"title\n")}}
    head, changed = datasheet.run_commit(tmp_path, report)
    assert len(head) == 40 and changed == []
    (tmp_path / "notes.txt").write_text("second\n")
    head, changed = datasheet.run_commit(tmp_path, report)
    assert changed == ["notes.txt"]
    assert datasheet.commit_text(head, changed, short=True) == f"{head[:7]} with uncommitted changes"
    (tmp_path / "deck.sp").write_text("edited\n")
    with pytest.raises(DatasheetError, match="changed since the run"):
        datasheet.run_commit(tmp_path, report)


def test_missing_build_fails_loudly(tmp_path, capsys):
    root = Path(__file__).resolve().parents[1]
    assert datasheet.main(["--root", str(root), "--build", str(tmp_path / "build"),
                           "--document", str(tmp_path / "datasheet.md")]) == 1
    assert str(tmp_path / "build") in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_ripple_curves_need_both_windows_at_every_corner(tmp_path):
    models = {}
    for corner in datasheet.CORNERS:
        folder = tmp_path / corner / "ripple"
        folder.mkdir(parents=True)
        (folder / "ripple_curve.txt").write_text(
            "window frequency_hz mean_a ripple_a gain_v_per_a output_v rejection_db\n"
            "square 1000 5e-06 5e-07 2e+06 3.1e-03 50.1\n"
            "ramp 1000 5e-06 5e-07 2e+06 4.2e-06 107.5\n")
        models[corner] = tmp_path / corner
    curves = datasheet.read_ripple_curves(models)
    assert [row["rejection_db"] for row in curves["tt"]] == [50.1, 107.5]
    assert "| tt | 50.1 | not run | 107.5 | not run |" in datasheet.ripple_table(curves)
    path = models["ff_hot"] / "ripple" / "ripple_curve.txt"
    path.write_text(path.read_text().splitlines()[0] + "\nsquare 1000 5e-06 5e-07 2e+06 3e-03 50\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_ripple_curves(models)
    path.unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_ripple_curves(models)
