"""The commit that a record is made on, for the documents that name it."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def commit():
    """The short hash of HEAD, with + when a tracked file differs from it; fails when git cannot tell."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise RuntimeError("git cannot name the commit")
    return head.stdout.strip() + ("+" if status.stdout.strip() else "")
