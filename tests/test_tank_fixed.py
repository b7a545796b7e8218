from dataclasses import replace

import pytest

from bohquadsampler import tank
from bohquadsampler.tank import Point, TankError

STANDIN = tank.Standin(nbias_a=234.5e-6, vvar_fraction=0.899)


def deck(setting, couplings=(0.01, -0.01), capacitance=48.4e-15):
    pairs = [(9, 0.68)] * len(couplings)
    return tank._tank_deck(setting, pairs, 0.01, "fixed", 0.9e-12, "deck", capacitance=capacitance,
                           standin=STANDIN, couplings=list(couplings))


def test_fixed_deck_has_the_stand_in_and_no_blocks(setting):
    text = deck(setting)
    for node in ("i_p", "i_n", "q_p", "q_n"):
        assert f" {node} 0 4.840000e-14\n" in text
    assert "inbias vdd nbias_vco 0.0002345\n" in text
    assert "xnbias_diode nbias_vco nbias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 " in text
    assert "vvar_source vvar 0 {0.899*vdd}\n" in text
    assert "xw_qvco " in text
    for block in ("xbias ", "xdiv2_i ", "xdiv16 ", "xbuf_i ", "xserin_q ", "xpump_diode "):
        assert block not in text


def test_fixed_deck_steps_the_coupling(setting):
    text = deck(setting)
    assert "coil_pair k_iq={k_coil}\n" in text and ".param k_coil=0.01\n" in text
    first, second = text.split("* point 1")
    assert "alterparam k_coil = 0.01\n" in first and "alterparam k_coil = -0.01\n" in second
    assert text.count("\nreset\n") == 2


def test_extracted_core_keeps_the_wires_to_its_loads(setting):
    assert "xw_qvco " in deck(replace(setting, kind="extracted"))


def test_one_coupling_per_point(setting):
    with pytest.raises(TankError, match="1 coil couplings for 2 points"):
        tank._tank_deck(setting, [(9, 0.68), (9, 0.68)], 0.01, "fixed", 0.9e-12, "deck", capacitance=48.4e-15,
                        couplings=[0.01])


def test_fixed_loads_refuse_bad_input(setting):
    with pytest.raises(TankError, match="need a capacitance"):
        tank.points(setting, [(9, 0.68)], loads="fixed")
    with pytest.raises(TankError, match="not plausible"):
        deck(setting, capacitance=48.4)
    with pytest.raises(TankError, match="only with fixed loads"):
        tank.points(setting, [(9, 0.68)], loads="real", standin=STANDIN)


def test_real_deck_is_unchanged_by_the_new_keywords(setting):
    text = tank._tank_deck(setting, [(3, 0.36)], 0.01, "real", 1.8e-12, "deck")
    assert "coil_pair k_iq=0.01\n" in text and "k_coil" not in text
    assert "xbias vdd 0 vdd " in text and "xw_qvco " in text and "c_load_ip" not in text


def test_hold_on_fixed_loads(setting, monkeypatch):
    calls = []

    def band(setting, pairs, loads="real", name="", **options):
        calls.append((loads, options.get("capacitance"), options.get("standin")))
        return [Point(code, vtune, 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6), 0.5, 90.0) for code, vtune in pairs]

    monkeypatch.setattr(tank, "points", band)
    code, vtune = tank.hold(setting, 5.0e9, loads="fixed", capacitance=48.4e-15, standin=STANDIN)
    assert 5.21e9 - 30e6 * code + 180e6 * (vtune - 0.6) == pytest.approx(5.0e9, abs=2e6)
    assert calls and all(call == ("fixed", 48.4e-15, STANDIN) for call in calls)
