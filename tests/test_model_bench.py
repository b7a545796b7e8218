import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

VTUNES = np.array(model_bench.POINTS) * 1.2


def test_tuning_curve_of_a_straight_line():
    f, kvco = model_bench.tuning_curve(VTUNES, 4.9e9 + 150e6 * VTUNES)
    np.testing.assert_allclose(kvco, 150e6, rtol=1e-9)
    np.testing.assert_allclose(f, 4.9e9 + 150e6 * VTUNES)


def test_tuning_curve_slope_of_a_quartic():
    f_hz = 5e9 + 150e6 * VTUNES - 40e6 * (VTUNES - 0.6) ** 2 + 30e6 * (VTUNES - 0.6) ** 4
    slope = 150e6 - 80e6 * (VTUNES - 0.6) + 120e6 * (VTUNES - 0.6) ** 3
    assert model_bench.tuning_curve(VTUNES, f_hz)[1] == pytest.approx(slope, rel=1e-6)
