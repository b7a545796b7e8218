import pytest

from bohquadsampler.lockrun import LockBenchError, _initial_conditions, options


def test_initial_conditions_map_ports_to_outer_nets():
    args = options(["--ic", "xpll.tank_ip=0.9, xpll.tank_in=1.1,xpll.vtune=0.55"])
    line = _initial_conditions(args, 0.6)
    assert line == ".ic v(vtune)=0.55 v(xpll.xlpf.zero)=0.6 v(xpll.tank_ip)=0.9 v(xpll.tank_in)=1.1"


def test_initial_condition_needs_value():
    with pytest.raises(LockBenchError, match="node=value"):
        _initial_conditions(options(["--ic", "xpll.tank_ip"]), 0.6)


@pytest.mark.parametrize("argv", [["--cycles", "126"], ["--code", "16"], ["--trim", "4"], ["--error-ps", "-5"]])
def test_options_out_of_range(argv):
    with pytest.raises(SystemExit):
        options(argv)
