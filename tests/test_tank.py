import math

import numpy as np
import pytest

from bohquadsampler import spice, tank
from bohquadsampler.tank import Point, TankError


def tank_waves(frequency=5e9, amplitude=0.5, lag_deg=90.0, drift=0.0, step=1e-12):
    time = np.arange(0, tank.SETTLE_TIME + tank.WINDOW_TIME, step)
    phase = 2 * math.pi * frequency * (time + 0.5 * drift * time ** 2)
    i = amplitude * np.sin(phase)
    q = amplitude * np.sin(phase - math.radians(lag_deg))
    return {"time": time, "v(i_p)": 1.2 + i, "v(i_n)": 1.2 - i, "v(q_p)": 1.2 + q, "v(q_n)": 1.2 - q}


def read(data, steps=100):
    return tank._measure_point(7, 0.6, data, steps, 1e-12, "test")


def test_point_known_answer():
    point = read(tank_waves(frequency=4.9e9, amplitude=0.45, lag_deg=91.0))
    assert point.f_hz == pytest.approx(4.9e9, rel=1e-5)
    assert point.amplitude_v == pytest.approx(0.45, rel=2e-3)
    assert point.iq_deg == pytest.approx(91.0, abs=0.05)
    assert (point.code, point.vtune) == (7, 0.6)


def test_point_keeps_the_sign_of_the_order():
    assert read(tank_waves(lag_deg=-89.0)).iq_deg == pytest.approx(-89.0, abs=0.05)


def test_point_that_does_not_oscillate():
    data = tank_waves(amplitude=0.02)
    with pytest.raises(TankError, match="does not oscillate"):
        read(data)


def test_point_still_settling():
    with pytest.raises(TankError, match="has not settled"):
        read(tank_waves(drift=0.3e9))


def test_point_needs_enough_steps():
    with pytest.raises(TankError, match="fewer than 250 steps"):
        read(tank_waves(), steps=250)


def test_point_cut_short():
    data = {name: values[:5000] for name, values in tank_waves().items()}
    with pytest.raises(TankError, match="short of the window"):
        read(data)


def test_point_with_missing_node():
    data = tank_waves()
    del data["v(q_n)"]
    with pytest.raises(TankError, match="no vector q_n"):
        read(data)


def test_bits():
    assert tank._bits(11) == [1, 1, 0, 1]
    with pytest.raises(TankError):
        tank._bits(16)


def test_deck_holds_every_point(setting):
    deck = tank._tank_deck(setting, [(3, 0.36), (12, 0.84)], 0.01, "real", 1.8e-12, "deck")
    assert deck.count("\nreset\n") == 2 and deck.count("\ntran 1.800000e-12 ") == 2
    assert "alterparam bit0 = 1\nalterparam bit1 = 1\nalterparam bit2 = 0\nalterparam bit3 = 0\n" in deck
    assert "alterparam vtune_v = 0.84\n" in deck
    assert "coil_pair k_iq=0.01" in deck and "xdiv16 " in deck and "serin_load" in deck
    assert "set num_threads=1" in deck and ".options method=trap" in deck
    fit = (np.array([1e-15, -2e-15, 5e-14]), np.array([0.0, 0.0, 6e-14]))
    lumped = tank._tank_deck(setting, [(3, 0.36), (4, 0.6)], -0.01, "lumped", 1.8e-12, "deck", fit, [0.5, None])
    assert "coil_pair k_iq=-0.01" in lumped and "div2_cml" not in lumped
    assert lumped.count("let amplitude_next = 0.5\n") == 1 and lumped.count("alterparam c_load_q = $&c_q_now") == 2
    assert "let c_i_now = (5.00000000e-14) + (-2.00000000e-15)*amplitude_next^1 + " in lumped
    assert "let const.amplitude_next = (vecmax(v(i_p)) - vecmin(v(i_p)) + " in lumped


def test_points_refuses_bad_input(setting):
    with pytest.raises(TankError, match="outside"):
        tank.points(setting, [(3, 1.5)])
    with pytest.raises(TankError, match="not 0 to 15"):
        tank.points(setting, [(-1, 0.6)])
    with pytest.raises(TankError, match="loads must be"):
        tank.points(setting, [(3, 0.6)], loads="ideal")
    with pytest.raises(TankError, match="no points"):
        tank.points(setting, [])


def fake_band(calls, kvco=180e6, bend=0.0, offset=0.0):
    # a bank of 30 MHz steps with code 0 highest, a varactor that bends by bend Hz/V^2, and lumped loads that
    # read offset Hz above the real ones
    def run(setting, pairs, temp=None, k_iq=0.01, loads="real", steps_per_cycle=100, name=""):
        calls.append((loads, list(pairs)))
        shift = offset if loads == "lumped" else 0.0
        return [Point(code, vtune, 5.21e9 - 30e6 * code + kvco * (vtune - 0.6) + bend * (vtune - 0.6) ** 2 + shift,
                      0.5, 90.0) for code, vtune in pairs]
    return run


def test_hold_finds_code_and_vtune(setting, monkeypatch):
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, bend=-150e6, offset=6.6e6))
    code, vtune = tank.hold(setting, 5.0e9)
    assert code == 7
    assert 0.36 <= vtune <= 0.84
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) - 150e6 * (vtune - 0.6) ** 2 == pytest.approx(5.0e9, abs=2e6)

    # two lumped probes and one lumped curve, then the real runs
    assert calls[0] == ("lumped", [(4, 0.6), (11, 0.6)])
    assert calls[1] == ("lumped", [(7, 0.36), (7, 0.6), (7, 0.84)])
    assert [loads for loads, _ in calls[2:]] == ["real", "real"]


def test_hold_with_the_usual_lumped_offset_runs_once(setting, monkeypatch):
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, bend=-150e6, offset=2.2e6))
    code, vtune = tank.hold(setting, 5.0e9)
    assert [loads for loads, _ in calls] == ["lumped", "lumped", "real"]
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) - 150e6 * (vtune - 0.6) ** 2 == pytest.approx(5.0e9, abs=2e6)


def test_hold_with_spread_in_the_readings(setting, monkeypatch):
    # every reading off by 1.5 MHz with alternating sign, which turned the slope of a short secant step negative
    band = fake_band([], bend=-150e6, offset=1.3e6)
    readings = iter(range(100))

    def jittery(setting, pairs, **options):
        return [Point(point.code, point.vtune, point.f_hz + 1.5e6 * (-1) ** next(readings), 0.5, 90.0)
                for point in band(setting, pairs, **options)]

    monkeypatch.setattr(tank, "points", jittery)
    code, vtune = tank.hold(setting, 5.0e9)
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) - 150e6 * (vtune - 0.6) ** 2 == pytest.approx(5.0e9, abs=3.5e6)


def test_hold_at_the_top_of_the_bank(setting, monkeypatch):
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, offset=-3e6))
    code, vtune = tank.hold(setting, 5.25e9)
    assert code == 0
    assert 5.21e9 + 180e6 * (vtune - 0.6) == pytest.approx(5.25e9, abs=2e6)


def test_hold_lumped_uses_no_real_run(setting, monkeypatch):
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, offset=6.6e6))
    code, vtune = tank.hold(setting, 5.0e9, loads="lumped")
    assert all(loads == "lumped" for loads, _ in calls)
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) + 6.6e6 == pytest.approx(5.0e9, abs=2e6)


def test_hold_fails_outside_the_band(setting, monkeypatch):
    monkeypatch.setattr(tank, "points", fake_band([]))
    with pytest.raises(TankError, match="no bank code holds 5.4000 GHz"):
        tank.hold(setting, 5.4e9)


def test_hold_refuses_a_flat_curve(setting, monkeypatch):
    # the rise over each fifth of VDD is 1.2 MHz, inside the reading's spread
    monkeypatch.setattr(tank, "points", fake_band([], kvco=5e6))
    with pytest.raises(TankError, match="within 5 times the reading's spread"):
        tank.hold(setting, 5.0e9)


def test_hold_moves_to_the_next_code(setting, monkeypatch):
    # the real loads read 60 MHz below the lumped ones, out of reach of code 9 inside the window
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, offset=60e6))
    code, vtune = tank.hold(setting, 5.0e9)
    assert code == 8
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) == pytest.approx(5.0e9, abs=2e6)
    assert calls[1] == ("lumped", [(9, 0.36), (9, 0.6), (9, 0.84)])
    assert ("lumped", [(8, 0.36), (8, 0.6), (8, 0.84)]) in calls


def test_hold_never_returns_a_guess(setting, monkeypatch):
    monkeypatch.setattr(tank, "points", fake_band([], offset=200e6))
    with pytest.raises(TankError, match=r"\(code 14: 0\.\d{4} V, -\d+\.\d\d MHz; code 13: .*; code 12: [^;]*\)$"):
        tank.hold(setting, 5.0e9)


def test_hold_refuses_a_bank_that_does_not_fall(setting, monkeypatch):
    monkeypatch.setattr(tank, "points", lambda setting, pairs, **options: [
        Point(code, vtune, 4.9e9 + 30e6 * code, 0.5, 90.0) for code, vtune in pairs])
    with pytest.raises(TankError, match="does not fall as the bank code rises"):
        tank.hold(setting, 5.0e9)


def test_kvco_central_difference(setting, monkeypatch):
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, kvco=150e6))
    assert tank.kvco(setting, 4, [0.36, 0.6]) == pytest.approx([150e6, 150e6], rel=1e-9)
    assert calls == [("real", [(4, 0.35), (4, 0.37), (4, 0.59), (4, 0.61)])]
    monkeypatch.setattr(tank, "points", fake_band([], kvco=-150e6))
    with pytest.raises(TankError, match="not positive"):
        tank.kvco(setting, 4, [0.6])


def test_one_lumped_point(setting):
    point, = tank.points(setting, [(7, 0.6)], loads="lumped")
    assert 4.5e9 < point.f_hz < 5.5e9
    assert 0.2 < point.amplitude_v < 0.9
    assert 80.0 < point.iq_deg < 100.0


def test_hold_from_a_start_point_runs_only_the_refine(setting, monkeypatch):
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, bend=-150e6, offset=6.6e6))
    code, vtune = tank.hold(setting, 5.0e9, start=(7, 0.6, 1 / 180e6))
    assert code == 7
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) - 150e6 * (vtune - 0.6) ** 2 == pytest.approx(5.0e9, abs=2e6)
    assert calls and all(loads == "real" and len(pairs) == 1 for loads, pairs in calls)
    assert len(calls) <= 3


def test_hold_from_a_start_point_that_misses_searches_the_bank(setting, monkeypatch):
    # code 2 cannot reach 5 GHz inside the window, so the whole search runs and finds code 7
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, bend=-150e6, offset=6.6e6))
    code, vtune = tank.hold(setting, 5.0e9, start=(2, 0.6, 1 / 180e6))
    assert code == 7
    assert ("lumped", [(4, 0.6), (11, 0.6)]) in calls
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) - 150e6 * (vtune - 0.6) ** 2 == pytest.approx(5.0e9, abs=2e6)


def start_past_the_step(setting, monkeypatch, band, start, frequency):
    # The start's real run goes through the tank deck's own reading, with ngspice replaced by waves at
    # frequency sampled at the deck's step. Every other run is the fake band's.
    step = 1 / (tank.F_HIGHEST * 100)
    monkeypatch.setattr(spice, "run", lambda setting, deck, name: 0.0)
    monkeypatch.setattr(spice, "all_vectors", lambda setting, name: [tank_waves(frequency=frequency, step=step)])

    def run(setting, pairs, loads="real", steps_per_cycle=100, name="", **options):
        if loads == "real" and list(pairs) == [start]:
            return tank._run_points(setting, list(pairs), 0.01, loads, steps_per_cycle, name)
        return band(setting, pairs, loads=loads, steps_per_cycle=steps_per_cycle, name=name, **options)
    return run


def test_hold_from_a_start_past_the_step_searches_the_bank(setting, monkeypatch, capsys):
    # the start's run reads 5.5441 GHz, which the step of the tank deck cannot sample 100 times a cycle
    calls = []
    band = fake_band(calls, bend=-150e6, offset=6.6e6)
    monkeypatch.setattr(tank, "points", start_past_the_step(setting, monkeypatch, band, (9, 0.6505), 5.5441e9))
    code, vtune = tank.hold(setting, 5.0e9, start=(9, 0.6505, 1 / 155.9e6))
    assert code == 7
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) - 150e6 * (vtune - 0.6) ** 2 == pytest.approx(5.0e9, abs=2e6)
    assert calls[0] == ("lumped", [(4, 0.6), (11, 0.6)])
    notes = capsys.readouterr().err
    assert "start at code 9, 0.6505 V" in notes and "5.5441 GHz gives fewer than 100 steps a cycle" in notes
    assert "searching the whole bank" in notes


def test_hold_from_a_start_that_does_not_settle_searches_the_bank(setting, monkeypatch):
    calls = []
    band = fake_band(calls, bend=-150e6, offset=6.6e6)

    def run(setting, pairs, loads="real", **options):
        if loads == "real" and list(pairs) == [(9, 0.6505)]:
            return [read(tank_waves(drift=0.3e9))]
        return band(setting, pairs, loads=loads, **options)

    monkeypatch.setattr(tank, "points", run)
    code, vtune = tank.hold(setting, 5.0e9, start=(9, 0.6505, 1 / 155.9e6))
    assert code == 7
    assert ("lumped", [(4, 0.6), (11, 0.6)]) in calls


def test_hold_from_a_start_that_stays_off_the_target_searches_the_bank(setting, monkeypatch):
    # a slope guess five times too small moves Vtune a fifth of the way each run, so three runs stay off
    calls = []
    monkeypatch.setattr(tank, "points", fake_band(calls, offset=6.6e6))
    code, vtune = tank.hold(setting, 5.0e9, start=(7, 0.5, 1 / 900e6))
    assert [loads for loads, _ in calls[:3]] == ["real", "real", "real"]
    assert calls[3] == ("lumped", [(4, 0.6), (11, 0.6)])
    assert code == 7
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) == pytest.approx(5.0e9, abs=2e6)


def test_hold_names_the_missed_start_when_the_search_fails(setting, monkeypatch):
    band = fake_band([], offset=200e6)
    monkeypatch.setattr(tank, "points", start_past_the_step(setting, monkeypatch, band, (9, 0.6505), 5.5441e9))
    with pytest.raises(TankError, match=r"\(start at code 9, 0\.6505 V: .*fewer than 100 steps a cycle; code 14: "):
        tank.hold(setting, 5.0e9, start=(9, 0.6505, 1 / 155.9e6))


def test_start_point_reads_the_row_of_the_corner(setting, tmp_path):
    table = tmp_path / "start.csv"
    table.write_text("# generated\ncorner,loads,code,vtune_v,kvco_mhz_per_v\n"
                     "slow,real,11,0.5500,140.0\ntt,lumped,8,0.5744,160.0\ntt,real,9,0.6169,200.0\n")
    code, vtune, volts_per_hz = tank.start_point(setting, "real", table)
    assert (code, vtune) == (9, 0.6169)
    assert volts_per_hz == pytest.approx(1 / 200e6)
    assert tank.start_point(setting, "lumped", table)[:2] == (8, 0.5744)
    assert tank.start_point(setting, "fixed", table) is None
    assert tank.start_point(setting, "real", tmp_path / "missing.csv") is None


def test_start_point_refuses_a_garbled_row(setting, tmp_path):
    table = tmp_path / "start.csv"
    table.write_text("corner,loads,code,vtune_v,kvco_mhz_per_v\ntt,real,9,0.6169\n")
    with pytest.raises(TankError, match="cannot read"):
        tank.start_point(setting, "real", table)
    table.write_text("corner,loads,code,vtune_v,kvco_mhz_per_v\ntt,real,9,0.6169,0\n")
    with pytest.raises(TankError, match="cannot read"):
        tank.start_point(setting, "real", table)


def test_lumped_points_remember_their_swing_unless_told(setting, monkeypatch):
    monkeypatch.setattr(tank, "_amplitude_memo", {})
    monkeypatch.setattr(tank, "_capacitance_fit", lambda setting, name: ([0.0, 50e-15], [0.0, 50e-15]))
    monkeypatch.setattr(tank, "_run_points", lambda setting, pairs, *args, **kwargs:
                        [Point(code, vtune, 5.0e9, 0.61, 90.0) for code, vtune in pairs])
    tank.points(setting, [(9, 0.6)], loads="lumped", remember=False)
    assert tank._amplitude_memo == {}
    tank.points(setting, [(9, 0.6)], loads="lumped")
    assert list(tank._amplitude_memo.values()) == [0.61]


def test_points_run_again_at_twice_the_steps_after_a_stalled_start(setting, monkeypatch):
    decks = []

    def stalled(at, deck, name):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SpiceError(f"ngspice run {name} failed (Timestep too small); see {name}.err")
        raise spice.SpiceError("second run stops the test")

    monkeypatch.setattr(tank.spice, "run", stalled)
    with pytest.raises(spice.SpiceError, match="second run"):
        tank.points(setting, [(4, 0.6)], steps_per_cycle=50)
    steps = [float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[1]) for deck in decks]
    assert steps[0] == pytest.approx(2 * steps[1])


def test_points_raise_other_failures_at_once(setting, monkeypatch):
    decks = []

    def failed(at, deck, name):
        decks.append(deck)
        raise spice.SpiceError(f"ngspice run {name} failed (singular matrix); see {name}.err")

    monkeypatch.setattr(tank.spice, "run", failed)
    with pytest.raises(spice.SpiceError, match="singular"):
        tank.points(setting, [(4, 0.6)], steps_per_cycle=50)
    assert len(decks) == 1


def test_start_pair_reads_kvco_and_error_from_the_pair(monkeypatch):
    calls = []

    def points(setting, pairs, name="tank_points", **_):
        calls.append((pairs, name))
        return [Point(code, vtune, 5.001e9 + 150e6 * (vtune - 0.7), 0.5, 90.0) for code, vtune in pairs]

    monkeypatch.setattr(tank, "points", points)
    setting = type("Setting", (), {"vdd": 1.2})()
    code, vtune, kvco, error = tank.start_pair(setting, (9, 0.7, 1 / 150e6), 5e9)
    assert (code, vtune) == (9, 0.7)
    assert kvco == pytest.approx(150e6, rel=1e-9)
    assert error == pytest.approx(1e6, rel=1e-6)
    assert calls == [([(9, pytest.approx(0.69)), (9, pytest.approx(0.71))], "tank_kvco")]


def test_start_pair_runs_nothing_outside_the_bank_or_window(monkeypatch):
    monkeypatch.setattr(tank, "points", lambda *args, **kwargs: pytest.fail("no run expected"))
    setting = type("Setting", (), {"vdd": 1.2})()
    assert tank.start_pair(setting, None, 5e9) is None
    assert tank.start_pair(setting, (16, 0.6, 1e-8), 5e9) is None
    assert tank.start_pair(setting, (9, 0.9, 1e-8), 5e9) is None
