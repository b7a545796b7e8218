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
    assert line == ".ic v(vtune)=0.55 v(xpll.xlpf.zero)=0.6 v(xpll.xref.x2)=0 v(xpll.tank_ip)=0.9 v(xpll.tank_in)=1.1"


def test_initial_condition_needs_value():
    with pytest.raises(LockBenchError, match="node=value"):
        _initial_conditions(options(["--ic", "xpll.tank_ip"]), 0.6)


@pytest.mark.parametrize("argv", [["--cycles", "126"], ["--code", "16"], ["--trim", "4"], ["--error-ps", "-5"],
                                  ["--hold", "59e-9"], ["--tstep", "4.5e-12"], ["--vtune", "0.6"]])
def test_options_out_of_range(argv):
    with pytest.raises(SystemExit):
        options(argv)


def test_long_step_only_on_the_verilog_a_top():
    assert options(["--top", "spice/pll_settle.spice", "--tstep", "10e-12"]).tstep == 10e-12


def test_transistor_top_takes_50_steps_a_cycle():
    assert options(["--tstep", "4e-12"]).tstep == 4e-12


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


def divide_by_2(time, frequency, phase=0.0):
    wave = 0.2 * np.sin(2 * np.pi * frequency * (time - phase))
    return {"xpll.d2_ip": 0.9 + wave, "xpll.d2_in": 0.9 - wave}


def test_divide_by_2_edges():
    time = np.arange(40e-9, 62e-9, 2e-12)
    near, period = lockrun.divide_by_2_edges(time, divide_by_2(time, 2.5e9, 30e-12), 61.3e-9)
    assert near == pytest.approx(61.23e-9, abs=0.01e-12)
    assert period == pytest.approx(400e-12, abs=0.001e-12)


def test_divide_by_2_edges_fail_without_a_clock():
    time = np.arange(40e-9, 62e-9, 2e-12)
    waves = divide_by_2(time, 2.5e9)
    waves["xpll.d2_ip"] = waves["xpll.d2_in"] + 0.1
    with pytest.raises(LockBenchError, match="divide-by-2"):
        lockrun.divide_by_2_edges(time, waves, 61.3e-9)


def step_wave(time, edges, rise=20e-12):
    # a logic level that toggles at each edge, starting low
    level = np.zeros_like(time)
    for edge in edges:
        level = np.abs(level - np.clip((time - edge) / rise + 0.5, 0, 1) * (time >= edge - rise))
    return VDD * level


def divider_chain(time, frequency, stage=80e-12, output=100e-12):
    # each stage toggles a fixed delay after the rising edges of the one before
    waves = divide_by_2(time, frequency)
    edges = np.arange(np.ceil(time[0] * frequency), time[-1] * frequency) / frequency
    for index in range(1, 5):
        toggles = edges + stage
        waves[f"xpll.xdiv16.q{index}"] = step_wave(time, toggles)
        edges = toggles[::2]
    rising = toggles[1::2] + output
    waves["div_clk"] = step_wave(time, np.sort(np.concatenate([rising, rising + 3.2e-9])))
    return waves, rising


def free_start(args, frequency=2.5e9):
    time = np.arange(40e-9, 70e-9, 0.5e-12)
    waves, div_edges = divider_chain(time, frequency)
    first_div = div_edges[div_edges > args.hold + 3e-9][0]
    start = lockrun.Start(first_div, 260.2e-12, 5e9, 0.6, 100.0)
    return lockrun.align(args, start, time, waves, VDD / 2)


def test_trigger_steps_back_through_the_stages():
    time = np.arange(40e-9, 70e-9, 0.5e-12)
    waves, div_edges = divider_chain(time, 2.5e9)
    first_div = div_edges[div_edges > 65e-9][0]
    found = lockrun.trigger(time, waves, first_div, VDD / 2)
    assert first_div - found == pytest.approx(4 * 80e-12 + 100e-12, abs=0.05e-12)
    assert found * 2.5e9 == pytest.approx(round(found * 2.5e9), abs=1e-4)
    del waves["xpll.xdiv16.q3"]
    with pytest.raises(KeyError):
        lockrun.trigger(time, waves, first_div, VDD / 2)


def test_align_stops_ahead_of_the_release_and_the_fall():
    args = options(["--code", "9", "--vtune", "0.6", "--error-ps", "110"])
    start = free_start(args)
    fall = start.first_div - 110e-12 - start.ref_delay - lockrun.REF_PERIOD / 2 - lockrun.REF_EDGE / 2
    assert start.stop < fall - lockrun.ALIGN_NEAR
    assert start.stop < args.hold - 0.4e-9
    assert start.release == args.hold
    time = np.arange(40e-9, 70e-9, 2e-12)
    with pytest.raises(LockBenchError, match="too soon"):
        lockrun.align(args, lockrun.Start(args.hold + 1.0e-9, 260e-12, 5e9, 0.6, 0.0), time,
                      divide_by_2(time, 2.5e9), VDD / 2)


def test_prediction_follows_the_phase_and_the_period():
    args = options(["--code", "9", "--vtune", "0.6", "--error-ps", "110"])
    start = free_start(args)
    time = np.arange(40e-9, 70e-9, 2e-12)

    # a later divide-by-2 phase moves the first edge later by as much, and an earlier one earlier
    for phase in (10e-12, -10e-12):
        moved = lockrun.predicted_first_div(start, time, divide_by_2(time, 2.5e9, phase))
        assert moved - start.first_div == pytest.approx(phase, abs=0.01e-12)

    # a slower oscillator stretches the divide-by-2 periods up to the trigger, but not the divider's own delay
    slower = 2.5e9 * (1 - 1e-3)
    predicted = lockrun.predicted_first_div(start, time, divide_by_2(time, slower))
    near = lockrun.measure.crossings(time, divide_by_2(time, slower)["xpll.d2_ip"] - 0.9, 0.0, "rise",
                                     start=start.stop - lockrun.ALIGN_NEAR)[0]
    periods = round((start.d2_trigger - start.d2_near) * 2.5e9)
    assert predicted == pytest.approx(near + periods / slower + 420e-12, abs=0.01e-12)


def placement_deck(tmp_path, args, start, frequency, phase):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt refbuf vdd vss ref_in ref_clk en\n.ends\n")
    setting = lockrun.spice.Setting(tmp_path, header, netlist, "tt", VDD, 27.0, "schematic", {})
    plan = {"top": lockrun.ROOT / args.top, "code": 9, "vtune": 0.6}
    ref_first = start.first_div - args.error_ps * 1e-12 - start.ref_delay
    text = lockrun.deck(args, setting, plan, "placed", ref_first, 80e-9, lockrun.placement(args, setting, start))

    # the bench's own reference, enable and control lines around a divide-by-2 stand-in
    sources = [line for line in text.splitlines() if line.split(" ")[0] in ("vref_mean", "vref", "rref", "cref",
                                                                              "vvco_en")]
    control = text[text.index(".control"):]
    shift = -90 - 360 * frequency * phase
    return "\n".join(["* placement", ".subckt stand_in", f"vp d2_ip 0 sin(0.9 0.2 {frequency:.12g} 0 0 {shift:.9g})",
                      f"vn d2_in 0 sin(0.9 -0.2 {frequency:.12g} 0 0 {shift:.9g})", ".ends", "xpll stand_in",
                      f".param vdd={VDD}",
                      "vground vss 0 0", *sources, ".options method=trap", ".tran 2e-12 80e-9 0 2e-12",
                      control.replace("save v(ref_clk) v(div_clk) v(vtune) i(vsupply)", "save")
                      .replace("write placed.raw v(ref_clk) v(div_clk) v(vtune) i(vsupply)", "write placed.raw")])


def test_placement_in_ngspice(tmp_path):
    args = options(["--code", "9", "--vtune", "0.6", "--error-ps", "110"])
    start = free_start(args)
    slower = 2.5e9 * (1 - 660e-6)
    run = SimpleNamespace(workdir=tmp_path, environment=dict(lockrun.spice.os.environ))
    lockrun.spice._ngspice(run, placement_deck(tmp_path, args, start, slower, 40e-12), "placed")
    data = lockrun.read(tmp_path / "placed.raw")
    time = lockrun.vector(data, "time", "placed").real
    waves = {node: lockrun.vector(data, node, "placed").real for node in ("xpll.d2_ip", "xpll.d2_in")}
    first_div = lockrun.predicted_first_div(start, time, waves)

    # the enable and the reference's edge land where the prediction puts them, to a small fraction of a ps
    enable = lockrun.vector(data, "vco_en", "placed").real
    near = lockrun.divide_by_2_edges(time, waves, start.stop)[0]
    release = near + (start.release - start.d2_near) * 2.5e9 / slower
    assert lockrun.measure.crossings(time, enable, VDD / 2, "rise")[0] == pytest.approx(
        release + lockrun.REF_EDGE / 2, abs=0.01e-12)
    source = lockrun.vector(data, "ref_source", "placed").real
    edge = first_div - 110e-12 - start.ref_delay
    assert lockrun.measure.crossings(time, source, VDD / 2, "rise")[0] == pytest.approx(edge, abs=0.01e-12)
    mean = lockrun.vector(data, "ref_base", "placed").real
    assert lockrun.measure.crossings(time, mean, VDD / 4, "fall")[0] == pytest.approx(
        edge - lockrun.REF_PERIOD / 2, abs=0.01e-12)


def test_placement_stops_without_a_divide_by_2_clock(tmp_path):
    args = options(["--code", "9", "--vtune", "0.6", "--error-ps", "110"])
    start = free_start(args)
    run = SimpleNamespace(workdir=tmp_path, environment=dict(lockrun.spice.os.environ))
    text = placement_deck(tmp_path, args, start, 2.5e9, 0.0).replace("sin(0.9 0.2", "sin(0.9 0")
    with pytest.raises(lockrun.SpiceError, match="ngspice run placed failed"):
        lockrun.spice._ngspice(run, text.replace("sin(0.9 -0.2", "sin(0.9 0"), "placed")
    assert "the divide-by-2 output was not found" in (tmp_path / "placed.log").read_text()
    assert not (tmp_path / "placed.raw").exists()


def test_mean_vtune_removes_the_ripple():
    time = np.arange(60e-9, 66e-9, 2e-12)
    vtune = 0.6 + 0.013 * np.sin(2 * np.pi * 10e9 * time + 0.3) + np.where(time > 65e-9, 0.03, 0.0)
    assert lockrun.mean_vtune(time, vtune, 65e-9) == pytest.approx(0.6, abs=0.3e-3)
    with pytest.raises(LockBenchError, match="samples"):
        lockrun.mean_vtune(time[::50], vtune[::50], 65e-9)


def test_correction_takes_both_filter_nodes_to_the_preset():
    args = options(["--correct-preset", "--hold=60e-9"])
    plan = {"correct": lockrun.Correction(150e6, 20e-12, 1.4e-12)}
    text = "\n".join(lockrun.correction(args, plan))
    assert text.startswith(f"stop when time = {60e-9 - lockrun.CORRECT_LEAD:.9e}\nrun\n")
    assert "let hold_target = hold_vtune + (5.000000000e+09 - hold_f) / 1.500000000e+08" in text
    assert "let zero_current = (hold_target - zero_now) * 2.000000e-11 / 9.0000e-10" in text
    assert "let vtune_current = (hold_target - vtune_now) * 1.400000e-12 / 9.0000e-10" in text
    assert "alter @iinj_zero[pwl] = zero_wave" in text and "alter @iinj_vtune[pwl] = vtune_wave" in text

    # the correction's window and charge step end before the placement reads the divide-by-2 edges
    end = 60e-9 - lockrun.CORRECT_LEAD + lockrun.INJECT_RAMP * 2 + lockrun.INJECT_FLAT
    assert end < 60e-9 - 2.5e-9 - lockrun.ALIGN_WINDOW


def test_shifted_start_keeps_the_divider_timing():
    start = lockrun.Start(23.4e-9, 260e-12, 5e9, 0.7, 90.0, release=20e-9, d2_near=19.6e-9, d2_period=0.4e-9,
                          d2_trigger=20.3e-9, stop=19.5e-9)
    moved = lockrun.shifted(start, 40e-9)
    assert moved.first_div == pytest.approx(63.4e-9) and moved.release == pytest.approx(60e-9)
    assert moved.stop - moved.d2_near == pytest.approx(-0.1e-9)
    assert moved.ref_delay == 260e-12 and moved.d2_period == 0.4e-9


def _tank_line(monkeypatch, f_at, start=(9, 0.7, 1 / 150e6), searched=None):
    from bohquadsampler import tank
    runs = []

    def points(setting, pairs, **keywords):
        runs.append(list(pairs))
        return [SimpleNamespace(f_hz=f_at(code, vtune), amplitude_v=0.56) for code, vtune in pairs]

    def hold_point(args, setting):
        if searched is None:
            raise AssertionError("the search ran although the start point held")
        return *searched, "tank.hold"

    monkeypatch.setattr(tank, "points", points)
    monkeypatch.setattr(tank, "start_point", lambda setting, loads: start)
    monkeypatch.setattr(tank, "vtune_capacitance", lambda setting, code, vtunes: [1.2e-12])
    monkeypatch.setattr(lockrun, "hold_point", hold_point)
    return runs


def test_hold_fit_takes_a_start_point_that_holds(monkeypatch):
    runs = _tank_line(monkeypatch, lambda code, vtune: 5.0005e9 + 150e6 * (vtune - 0.7))
    code, vtune, source, fit = lockrun.hold_fit(options([]), SimpleNamespace(vdd=VDD))
    assert (code, vtune, source) == (9, 0.7, "start point")
    assert len(runs) == 1
    assert runs[0] == [(9, pytest.approx(0.68)), (9, pytest.approx(0.72))]
    assert fit.f_center == pytest.approx(5.0005e9)
    assert fit.kvco == pytest.approx(150e6, rel=1e-6)
    assert fit.amplitude == pytest.approx(1.12)


def test_hold_fit_searches_when_the_start_misses(monkeypatch):
    runs = _tank_line(monkeypatch, lambda code, vtune: 5e9 + 150e6 * (vtune - 0.68), searched=(9, 0.68))
    code, vtune, source, fit = lockrun.hold_fit(options([]), SimpleNamespace(vdd=VDD))
    assert (code, vtune, source) == (9, 0.68, "tank.hold")
    assert runs[-1] == [(9, pytest.approx(0.66)), (9, pytest.approx(0.7))]
    assert fit.f_center == pytest.approx(5e9)


def test_hold_fit_fails_where_frequency_falls_with_vtune(monkeypatch):
    _tank_line(monkeypatch, lambda code, vtune: 5e9 - 150e6 * (vtune - 0.7))
    with pytest.raises(LockBenchError, match="falls with Vtune"):
        lockrun.hold_fit(options([]), SimpleNamespace(vdd=VDD))


def test_held_kvco_takes_the_start_from_its_pair(monkeypatch):
    runs = _tank_line(monkeypatch, lambda code, vtune: 5.0015e9 + 150e6 * (vtune - 0.7))
    code, vtune, kvco, source = lockrun.held_kvco(options([]), SimpleNamespace(vdd=VDD))
    assert (code, vtune, source) == (9, 0.7, "start point")
    assert runs == [[(9, pytest.approx(0.69)), (9, pytest.approx(0.71))]]
    assert kvco == pytest.approx(150e6, rel=1e-6)


def test_held_kvco_searches_when_the_start_misses(monkeypatch):
    runs = _tank_line(monkeypatch, lambda code, vtune: 5e9 + 150e6 * (vtune - 0.68), searched=(9, 0.68))
    code, vtune, kvco, source = lockrun.held_kvco(options([]), SimpleNamespace(vdd=VDD))
    assert (code, vtune, source) == (9, 0.68, "tank.hold")
    assert runs[-1] == [(9, pytest.approx(0.67)), (9, pytest.approx(0.69))]
    assert kvco == pytest.approx(150e6, rel=1e-6)


def test_held_kvco_fails_where_frequency_falls_with_vtune(monkeypatch):
    _tank_line(monkeypatch, lambda code, vtune: 5e9 - 150e6 * (vtune - 0.7))
    with pytest.raises(LockBenchError, match="not positive"):
        lockrun.held_kvco(options([]), SimpleNamespace(vdd=VDD))


def test_truncation_factor_reaches_the_deck_only_when_given(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text(".subckt refbuf vdd vss ref_in ref_clk en\n.ends\n")
    setting = lockrun.spice.Setting(tmp_path, header, netlist, "tt", VDD, 27.0, "schematic", {})
    plan = {"top": lockrun.ROOT / "spice/pll_analog.spice", "code": 8, "vtune": 0.6}
    given = lockrun.deck(options(["--trtol", "14"]), setting, plan, "lock", 70e-9, 100e-9)
    assert ".options method=trap klu trtol=14\n" in given
    plain = lockrun.deck(options([]), setting, plan, "lock", 70e-9, 100e-9)
    assert ".options method=trap klu\n" in plain and "trtol" not in plain
    with pytest.raises(SystemExit):
        options(["--trtol", "0"])


def _edges(time, at, rise=20e-12):
    return np.clip((time - at) / rise + 0.5, 0.0, 1.0) * VDD


def test_placed_timing_reads_the_edges_after_the_release():
    time = np.arange(0, 20e-9, 5e-12)
    waves = {"div_clk": _edges(time, 16.25e-9), "ref_clk": _edges(time, 16.1e-9)}
    first_div, ref_delay = lockrun.placed_timing(time, waves, VDD / 2, 14e-9, 15.84e-9, 16.2502e-9)
    assert first_div == pytest.approx(16.25e-9, abs=1e-15)
    assert ref_delay == pytest.approx(260e-12, abs=1e-15)


def test_placed_timing_fails_without_a_divider_edge():
    time = np.arange(0, 20e-9, 5e-12)
    waves = {"div_clk": np.zeros_like(time), "ref_clk": _edges(time, 16.1e-9)}
    with pytest.raises(LockBenchError, match="0 div_clk"):
        lockrun.placed_timing(time, waves, VDD / 2, 14e-9, 15.84e-9, 16.25e-9)


def test_placed_timing_fails_where_the_reference_moves_the_divider():
    time = np.arange(0, 20e-9, 5e-12)
    waves = {"div_clk": _edges(time, 16.253e-9), "ref_clk": _edges(time, 16.1e-9)}
    with pytest.raises(LockBenchError, match="moved by"):
        lockrun.placed_timing(time, waves, VDD / 2, 14e-9, 15.84e-9, 16.25e-9)


def test_fit_steps_give_100_steps_a_cycle_above_the_target():
    from bohquadsampler import tank
    steps = lockrun.fit_steps(5e9)
    assert steps == 92
    assert tank.F_HIGHEST * steps / 5.02e9 >= 100


def test_oscillator_fit_fails_short_of_100_steps_a_cycle(monkeypatch):
    runs = _tank_line(monkeypatch, lambda code, vtune: 5.1e9 + 150e6 * (vtune - 0.7))
    with pytest.raises(LockBenchError, match="fewer than 100 steps"):
        lockrun.oscillator_fit(SimpleNamespace(vdd=VDD), 9, 0.7)
    assert len(runs) == 1
