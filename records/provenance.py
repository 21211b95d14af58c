"""The commit a record is made on."""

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
