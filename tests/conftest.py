# ----------------------------------------------------------------------------
# conftest.py: shared fixtures of the measurement tests
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def bench_module(name):
    """A bench script of benches/ loaded as a module, for its tests."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """The raw files of the RC deck, simulated once a session."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file cases cannot be made")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rawfile_rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rawfile_rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not (folder / "rc_ac.raw").exists():
        pytest.fail(f"ngspice failed on rawfile_rc.sp:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return folder
