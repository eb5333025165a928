"""Paths and helpers shared by the tests."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "tests")
SLATEGEN = os.path.join(ROOT, "gen", "target", "release", "slategen")
PDK_TECH = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech")
MAGICRC = os.path.join(PDK_TECH, "magic", "sky130A.magicrc")


def library_cells():
    """The library as the Makefile lists it, so the tests grow with it."""
    with open(os.path.join(ROOT, "Makefile")) as handle:
        for line in handle:
            match = re.match(r"CELLS\s*:?=(.*)", line)
            if match:
                return match.group(1).split()
    raise AssertionError("the Makefile has no CELLS line")


def run(command, **env):
    """Run from the project root; a non-zero exit fails the calling test."""
    done = subprocess.run(
        command, cwd=ROOT, env={**os.environ, **env},
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    if done.returncode != 0:
        raise AssertionError(f"{' '.join(command)} exited {done.returncode}\n{done.stdout}{done.stderr}")
    return done
