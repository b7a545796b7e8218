import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)
BenchError = flow_bench.BenchError


def corner(name):
    return flow_bench.parse_corner((CASES / f"timing_{name}.log").read_text())


def test_corner_known_answer():
    assert corner("slow") == {
        "setup": 1.8970,
        "hold": 0.2986,
        "register_input_setup": 7.3860,
        "register_output_setup": 5.2979,
        "register_input_hold": 1.4183,
        "register_output_hold": 1.3026,
    }


def test_violated_slack_keeps_its_sign():
    figures = corner("fast")
    assert figures["hold"] == -0.0420
    assert figures["register_output_hold"] == -0.0420
    assert figures["register_input_hold"] == 0.5627


def test_worst_over_corners_in_both_orders():
    slow, fast = corner("slow"), corner("fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow_bench.worst(corners)
        assert worst["setup"] == 1.8970
        assert worst["hold"] == -0.0420
        assert worst["register_input_setup"] == 5.1468
        assert worst["register_output_hold"] == -0.0420


def test_lowest_slack_of_a_section():
    text = "\n".join(f"== {name}\n{line}" for name, line in [
        ("setup", "worst slack max 2.0000"),
        ("hold", "worst slack min 0.1000"),
        ("register_input_setup", "  3.5000   slack (MET)\n  1.2500   slack (MET)"),
        ("register_output_setup", "  1.2500   slack (MET)\n  3.5000   slack (MET)"),
        ("register_input_hold", "  0.3000   slack (MET)"),
        ("register_output_hold", "  0.4000   slack (MET)"),
        ("end", ""),
    ])
    figures = flow_bench.parse_corner(text)
    assert figures["register_input_setup"] == 1.25
    assert figures["register_output_setup"] == 1.25


@pytest.mark.parametrize("name", ["truncated", "no_paths", "no_section"])
def test_corner_report_missing_or_garbled(name):
    with pytest.raises(BenchError):
        corner(name)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n== end\n",
    "== setup\nworst slack max 1.0\nworst slack max 0.5\n== end\n",
    "== setup\nworst slack max 1.0\n== setup\nworst slack max 1.0\n== end\n",
])
def test_corner_text_garbled(text):
    with pytest.raises(BenchError):
        flow_bench.parse_corner(text)


def test_warning_in_timing_run_fails():
    text = "[WARNING STA-0349] instance 'logic_clk_root' not found.\n" + (CASES / "timing_slow.log").read_text()
    with pytest.raises(BenchError):
        flow_bench.parse_corner(text)


def test_no_corner_timed():
    with pytest.raises(BenchError):
        flow_bench.worst({})


def test_route_violations():
    assert flow_bench.route_violations((CASES / "route.json").read_text()) == 3


@pytest.mark.parametrize("name", ["route_garbled.json", "route_truncated.json", "report.json"])
def test_route_metrics_missing_or_garbled(name):
    with pytest.raises(BenchError):
        flow_bench.route_violations((CASES / name).read_text())


def test_final_metrics():
    text = (CASES / "report.json").read_text()
    assert flow_bench.metric(text, flow_bench.CELL_KEY, "final") == 1446
    assert flow_bench.metric(text, flow_bench.AREA_KEY, "final") == 21829.0
    assert flow_bench.metric(text, flow_bench.POWER_KEY, "final") == 0.000642242


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError):
        flow_bench.read(tmp_path / "6_report.json")
