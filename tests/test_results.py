import pytest

from bollard_null import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual ambient current | at most 100 | 23.1 | nA | tt | 23.1 | 23.1 | met on the schematic |
"""
CORE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input booster loop phase margin | at least 60 | 64.2 | deg | ss_cold | 64.2 | 66.8 | met |
"""


def test_table_replaces_the_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results.BEGIN}\nstale figures\n{results.END}\n\nafter\n")
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    core = tmp_path / "core.md"
    core.write_text(CORE)
    assert results.main(["--table", str(table), "--core-table", str(core), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "stale figures" not in text and text.endswith("after\n")
    assert text.index("| residual ambient current |") < text.index("| input booster loop phase margin |")


def test_missing_table_or_markers_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# no markers\n")
    table = tmp_path / "table.md"
    core = tmp_path / "core.md"
    assert results.main(["--table", str(table), "--core-table", str(core), "--readme", str(readme)]) == 1
    table.write_text(TABLE)
    assert results.main(["--table", str(table), "--core-table", str(core), "--readme", str(readme)]) == 1
    core.write_text(CORE)
    assert results.main(["--table", str(table), "--core-table", str(core), "--readme", str(readme)]) == 1


def test_table_without_rows_fails():
    with pytest.raises(ValueError):
        results.results_block("no table here\n", "t.md", CORE, "c.md")
    with pytest.raises(ValueError):
        results.results_block(TABLE, "t.md", "no table here\n", "c.md")
