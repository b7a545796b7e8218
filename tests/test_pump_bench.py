import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from bohquadsampler import pump, tank
from bohquadsampler.tank import Point, TankError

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


@pytest.fixture
def start_runs(monkeypatch):
    calls = []

    def points(setting, pairs, name):
        calls.append(("points", list(pairs)))
        if start_runs.failure:
            raise TankError("does not oscillate")
        return [Point(code, vtune, frequency, 0.55, 90.0) for (code, vtune), frequency in zip(pairs, start_runs.f_hz)]

    def hold(setting, f_target, start):
        calls.append(("hold", start))
        return 8, 0.62

    def kvco(setting, code, vtunes):
        calls.append(("kvco", code, list(vtunes)))
        return [140e6]

    monkeypatch.setattr(pump_bench.tank, "points", points)
    monkeypatch.setattr(pump_bench.tank, "hold", hold)
    monkeypatch.setattr(pump_bench.tank, "kvco", kvco)
    start_runs.calls = calls
    start_runs.failure = False
    start_runs.f_hz = (4.9985e9, 5.0015e9)
    return start_runs


def test_start_held_by_the_kvco_pair(start_runs):
    code, vtune, kvco = pump_bench.held_start(SETTING, TABLE["real"])
    assert (code, vtune) == (9, 0.6505)
    assert kvco == pytest.approx(3e6 / 0.02)
    assert start_runs.calls == [("points", [(9, 0.6505 - 0.01), (9, 0.6505 + 0.01)])]


def test_pair_off_target_goes_to_the_hold(start_runs):
    start_runs.f_hz = (5.0010e9, 5.0040e9)
    assert pump_bench.held_start(SETTING, TABLE["real"]) == (8, 0.62, 140e6)
    assert [call[0] for call in start_runs.calls] == ["points", "hold", "kvco"]
    assert start_runs.calls[1] == ("hold", TABLE["real"])


def test_failed_pair_goes_to_the_hold(start_runs):
    start_runs.failure = True
    assert pump_bench.held_start(SETTING, TABLE["real"]) == (8, 0.62, 140e6)


def test_no_start_or_one_outside_the_window_runs_no_pair(start_runs):
    assert pump_bench.held_start(SETTING, None) == (8, 0.62, 140e6)
    assert pump_bench.held_start(SETTING, (9, 0.30, 1 / 155.9e6)) == (8, 0.62, 140e6)
    assert pump_bench.held_start(SETTING, (16, 0.60, 1 / 155.9e6)) == (8, 0.62, 140e6)
    assert [call[0] for call in start_runs.calls] == ["hold", "kvco"] * 3


class Curve:
    # charge against skew about a balance at -7 ps, with a slope of 274 uA that falls away from it
    def __init__(self, first_skew):
        self.first_skew = first_skew
        self.starts = []

    def transient(self, setting, code, vtune, trip, ref_first, name):
        self.starts.append(ref_first)
        return {"bias": 0.36, "seconds": 1.0, "ref_first": ref_first}

    def steady(self, run, vdd):
        skew = self.first_skew + (self.starts[0] - run["ref_first"])
        return skew, 274e-6 * 150e-12 * math.tanh((skew + 7e-12) / 150e-12)


def balance_of(monkeypatch, first_skew, widest):
    curve = Curve(first_skew)
    monkeypatch.setattr(pump, "first_divided_edge", lambda setting, code, vtune, trip: (3.7e-9, 1.0))
    monkeypatch.setattr(pump, "transient", curve.transient)
    monkeypatch.setattr(pump, "steady", curve.steady)
    currents = SimpleNamespace(icp=lambda vtune: 241e-6, trip=0.617, bias=0.36)
    return pump.balance(SETTING, 9, 0.70, currents, widest=widest)


def test_close_first_run_gives_two_runs(monkeypatch):
    found = balance_of(monkeypatch, -2.4e-12, 10e-12)
    assert len(found.runs) == 2
    assert found.static_offset == pytest.approx(-7e-12, abs=0.01e-12)
    assert found.slope == pytest.approx(274e-6, rel=5e-3)


def test_far_first_run_gets_a_third_at_the_secant_zero(monkeypatch):
    found = balance_of(monkeypatch, -92e-12, 10e-12)
    assert len(found.runs) == 3
    assert found.static_offset == pytest.approx(-7e-12, abs=0.01e-12)
    assert found.slope == pytest.approx(274e-6, rel=1e-3)


def test_samples_keep_two_runs(monkeypatch):
    found = balance_of(monkeypatch, -92e-12, None)
    assert len(found.runs) == 2
    assert found.slope < 0.95 * 274e-6


def test_deck_with_other_mismatch_fails(monkeypatch):
    curve = Curve(-2.4e-12)
    monkeypatch.setattr(pump, "first_divided_edge", lambda setting, code, vtune, trip: (3.7e-9, 1.0))
    monkeypatch.setattr(pump, "transient", lambda *args: {**curve.transient(*args), "bias": 0.3605})
    monkeypatch.setattr(pump, "steady", curve.steady)
    currents = SimpleNamespace(icp=lambda vtune: 241e-6, trip=0.617, bias=0.36)
    with pytest.raises(pump.PumpError):
        pump.balance(SETTING, 9, 0.70, currents)
