import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

# No test writes the committed records (records/<kit>/): every bench a test runs records into
# a folder of this test run (subprocesses inherit it). Tests that read the committed records
# name measured.COMMITTED explicitly.
os.environ["ICICLE_RECORDS"] = tempfile.mkdtemp(prefix="icicle-records-")
# Every deck the ngspice runner prepares in this run is listed here (icicle.sim.ngspice,
# DECK_LOG); tests/test_run_end.py scans them all once every other test has run. `make test`
# runs the files in two pytest runs side by side and the end-of-run checks after them: it
# names both logs for all three runs (set in the environment, they are kept).
os.environ.setdefault("ICICLE_DECK_LOG",
                      str(Path(tempfile.mkdtemp(prefix="icicle-decks-")) / "decks.txt"))
# Every planted file applied in this run is listed here (tests/cases/patches.py, record);
# tests/test_run_end.py holds the fixed list of tests/test_faults.py to it.
os.environ.setdefault("ICICLE_FAULT_LOG",
                      str(Path(tempfile.mkdtemp(prefix="icicle-faults-")) / "applied.txt"))

import pytest  # noqa: E402

_FITS = {}


@pytest.fixture(scope="session")
def tt_fits(tmp_path_factory):
    """Device fits of each kit at the five corners, 27 C, simulated once per pytest run."""
    from icicle.analysis import devfit

    def get(kit):
        if kit not in _FITS:
            wd = tmp_path_factory.mktemp(f"fits_{kit}")
            _FITS[kit] = devfit.characterise(kit, wd, temps=[27], workers=2, progress=False,
                                             write_json=False)
        return _FITS[kit]
    return get


END_OF_RUN = "test_run_end.py"


def pytest_collection_modifyitems(session, config, items):
    """The end-of-run checks (tests/test_run_end.py) run after every other test: they read
    what the run wrote."""
    items.sort(key=lambda it: it.path.name == END_OF_RUN)
