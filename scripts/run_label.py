# ==============================================================================
# run_label.py    names the run that made a generated file
# ==============================================================================
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from measure.signals import MeasureError

ROOT = Path(__file__).resolve().parents[1]


class RunLabelError(MeasureError):
    """Raised when the source tree of a run cannot be named."""


def git(arguments, root):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunLabelError(f"git did not run: {error}") from None
    if result.returncode != 0:
        raise RunLabelError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_label(command, root=ROOT, today=None):
    """'COMMAND of DATE on commit HASH', with a note when the tree had changes."""
    commit = git(["rev-parse", "--short=10", "HEAD"], root)
    changed = git(["status", "--porcelain", "--untracked-files=no"], root)
    date = (today or datetime.now(timezone.utc).date()).isoformat()
    label = f"{command} of {date} on commit {commit}"
    return label + " with uncommitted changes" if changed else label
