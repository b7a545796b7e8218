import re

import pytest

from bohquadsampler import spice
from bohquadsampler.spice import SpiceError


@pytest.fixture
def by_hand(monkeypatch):
    for key in list(spice.os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.option seed=3\n.temp 125\n.param vdd=1.14\n.param coil_q=10\n"
                      f".include \"{spice.ROOT / 'spice/coil_pair.spice'}\"\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qvco_core vdd vss\n.ends\n")
    values = {"HEADER": header, "NETLIST": netlist, "DIR": tmp_path / "run", "CORNER": "slow", "PROCESS": "ss",
              "VDD": "1.14", "TEMP": "125", "SEED": "3", "COIL_Q": "10", "RES": "wcs"}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path


def test_signoff_setting(signoff_files):
    setting = spice.setting_from_environment("unused")
    assert setting.workdir == (signoff_files / "run").resolve()
    assert setting.workdir.is_dir()
    assert (setting.corner, setting.process, setting.vdd, setting.temp, setting.seed) == ("slow", "ss", 1.14, 125.0, 3)
    assert setting.parameters == {"coil_q": 10.0}
    assert setting.kind == "schematic"


def test_signoff_ignores_a_bench_folder(signoff_files):
    setting = spice.setting_from_environment("unused", corner="tt", seed=9, workdir=signoff_files / "bench")
    assert setting.workdir == (signoff_files / "run").resolve()
    assert (setting.corner, setting.seed) == ("slow", 3)
    assert not (signoff_files / "bench").exists()


def test_signoff_extracted(signoff_files):
    (signoff_files / "cells.spice").write_text("* NGSPICE file created from qvco_core.ext - technology: ihp-sg13g2\n")
    assert spice.setting_from_environment("unused").kind == "extracted"


def test_signoff_missing_variable(signoff_files, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST not set"):
        spice.setting_from_environment("unused")


def test_signoff_missing_file(signoff_files):
    (signoff_files / "cells.spice").unlink()
    with pytest.raises(SpiceError, match="does not exist"):
        spice.setting_from_environment("unused")


def test_hand_header(by_hand, tmp_path):
    setting = spice.setting_from_environment("unused", workdir=tmp_path)
    text = setting.header.read_text()
    assert "cornerMOSlv.lib mos_tt\n" in text
    assert ".temp 27\n" in text
    assert ".param vdd=1.2\n" in text and ".param coil_q=11\n" in text
    assert ".option seed=1\n" in text
    assert (setting.vdd, setting.temp, setting.parameters) == (1.2, 27.0, {"coil_q": 11})
    assert ".subckt qvco_core " in setting.netlist.read_text()
    assert (tmp_path / ".spiceinit").is_file()


def test_hand_slow_with_mismatch(by_hand, tmp_path):
    setting = spice.setting_from_environment("unused", corner="slow", seed=4, workdir=tmp_path)
    text = setting.header.read_text()
    assert "mos_ss_mismatch\n" in text and "res_wcs_mismatch\n" in text and "dio_ss\n" in text
    assert ".temp 125\n" in text and ".param vdd=1.14\n" in text and ".option seed=4\n" in text


def test_hand_unknown_corner(by_hand, tmp_path):
    with pytest.raises(SpiceError, match="no corner 'nokit'"):
        spice.setting_from_environment("unused", corner="nokit", workdir=tmp_path)


def test_temperature_override(signoff_files):
    setting = spice.setting_from_environment("unused")
    cold = spice.at_temperature(setting, -40)
    assert cold.temp == -40.0 and cold.header != setting.header
    text = cold.header.read_text()
    assert ".temp -40\n" in text and ".temp 125" not in text and ".param coil_q=10\n" in text
    assert spice.at_temperature(setting, 125) is setting
    assert spice.at_temperature(setting, None) is setting


def test_temperature_override_needs_one_line(signoff_files):
    header = signoff_files / "header.spice"
    header.write_text(header.read_text() + ".temp 27\n")
    setting = spice.setting_from_environment("unused")
    with pytest.raises(SpiceError, match="2 .temp lines"):
        spice.at_temperature(setting, 27)


def test_includes_skip_what_is_loaded(signoff_files):
    setting = spice.setting_from_environment("unused")
    lines = spice.includes(setting)
    assert lines[:2] == [f".include {setting.header}", f".include {setting.netlist}"]
    assert not any("coil_pair" in line for line in lines)
    assert any(line.endswith("/spice/wires.spice") for line in lines)
    assert any(line.endswith("/spice/div16_input_load.spice") for line in lines)
    assert not any(top in line for line in lines for top in ("pll_analog", "pll_behav", "pll_settle"))


def test_includes_with_top(signoff_files):
    lines = spice.includes(spice.setting_from_environment("unused"), "spice/pll_analog.spice")
    assert lines[-1] == f".include {spice.ROOT / 'spice/pll_analog.spice'}"
    inner = re.findall(r"^\.include\s+(\S+)", (spice.ROOT / "spice/pll_analog.spice").read_text(), re.M)
    assert inner
    assert not any(line.endswith("/" + name) for line in lines for name in inner)
    with pytest.raises(SpiceError, match="does not exist"):
        spice.includes(spice.setting_from_environment("unused"), "spice/absent.spice")


def test_figures():
    values = spice.figures("point code=3\nfmin_ghz = 4.714\n  step_max_mhz=3.59e+01\nbad = nan\nid = -2e-6\n")
    assert values == {"fmin_ghz": 4.714, "step_max_mhz": 35.9, "id": -2e-6}
    assert spice.figure(values, "FMIN_GHZ") == 4.714
    with pytest.raises(SpiceError, match="no 'fmax_ghz = value'"):
        spice.figure(values, "fmax_ghz")


def test_run_tiny_deck(by_hand, tmp_path):
    setting = spice.setting_from_environment("unused", workdir=tmp_path)
    deck = "\n".join(["* divider", *spice.includes(setting), "vin a 0 1.2", "r1 a b 1k", "r2 b 0 3k",
                      "xm d d 0 0 sg13_lv_nmos w=1u l=0.13u", "vd d 0 0.6",
                      ".control", "set num_threads=1", "op", "let vb = v(b)", "echo vb_v = $&vb",
                      "write tiny.raw v(b) v(a)", ".endc", ".end"]) + "\n"
    seconds = spice.run(setting, deck, "tiny")
    assert 0 < seconds < 60
    assert spice.figures(spice.log_text(setting, "tiny"))["vb_v"] == pytest.approx(0.9, rel=1e-6)
    assert spice.vectors(setting, "tiny")["v(b)"][0] == pytest.approx(0.9, rel=1e-6)


def test_run_fails_on_error(by_hand, tmp_path):
    setting = spice.setting_from_environment("unused", workdir=tmp_path)
    deck = "\n".join(["* missing model", *spice.includes(setting), "xm d d 0 0 nokit_nmos w=1u l=0.13u",
                      "vd d 0 0.6", ".control", "op", ".endc", ".end"]) + "\n"
    with pytest.raises(SpiceError, match="ngspice run broken failed"):
        spice.run(setting, deck, "broken")
    with pytest.raises(SpiceError, match="no such raw file"):
        spice.vectors(setting, "broken")
