import math

import numpy as np
import pytest

from model.loop import Loop, LoopError, bandwidth_hz, closed_loop, crossover_hz, open_loop, phase_margin_deg

# With C2 negligible the loop is the classic second-order one:
# wn^2 = Icp Kvco / (N C1) and zeta = R1 C1 wn / 2.
ICP = 100e-6
KVCO = 200e6
C1 = 20e-12
ZETA = 0.7
WN = math.sqrt(ICP * KVCO / (32 * C1))
R1 = 2 * ZETA / (WN * C1)


def second_order(c2=1e-18, **change):
    values = dict(kvco=KVCO, icp=ICP, r1=R1, c1=C1, c2=c2)
    values.update(change)
    return Loop(**values)


def test_bandwidth_of_second_order_loop():
    a = 1 + 2 * ZETA ** 2
    expected = WN * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert bandwidth_hz(second_order()) == pytest.approx(expected, rel=1e-4)


def test_crossover_and_margin_of_second_order_loop():
    wc = WN * math.sqrt(2 * ZETA ** 2 + math.sqrt(4 * ZETA ** 4 + 1))
    assert crossover_hz(second_order()) == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert phase_margin_deg(second_order()) == pytest.approx(math.degrees(math.atan(wc * 2 * ZETA / WN)), abs=0.01)


def test_closed_loop_is_normalised_to_one():
    loop = second_order()
    assert abs(closed_loop(loop, 10.0)) == pytest.approx(1.0, abs=1e-6)
    assert abs(closed_loop(loop, 1e9)) < 0.01


def test_open_loop_sign_and_slope():
    loop = second_order()
    low = open_loop(loop, 1e3)
    assert low.real < 0
    assert abs(open_loop(loop, 2e3)) == pytest.approx(abs(low) / 4, rel=1e-3)


def test_review_figures():
    # Kvco 109 MHz/V with 0.8 pF, and with 2.0 pF once the vtune port is counted
    loop = Loop(109e6, 200e-6, 15.5e3, 12.8e-12, 0.8e-12)
    assert bandwidth_hz(loop) / 1e6 == pytest.approx(2.57, abs=0.01)
    assert phase_margin_deg(Loop(109e6, 200e-6, 15.5e3, 12.8e-12, 2.0e-12)) == pytest.approx(48.2, abs=0.1)


def test_gain_scales_bandwidth():
    assert bandwidth_hz(second_order(kvco=2 * KVCO)) > 1.3 * bandwidth_hz(second_order())


def test_c2_cuts_margin():
    assert phase_margin_deg(second_order(c2=C1 / 5)) < phase_margin_deg(second_order()) - 10


@pytest.mark.parametrize("name, value", [("kvco", 0.0), ("icp", -1e-6), ("r1", float("nan")),
                                         ("c1", float("inf")), ("c2", 0.0)])
def test_bad_parameters_fail(name, value):
    with pytest.raises(LoopError):
        second_order(**{name: value})


def test_bandwidth_past_the_reference_fails():
    with pytest.raises(LoopError):
        bandwidth_hz(second_order(kvco=1e13))
