import pytest

from bollard_null import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual ambient current | at most 100 | 23.1 | nA | tt | 23.1 | 23.1 | met on the schematic |
"""


def test_table_replaces_the_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results.BEGIN}\nstale figures\n{results.END}\n\nafter\n")
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    assert results.main(["--table", str(table), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "stale figures" not in text and "| residual ambient current |" in text and text.endswith("after\n")


def test_missing_table_or_markers_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# no markers\n")
    table = tmp_path / "table.md"
    assert results.main(["--table", str(table), "--readme", str(readme)]) == 1
    table.write_text(TABLE)
    assert results.main(["--table", str(table), "--readme", str(readme)]) == 1


def test_table_without_rows_fails():
    with pytest.raises(ValueError):
        results.results_block("no table here\n", "t.md")
