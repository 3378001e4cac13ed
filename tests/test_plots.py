"""doc/plots.py's pending list and the commit it names."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, check=True).stdout.strip()


def test_pending_list_names_the_commit_it_read(plots, tmp_path):
    commit = git("log", "-1", "--format=%h", "HEAD", "--", "signoff/pending")
    plots.pending_list("CI run at 0000000", tmp_path, commit)
    lines = (tmp_path / "datasheet_pending.rst").read_text().splitlines()
    assert f"from signoff/pending at commit {commit} (last changed in {commit})" in lines[0]
    assert "CI run at 0000000" in lines[0]
    rows = [line for line in git("show", f"{commit}:signoff/pending").splitlines() if line.strip() and not line.startswith("#")]
    assert [line.split("``")[1] for line in lines[2:]] == [row.split()[0] for row in rows]


def test_pending_list_fails_on_an_unknown_commit(plots, tmp_path):
    with pytest.raises(SystemExit, match="git rev-parse"):
        plots.pending_list("CI run at 0000000", tmp_path, "nocommit")
    assert not (tmp_path / "datasheet_pending.rst").exists()
