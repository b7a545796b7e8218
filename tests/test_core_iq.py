import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bohquadsampler.measure import MeasureError
from bohquadsampler.tank import Point

spec = importlib.util.spec_from_file_location("core_iq", Path(__file__).resolve().parents[1] / "benches/core_iq.py")
core_iq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_iq)
CoreBenchError = core_iq.CoreBenchError


def points(kplus_deg, kminus_deg, kzero_deg=90.0):
    return {"kzero": Point(9, 0.6774, 5.0e9, 0.568, kzero_deg), "kplus": Point(9, 0.6774, 5.001e9, 0.566, kplus_deg),
            "kminus": Point(9, 0.6774, 5.0e9, 0.57, kminus_deg)}


QUIET = {"kzero": 0.0, "kplus": 0.02, "kminus": -0.01}


def test_known_figures():
    values = core_iq.figures(points(91.5, 88.0), QUIET)
    assert values["iq_kplus_deg"] == pytest.approx(1.5)
    assert values["iq_kminus_deg"] == pytest.approx(-2.0)
    assert values["phase_error_deg"] == pytest.approx(2.0)
    assert (values["code"], values["vtune_v"], values["f_ghz"], values["amplitude_v"]) == (9, 0.6774, 5.001, 0.566)
    assert values["iq_drift_deg"] == pytest.approx(0.02)
    assert values["iq_kzero_deg"] == pytest.approx(0.0)
    assert values["k_response_deg"] == pytest.approx(2.0)


def test_k_response_from_the_k_zero_run():
    values = core_iq.figures(points(90.9, 89.5, kzero_deg=90.3), QUIET)
    assert values["iq_kzero_deg"] == pytest.approx(0.3)
    assert values["k_response_deg"] == pytest.approx(0.8)
    # an offset larger than the response is still the row's figure
    assert values["phase_error_deg"] == pytest.approx(0.9)


def test_worst_in_both_orders():
    assert core_iq.figures(points(88.0, 91.5), QUIET)["phase_error_deg"] == pytest.approx(2.0)
    assert core_iq.figures(points(90.3, 89.8), QUIET)["phase_error_deg"] == pytest.approx(0.3)
    assert core_iq.figures(points(89.8, 90.3), QUIET)["phase_error_deg"] == pytest.approx(0.3)


def test_q_leading_fails():
    with pytest.raises(MeasureError, match="Q leads I"):
        core_iq.figures(points(90.2, -89.5), QUIET)


@pytest.mark.parametrize("runs, drifts", [
    ({"kplus": Point(9, 0.6774, 5e9, 0.566, 90.2)}, QUIET),
    ({name: point for name, point in points(90.2, 90.1).items() if name != "kzero"}, QUIET),
    (points(90.2, 90.1), {"kplus": 0.01}),
    (points(90.2, float("nan")), QUIET),
    (points(90.2, 90.1), {"kplus": 0.01, "kminus": float("nan")}),
])
def test_missing_or_garbled_run_fails(runs, drifts):
    with pytest.raises((CoreBenchError, MeasureError)):
        core_iq.figures(runs, drifts)


def test_unsettled_run_fails():
    with pytest.raises(CoreBenchError, match="kminus run moves -0.300 deg"):
        core_iq.figures(points(90.2, 90.1), {"kzero": 0.01, "kplus": 0.02, "kminus": -0.3})


def waves(lag_start, lag_stop, frequency=5e9, start=7e-9, stop=10e-9, step=1e-12):
    time = np.arange(start, stop, step)
    lag = np.radians(lag_start + (lag_stop - lag_start) * (time - start) / (stop - start))
    i = 0.5 * np.sin(2 * math.pi * frequency * time)
    q = 0.5 * np.sin(2 * math.pi * frequency * time - lag)
    return {"time": time, "v(i_p)": 1.2 + i, "v(i_n)": 1.2 - i, "v(q_p)": 1.2 + q, "v(q_n)": 1.2 - q}


def test_drift_known_answer():
    # a lag that grows by 1 deg over the window puts the later half 0.5 deg behind the earlier one
    assert core_iq.drift_deg(waves(90.0, 91.0), 7e-9, 10e-9) == pytest.approx(0.5, abs=0.03)
    assert core_iq.drift_deg(waves(91.0, 90.0), 7e-9, 10e-9) == pytest.approx(-0.5, abs=0.03)
    assert core_iq.drift_deg(waves(90.4, 90.4), 7e-9, 10e-9) == pytest.approx(0.0, abs=0.01)


def test_drift_with_a_missing_node():
    data = waves(90.0, 90.0)
    del data["v(q_p)"]
    with pytest.raises(CoreBenchError, match="no vector v\\(q_p\\)"):
        core_iq.drift_deg(data, 7e-9, 10e-9)
