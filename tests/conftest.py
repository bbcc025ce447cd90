# ---------------------------------------------------------------------------
# conftest.py   Fixtures for the measurement and post-script tests
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(BENCHES))


def _write_wrdata(path, names, *columns, digits=8):
    """Write columns the way ngspice wrdata does, with its default precision."""
    table = np.column_stack(columns)
    width = digits + 8
    header = "".join(f" {name:<{width - 1}}" for name in names)
    np.savetxt(path, table, fmt=f"% .{digits}e", delimiter=" ", header=header, comments="")
    return path


def _run_post(script, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def _figures(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="session")
def wrdata():
    return _write_wrdata


@pytest.fixture(scope="session")
def run_post():
    return _run_post


@pytest.fixture(scope="session")
def figures():
    return _figures


@pytest.fixture(scope="session")
def post_pool():
    """Runs post scripts side by side, because each start costs a numpy import."""
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 2)) as pool:
        yield pool


@pytest.fixture
def cases():
    return CASES
