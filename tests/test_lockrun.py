from types import SimpleNamespace

import numpy as np
import pytest

from bohquadsampler import lockrun
from bohquadsampler.lockrun import LockBenchError, _initial_conditions, options
from bohquadsampler.rawfile import RawFileError

from rawwriter import write_raw

VDD = 1.2
CASES = lockrun.ROOT / "tests/cases"


def test_initial_conditions_map_ports_to_outer_nets():
    args = options(["--ic", "xpll.tank_ip=0.9, xpll.tank_in=1.1,xpll.vtune=0.55"])
    line = _initial_conditions(args, 0.6)
    assert line == ".ic v(vtune)=0.55 v(xpll.xlpf.zero)=0.6 v(xpll.tank_ip)=0.9 v(xpll.tank_in)=1.1"


def test_initial_condition_needs_value():
    with pytest.raises(LockBenchError, match="node=value"):
        _initial_conditions(options(["--ic", "xpll.tank_ip"]), 0.6)


@pytest.mark.parametrize("argv", [["--cycles", "126"], ["--code", "16"], ["--trim", "4"], ["--error-ps", "-5"],
                                  ["--hold", "59e-9"], ["--tstep", "2.5e-12"], ["--vtune", "0.6"]])
def test_options_out_of_range(argv):
    with pytest.raises(SystemExit):
        options(argv)


def test_long_step_only_on_the_verilog_a_top():
    assert options(["--top", "spice/pll_settle.spice", "--tstep", "10e-12"]).tstep == 10e-12


def square(time, edges, width=3.2e-9, rise=50e-12):
    wave = np.zeros_like(time)
    for edge in edges:
        wave = np.maximum(wave, np.clip((time - edge) / rise + 0.5, 0, 1) * np.clip((edge + width - time) / rise + 0.5, 0, 1))
    return VDD * wave


def clocks(errors, period=lockrun.REF_PERIOD, start=20e-9, step=5e-12):
    ref_edges = start + period * np.arange(len(errors))
    time = np.arange(0, ref_edges[-1] + period, step)
    return time, {"ref_clk": square(time, ref_edges), "div_clk": square(time, ref_edges + np.asarray(errors))}


def test_comparisons_are_div_minus_ref():
    errors = [150e-12, 90e-12, 40e-12, -10e-12]
    time, waves = clocks(errors)
    times, found = lockrun.comparisons(SimpleNamespace(cycles=3, error_ps=150.0), time, waves, VDD / 2)
    assert np.allclose(found, errors, atol=1e-12)
    assert np.allclose(np.diff(times), lockrun.REF_PERIOD, atol=1e-12)


def test_comparisons_fail_on_a_misplaced_start():
    time, waves = clocks([40e-12, 30e-12, 20e-12, 10e-12])
    with pytest.raises(LockBenchError, match="placed for"):
        lockrun.comparisons(SimpleNamespace(cycles=3, error_ps=150.0), time, waves, VDD / 2)


def test_comparisons_fail_on_a_missing_divider_edge():
    errors = [150e-12, 90e-12, 40e-12, -10e-12]
    time, waves = clocks(errors)
    edges = 20e-9 + lockrun.REF_PERIOD * np.arange(4) + np.asarray(errors)
    waves["div_clk"] = square(time, np.delete(edges, 2))
    with pytest.raises(Exception, match="div_clk"):
        lockrun.comparisons(SimpleNamespace(cycles=3, error_ps=150.0), time, waves, VDD / 2)


def test_comparisons_fail_on_too_few_cycles():
    time, waves = clocks([150e-12, 90e-12])
    with pytest.raises(LockBenchError, match="ref_clk edges"):
        lockrun.comparisons(SimpleNamespace(cycles=3, error_ps=150.0), time, waves, VDD / 2)


def test_correction_is_signed():
    assert lockrun.correction_pct([150e-12, 100e-12, 60e-12], 2) == pytest.approx(60.0)
    assert lockrun.correction_pct([150e-12, 180e-12, 300e-12], 2) == pytest.approx(-100.0)
    assert lockrun.correction_pct([-150e-12, -100e-12, -60e-12], 2) == pytest.approx(60.0)
    with pytest.raises(LockBenchError):
        lockrun.correction_pct([150e-12, 100e-12], 2)


def test_count_error_takes_the_worst_either_way():
    assert lockrun.count_error([32, 32, 31, 32]) == 1
    assert lockrun.count_error([32, 34, 31]) == 2
    assert lockrun.count_error([31, 34, 32]) == 2
    assert lockrun.count_error([32, 32]) == 0
    with pytest.raises(LockBenchError):
        lockrun.count_error([])


def test_ppm_sign_and_size():
    assert lockrun.ppm(5.0005e9, 5e9) == pytest.approx(100.0)
    assert lockrun.ppm(4.999e9, 5e9) == pytest.approx(-200.0)


def test_tank_frequency():
    time = np.arange(0, 20e-9, 1e-12)
    tank = 0.5 * np.sin(2 * np.pi * 5.01e9 * time)
    waves = {"xpll.tank_ip": tank, "xpll.tank_in": -tank}
    assert lockrun.oscillator_frequency({}, time, waves, 2e-9, 20e-9) == pytest.approx(5.01e9, rel=1e-5)


def test_tank_that_has_not_started_fails():
    time = np.arange(0, 20e-9, 1e-12)
    waves = {"xpll.tank_ip": np.full_like(time, 1.2), "xpll.tank_in": np.full_like(time, 1.2)}
    with pytest.raises(LockBenchError, match="not started"):
        lockrun.oscillator_frequency({}, time, waves, 2e-9, 20e-9)


def test_theta_frequency():
    time = np.linspace(0, 20e-9, 2001)
    waves = {"xpll.theta": 2 * np.pi * -3e6 * time}
    plan = {"theta_f0": 5.002e9}
    assert lockrun.oscillator_frequency(plan, time, waves, 5e-9, 15e-9) == pytest.approx(4.999e9, rel=1e-9)


def test_sharpness_gives_the_edge_time():
    f_center, edge = 5.0e9, 98e-12
    s = lockrun.sharpness(edge, f_center)
    time = np.arange(0, 2 * lockrun.RATIO / f_center, 0.1e-12)
    wave = 0.5 * VDD * (1 + np.tanh(s * np.sin(2 * np.pi * f_center * time / lockrun.RATIO - np.pi / 2)))
    low = lockrun.measure.crossings(time, wave, 0.1 * VDD, "rise")[0]
    high = lockrun.measure.crossings(time, wave, 0.9 * VDD, "rise")[0]
    assert high - low == pytest.approx(edge, rel=0.01)


def test_preceding_edge_delay():
    clock = np.array([0.0, 100e-12, 200e-12, 300e-12])
    out = np.array([130e-12, 240e-12])
    assert np.allclose(lockrun._preceding(clock, out, "q"), [30e-12, 40e-12])
    with pytest.raises(LockBenchError, match="no clock edge"):
        lockrun._preceding(clock, np.array([-5e-12]), "q")


@pytest.mark.parametrize("case", ["empty.raw", "garbled_header.raw", "garbled_values.raw", "missing.raw"])
def test_bad_raw_file_fails(tmp_path, case):
    if (CASES / case).is_file():
        (tmp_path / "lock.raw").write_bytes((CASES / case).read_bytes())
    with pytest.raises(RawFileError):
        lockrun._load(SimpleNamespace(workdir=tmp_path), "lock", 1e-9)


def test_short_raw_file_fails(tmp_path):
    time = np.linspace(0, 5e-9, 11)
    write_raw(tmp_path / "lock.raw", {"time": time, "v(ref_clk)": time * 0, "v(div_clk)": time * 0,
                                      "v(vtune)": time * 0 + 0.6, "i(vsupply)": time * 0})
    with pytest.raises(LockBenchError, match="before"):
        lockrun._load(SimpleNamespace(workdir=tmp_path), "lock", 10e-9)


def test_deck_holds_the_pfd_idle_until_the_first_edge(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt refbuf vdd vss ref_in ref_clk en\n.ends\n")
    setting = lockrun.spice.Setting(tmp_path, header, netlist, "tt", VDD, 27.0, "schematic", {})
    args = options(["--code", "8", "--vtune", "0.6"])
    plan = {"top": lockrun.ROOT / args.top, "code": 8, "vtune": 0.6}
    text = lockrun.deck(args, setting, plan, "lock", 70e-9, 100e-9)
    delay = 70e-9 - lockrun.REF_EDGE / 2
    assert f"vref_mean ref_base 0 pwl(0 {{vdd/2}} {delay - lockrun.REF_PERIOD / 2:.6e}" in text
    assert f"vref ref_source ref_base pulse(0 {{vdd}} {delay:.6e}" in text
    assert "vcp_en cp_en 0 {1*vdd}" in text
    assert "vpreset preset 0 {0*vdd}" in text
    assert f"vvco_en vco_en 0 pwl(0 0 {args.hold:.6e}" in text
    assert "xload_i vdd_load vss i_p i_n serin_load" in text
