"""Shared test helpers: the package on the path, and ngspice runs in tmp_path."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_deck(tmp_path):
    """Copy tests/cases/<deck> into tmp_path, run `ngspice -b` on one thread, return the raw file's path.

    Fails (never skips) when ngspice is missing, exits non-zero or writes no raw file.
    """

    def run(deck, raw_name):
        exe = shutil.which("ngspice")
        if exe is None:
            pytest.fail("ngspice not found on PATH: a check that can't run fails")
        shutil.copy(CASES / deck, tmp_path / deck)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        proc = subprocess.run([exe, "-b", deck], cwd=tmp_path, env=env, capture_output=True,
                              text=True, timeout=120)
        if proc.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
        raw = tmp_path / raw_name
        if not raw.is_file():
            pytest.fail(f"ngspice wrote no {raw_name}")
        return raw

    return run
