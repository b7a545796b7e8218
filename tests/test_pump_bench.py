import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from bohquadsampler import tank
from bohquadsampler.tank import Point

spec = importlib.util.spec_from_file_location("pump_bench", Path(__file__).resolve().parents[1] / "benches/pump.py")
pump_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump_bench)

SETTING = SimpleNamespace(vdd=1.2, corner="tt")
TABLE = {"real": (9, 0.6505, 1 / 155.9e6), "lumped": (9, 0.6442, 1 / 161.8e6)}


@pytest.fixture
def lumped_run(monkeypatch):
    calls = []

    def points(setting, pairs, loads, name, remember=True):
        calls.append((list(pairs), loads))
        if remember:
            tank._amplitude_memo["left by the run"] = 0.61
        return [Point(pairs[0][0], pairs[0][1], lumped_run.f_hz, 0.61, 90.0)]

    monkeypatch.setattr(pump_bench.tank, "start_point", lambda setting, loads: TABLE[loads])
    monkeypatch.setattr(pump_bench.tank, "points", points)
    monkeypatch.setattr(pump_bench.tank, "_amplitude_memo", {"before": 0.55})
    lumped_run.f_hz = 5.0e9
    lumped_run.calls = calls
    return lumped_run


def test_start_moves_by_the_lumped_shift(lumped_run):
    lumped_run.f_hz = 4.98638e9
    code, vtune, volts_per_hz = pump_bench.aimed_start(SETTING)
    assert lumped_run.calls == [([(9, 0.6442)], "lumped")]
    assert code == 9
    assert volts_per_hz == TABLE["real"][2]
    assert vtune == pytest.approx(0.6505 + 13.62e6 / 155.9e6)


def test_amplitude_memory_is_put_back(lumped_run):
    pump_bench.aimed_start(SETTING)
    assert tank._amplitude_memo == {"before": 0.55}


def test_start_stays_inside_the_window(lumped_run):
    lumped_run.f_hz = 4.9e9
    assert pump_bench.aimed_start(SETTING)[1] == pytest.approx(0.70 * 1.2)
    lumped_run.f_hz = 5.1e9
    assert pump_bench.aimed_start(SETTING)[1] == pytest.approx(0.30 * 1.2)


def test_no_lumped_row_keeps_the_table_start(lumped_run, monkeypatch):
    monkeypatch.setattr(pump_bench.tank, "start_point", lambda setting, loads: TABLE["real"] if loads == "real" else None)
    assert pump_bench.aimed_start(SETTING) == TABLE["real"]
    assert lumped_run.calls == []


def test_codes_that_differ_keep_the_table_start(lumped_run, monkeypatch):
    rows = {"real": TABLE["real"], "lumped": (10, 0.35, 1 / 160e6)}
    monkeypatch.setattr(pump_bench.tank, "start_point", lambda setting, loads: rows[loads])
    assert pump_bench.aimed_start(SETTING) == TABLE["real"]
    assert lumped_run.calls == []
