"""make chain's table, read from signoff's table.md by column name."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ROW = ["Gain at 1 GHz", "at least 18", "25.557", "dB", "tt", "25.557", "25.564", "met"]


def write_table(path, header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_table(path):
    if not shutil.which("make"):
        pytest.fail("make is not on PATH")
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "chain-table", f"CHAIN_TABLE={path}"],
                          capture_output=True, text=True, timeout=60)


def cells(line):
    return [cell.strip() for cell in line.split("|")]


def test_columns_in_signoff_order(tmp_path):
    done = chain_table(write_table(tmp_path / "table.md", HEADER, [ROW]))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert cells(lines[0]) == ["Row", "Limit", "Worst", "Unit", "Status"]
    assert cells(lines[2]) == ["Gain at 1 GHz", "at least 18", "25.557", "dB", "met"]


def test_columns_follow_their_names_when_moved(tmp_path):
    # a new column ahead of Worst and Status moved to the front
    order = [7, 0, 1, 4, 2, 3, 5, 6]
    header = [HEADER[index] for index in order]
    row = [ROW[index] for index in order]
    done = chain_table(write_table(tmp_path / "table.md", header[:3] + ["Samples"] + header[3:],
                                   [row[:3] + ["0"] + row[3:]]))
    assert done.returncode == 0, done.stderr
    assert cells(done.stdout.splitlines()[2]) == ["Gain at 1 GHz", "at least 18", "25.557", "dB", "met"]


@pytest.mark.parametrize("name", ["Worst", "Status"])
def test_missing_column_fails(tmp_path, name):
    header = [("Verdict" if cell == name else cell) for cell in HEADER]
    done = chain_table(write_table(tmp_path / "table.md", header, [ROW]))
    assert done.returncode != 0
    assert f"no column {name}" in done.stderr


def test_missing_or_empty_table_fails(tmp_path):
    assert chain_table(tmp_path / "absent.md").returncode != 0
    (tmp_path / "empty.md").write_text("")
    assert chain_table(tmp_path / "empty.md").returncode != 0
