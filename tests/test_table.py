"""README table splice."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_splice_replaces_only_the_block():
    readme = f"# Title\n\nbefore\n{table.BEGIN}\nSTALE-LINE\n{table.END}\nafter\n"
    text = table.splice(readme, (CASES / "table_ok.md").read_text(), "signoff run x")
    assert text.startswith("# Title\n\nbefore\n")
    assert text.endswith("\nafter\n")
    assert "STALE-LINE" not in text
    assert "| function_typical_row | at least 30.4, at most 33.6 | 32.1 |" in text
    assert text.count(table.BEGIN) == 1 and text.count(table.END) == 1


@pytest.mark.parametrize("readme", ["no markers\n", f"{table.END}\n{table.BEGIN}\n", f"{table.BEGIN}\n{table.BEGIN}\n{table.END}\n"])
def test_markers_must_be_one_ordered_pair(readme):
    with pytest.raises(table.TableError):
        table.splice(readme, (CASES / "table_ok.md").read_text(), "x")


def test_garbled_table_fails():
    readme = f"{table.BEGIN}\n{table.END}\n"
    with pytest.raises(table.TableError):
        table.splice(readme, (CASES / "table_garbled.md").read_text(), "x")
    with pytest.raises(table.TableError):
        table.splice(readme, table.HEADER + "\n|---|\n", "x")


def test_missing_table_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{table.BEGIN}\n{table.END}\n")
    assert table.main([str(readme), "x", str(tmp_path / "absent.md")]) == 1


def test_tables_merge_with_one_header_and_each_row_once():
    ok = (CASES / "table_ok.md").read_text()
    other = table.HEADER + "\n|---|---|---|---|---|---|---|---|\n| line_row | at most 5000 | 611 | ppm/V | tt | 611 | 611 | met |\n"
    text = table.merged([ok, other, ok])
    assert text.count(table.HEADER) == 1
    assert text.count("function_typical_row") == 1
    assert text.index("function_typical_row") < text.index("drift_row") < text.index("line_row")
