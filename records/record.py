"""What every record shares: the commit it is made on and where it is written."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def tree_state():
    """The commit the run is made on, marked when the design's files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout",
                            "model", "signoff", "records"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def write_record(name, lines):
    """Write doc/records/NAME.rst and return its path."""
    path = os.path.join(ROOT, "doc", "records", f"{name}.rst")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path
