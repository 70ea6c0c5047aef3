#!/usr/bin/env python3
"""The commit a record's run was made at: prints 'commit X', with ' with uncommitted changes to the
design' when the design, benches or configurations differ from it."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["spice", "benches", "rtl", "layout", "signoff", "crossings", "records", "model", "scripts"]


def commit():
    git = ["git", "-C", ROOT]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        return "an unrecorded commit (no git)"
    dirty = subprocess.run(git + ["diff", "--quiet", "HEAD", "--"] + DESIGN).returncode
    return "commit " + head.stdout.strip() + (" with uncommitted changes to the design" if dirty else "")


if __name__ == "__main__":
    print(commit())
