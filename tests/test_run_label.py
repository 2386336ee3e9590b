# ==============================================================================
# test_run_label.py    run label of generated files
# ==============================================================================
import subprocess
from datetime import date

import pytest

from scripts.run_label import RunLabelError, run_label


def repository(path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=path, check=True, capture_output=True)
    git("init", "-q")
    (path / "circuit.spice").write_text("* one\n")
    git("add", "circuit.spice")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q",
        "-m", "first")
    return subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=path, check=True,
                          capture_output=True, text=True).stdout.strip()


def test_clean_tree(tmp_path):
    commit = repository(tmp_path)
    label = run_label("make plots", tmp_path, date(2026, 12, 24))
    assert label == f"make plots of 2026-12-24 on commit {commit}"


def test_changed_tree_is_named(tmp_path):
    commit = repository(tmp_path)
    (tmp_path / "circuit.spice").write_text("* two\n")
    label = run_label("make plots", tmp_path, date(2026, 12, 24))
    assert label == f"make plots of 2026-12-24 on commit {commit} with uncommitted changes"


def test_folder_outside_a_repository_fails(tmp_path):
    with pytest.raises(RunLabelError):
        run_label("make plots", tmp_path)
