# Results splicing

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from splice_results import END, START, splice  # noqa: E402

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| gain | at most 2 | 1 |\n"


def test_replaces_only_between_markers():
    document = f"before\n{START}\nold table\n{END}\nafter\n"
    result = splice(document, TABLE, "t.md")
    assert result.startswith("before\n" + START)
    assert result.endswith(END + "\nafter\n")
    assert "old table" not in result
    assert "| gain | at most 2 | 1 |" in result
    assert "t.md" in result


def test_twice_gives_the_same_text():
    document = f"{START}\n{END}\n"
    once = splice(document, TABLE, "t.md")
    assert splice(once, TABLE, "t.md") == once


@pytest.mark.parametrize("document", ["no markers", f"{END}\n{START}\n", f"{START}\n{START}\n{END}\n"])
def test_bad_markers_fail(document):
    with pytest.raises(ValueError):
        splice(document, TABLE, "t.md")


@pytest.mark.parametrize("table", ["", "not a table", "| a |\n|---|\n"])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        splice(f"{START}\n{END}\n", table, "t.md")
