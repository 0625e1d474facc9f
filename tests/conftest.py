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
