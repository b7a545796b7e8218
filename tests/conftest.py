import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohquadsampler import spice  # noqa: E402


# a by-hand tt setting in its own folder, with any SIGNOFF_ variables of the calling shell removed
@pytest.fixture
def setting(tmp_path, monkeypatch):
    for key in list(spice.os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    return spice.setting_from_environment("unused", workdir=tmp_path)


# a test's ngspice runs are its own: none is served from, or kept in, a run cache of the calling shell
@pytest.fixture(autouse=True)
def no_run_cache(monkeypatch):
    monkeypatch.delenv("BOHQ_RUN_CACHE", raising=False)
