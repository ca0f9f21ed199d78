"""The commit a record is made on, and which of its inputs differ from it."""

import subprocess
from collections import namedtuple
from pathlib import Path

from .spice import root

Checkout = namedtuple("Checkout", "commit changed")


def checkout(inputs=(), folder=None, untracked=True):
    """Checkout(short commit, sorted changed paths among `inputs`), or None outside a git tree.

    With no inputs every file counts; untracked files count unless `untracked` is false.
    """
    where = Path(folder) if folder else root()
    mode = "normal" if untracked else "no"
    try:
        commit = subprocess.run(["git", "-C", str(where), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(where), "status", "--porcelain",
                                 f"--untracked-files={mode}", "--", *inputs],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    return Checkout(commit, sorted(line[3:] for line in status.splitlines() if line.strip()))
