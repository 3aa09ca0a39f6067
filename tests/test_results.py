import shutil
from pathlib import Path

import pytest

from bollard_null import results, sweeps
from bollard_null.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"


def case_table(spec=CASES / "spec"):
    configuration = sweeps.load_configuration(CASES / "case.toml", CASES)
    return results.results_table(configuration, "case", spec)


def rows(table):
    return {line.split(" | ")[0].lstrip("| "): line.strip("|").split(" | ")
            for line in table.splitlines()[2:]}


def test_rows_keep_the_sign_off_figures_and_gain_a_source():
    found = rows(case_table())
    gain = found["signal gain, 0 to 500 nA"]
    assert [cell.strip() for cell in gain] == [
        "signal gain, 0 to 500 nA", "at least 1.7, at most 2.3", "1.8", "mV/nA",
        "ss_cold iamb=0", "1.8", "2.2", "extracted", "met"]
    margin = found["OTA differential-loop phase margin, worst configuration"]
    assert margin[7].strip() == "schematic"
    noise = found["dynamic range at 5 uA ambient, estimate from .noise with analytic shot noise"]
    assert noise[7].startswith("extracted (tt, ff_hot); schematic (ss_cold)")
    assert noise[8].strip() == "missed (stretch)"
    assert found["model against transistors, 2 uA ambient and 250 nA beacon"][7].strip() == "model"
    assert found["integral nonlinearity over the ambient-by-signal grid, model"][8].strip() == "not measured"


def test_block_names_the_commits():
    block = results.results_block({"bollard_null": "| a |", "bollard_null_core": "| b |", "model": "| c |"},
                                  {"bollard_null": "7212686", "bollard_null_core": "7212686"},
                                  "the CI run (.ci/run)")
    assert "in the CI run (.ci/run) on commit 7212686," in block
    block = results.results_block({"bollard_null": "| a |", "bollard_null_core": "| b |", "model": "| c |"},
                                  {"bollard_null": "7212686", "bollard_null_core": "29c0e91"}, "build")
    assert "on commits 7212686 and 29c0e91," in block
    assert block.index("| a |") < block.index("| b |") < block.index("| c |")


def test_model_table_needs_every_corner_and_figure(tmp_path):
    spec = tmp_path / "spec"
    figures = ["agreement_mv = 2.5", "first_frame_gap_mv = 2.2", "amplifier_misfit_mv = 0.01"]
    figures += [f"{name} = 50" for name in results.ripple_names()]
    for corner in ("tt", "ss_cold"):
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "command.log").write_text("\n".join(figures) + "\n")
    with pytest.raises(DatasheetError, match="ff_hot"):
        results.model_table(spec)
    (spec / "model" / "ff_hot").mkdir(parents=True)
    (spec / "model" / "ff_hot" / "command.log").write_text("\n".join(figures[1:]) + "\n")
    with pytest.raises(DatasheetError, match="agreement_mv"):
        results.model_table(spec)


def test_garbled_table_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(CASES / "spec", spec)
    text = (spec / "table.md").read_text().replace("| 1.8 | mV/nA |", "| 1.8 |")
    (spec / "table.md").write_text(text)
    with pytest.raises(DatasheetError, match="cells"):
        case_table(spec)


def test_missing_run_or_markers_fail_and_leave_the_readme(tmp_path, capsys):
    root = Path(__file__).resolve().parents[1]
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results.BEGIN}\nold figures\n{results.END}\n")
    arguments = ["--root", str(root), "--build", str(tmp_path / "build"), "--readme", str(readme)]
    assert results.main(arguments) == 1
    assert "report.json" in capsys.readouterr().err
    assert "old figures" in readme.read_text()

    readme.write_text("# no markers\n")
    assert results.main(arguments) == 1
    assert "markers" in capsys.readouterr().err
