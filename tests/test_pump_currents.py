from types import SimpleNamespace

import numpy as np
import pytest

from bohquadsampler import pump, spice
from bohquadsampler.spice import SpiceError

VOLTS = np.arange(0.24, 0.9601, 0.012)


@pytest.fixture
def setting(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "includes", lambda setting: [])
    return SimpleNamespace(vdd=1.2, corner="tt", workdir=tmp_path)


def fake_run(monkeypatch, outcomes):
    decks = []

    def run(setting, deck, name):
        decks.append(deck)
        if outcomes.pop(0) == "fail":
            raise SpiceError(f"ngspice run {name} failed (timestep too small)")
        np.savetxt(setting.workdir / "pump_up.txt", np.column_stack([VOLTS, 240e-6 + 10e-6 * (VOLTS - 0.6)]))
        np.savetxt(setting.workdir / "pump_dn.txt", np.column_stack([VOLTS, -236e-6 + 0 * VOLTS]))
        (setting.workdir / "pump_currents.log").write_text("bias_check = 0.36189\nrefbuf_trip = 0.61708\n")
        return 1.0

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_quick_start_skips_gmin_stepping(setting, monkeypatch):
    decks = fake_run(monkeypatch, ["pass"])
    found = pump.currents(setting, 9, 0.7)
    assert len(decks) == 1 and ".options gminsteps=0" in decks[0]
    assert found.icp(0.6) == pytest.approx(238e-6)
    assert found.down[0] == pytest.approx(236e-6)
    assert (found.bias, found.trip) == (0.36189, 0.61708)


def test_failed_quick_start_runs_the_full_start(setting, monkeypatch):
    decks = fake_run(monkeypatch, ["fail", "pass"])
    found = pump.currents(setting, 9, 0.7)
    assert len(decks) == 2
    assert [line for line in decks[0].splitlines() if "gmin" not in line] == decks[1].splitlines()
    assert found.up[-1] == pytest.approx(243.6e-6)


def test_second_failure_is_raised(setting, monkeypatch):
    fake_run(monkeypatch, ["fail", "fail"])
    with pytest.raises(SpiceError):
        pump.currents(setting, 9, 0.7)


def test_missing_sweep_fails(setting, monkeypatch):
    fake_run(monkeypatch, ["pass"])
    original = spice.run

    def without_down(setting, deck, name):
        original(setting, deck, name)
        (setting.workdir / "pump_dn.txt").unlink()

    monkeypatch.setattr(spice, "run", without_down)
    with pytest.raises(pump.PumpError):
        pump.currents(setting, 9, 0.7)
