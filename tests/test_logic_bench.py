import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches/logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError


def test_case_line_counts():
    text = "figure: lock at 57.20 us\ncase drift: fail (69 checks, 2 failed, 182.8 us)\n"
    assert logic_bench.parse_case(text, "drift") == (False, 69, 2)
    assert logic_bench.parse_case("case reset: pass (3 checks, 0 failed, 62.4 us)", "reset") == (True, 3, 0)


@pytest.mark.parametrize("text", [
    "",
    "case drift: pass (69 checks, 0 failed",
    "case drift: pass (69 checks, 2 failed, 1.0 us)",
    "case drift: fail (69 checks, 0 failed, 1.0 us)",
    "case drift: pass (0 checks, 0 failed, 1.0 us)",
    "case drift: pass (3 checks, 0 failed, 1.0 us)\ncase drift: pass (3 checks, 0 failed, 1.0 us)",
    "case reset: pass (3 checks, 0 failed, 1.0 us)",
])
def test_case_line_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.parse_case(text, "drift")


def test_unknown_outputs():
    assert logic_bench.parse_unknown("x\nunknown_outputs = 3\n") == 3
    with pytest.raises(BenchError):
        logic_bench.parse_unknown("unknown_outputs = \n")
    with pytest.raises(BenchError):
        logic_bench.parse_unknown("unknown_outputs = 0\nunknown_outputs = 2\n")


def test_lint_counts_warnings_and_errors():
    text = ("%Warning-UNUSEDSIGNAL: rtl/a.sv:3:5: Signal is not used: 'x'\n"
            "%Error: rtl/a.sv:9:1: syntax error\n"
            "%Error: Exiting due to 2 warning(s)\n")
    assert logic_bench.lint_messages(text, 1) == 2
    assert logic_bench.lint_messages("- V e r i l a t i o n   R e p o r t\n", 0) == 0
    with pytest.raises(BenchError):
        logic_bench.lint_messages("Segmentation fault\n", 139)


def test_synthesis_errors_and_crash():
    clean = "Found and reported 0 problems.\n      1064 cells\n"
    assert logic_bench.synthesis_errors(clean, 0) == 0
    assert logic_bench.synthesis_errors("Found and reported 2 problems.\n", 0) == 2
    assert logic_bench.synthesis_errors("ERROR: Module `nokit_buf' not found\n", 1) == 1
    with pytest.raises(BenchError):
        logic_bench.synthesis_errors("terminate called\n", 134)
    with pytest.raises(BenchError):
        logic_bench.synthesis_errors("", 0)
    assert logic_bench.synthesis_cells("   12 cells\n stat\n   1064 cells\n") == 1064


table_spec = importlib.util.spec_from_file_location(
    "plant_table", Path(__file__).resolve().parent / "cases/plant_table.py")
plant_table = importlib.util.module_from_spec(table_spec)
table_spec.loader.exec_module(plant_table)


def write_tuning(path, rows):
    lines = [" point bank_code vtune_frac f_ghz"]
    lines += [f" {i:e} {code:e} {fraction:e} {f:e}" for i, (code, fraction, f) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def tuning_rows():
    return [(code, fraction, 5.2 - 0.03 * code + 0.2 * (fraction - 0.5))
            for code in range(16) for fraction in (0.3, 0.5, 0.7)]


def test_plant_table_words(tmp_path):
    write_tuning(tmp_path / "tuning.txt", tuning_rows())
    table = plant_table.read_tuning(tmp_path / "tuning.txt")
    assert table[(0, 2)] == pytest.approx(5.24)
    assert table[(15, 0)] == pytest.approx(4.71)
    words = [w for w in plant_table.mem_text(table, "run", "fast", 1.26, -40).splitlines() if not w.startswith("//")]
    assert len(words) == 50
    assert int(words[2], 16) == 5240000
    assert int(words[45], 16) == 4710000
    assert int(words[48], 16) == 1260
    assert int(words[49], 16) - (1 << 24) == -40


@pytest.mark.parametrize("change", ["missing", "fraction", "frequency", "columns"])
def test_plant_table_garbled(tmp_path, change):
    rows = tuning_rows()
    path = tmp_path / "tuning.txt"
    if change == "missing":
        write_tuning(path, rows[:-1])
    elif change == "fraction":
        write_tuning(path, rows[:3] + [(3, 3.0, 3.0)] + rows[4:])
    elif change == "frequency":
        write_tuning(path, rows[:5] + [(1, 0.7, 0.0)] + rows[6:])
    else:
        write_tuning(path, rows)
        path.write_text(path.read_text().replace(" 4.950000e+00", ""))
    with pytest.raises(plant_table.TableError):
        plant_table.read_tuning(path)


def test_plant_table_no_file(tmp_path):
    with pytest.raises(plant_table.TableError):
        plant_table.read_tuning(tmp_path / "none.txt")


def test_corner_supply_and_temperature(tmp_path):
    assert plant_table.read_corner("slow") == (1.14, 125.0)
    assert plant_table.read_corner("fast") == (1.26, -40.0)
    with pytest.raises(plant_table.TableError):
        plant_table.read_corner("ff")
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(plant_table.TableError):
        plant_table.read_corner("tt", path)


@pytest.mark.parametrize("corner", logic_bench.CORNERS)
def test_committed_table_matches_its_corner(corner):
    lines = logic_bench.TABLES[corner].read_text().splitlines()
    header = [line for line in lines if line.startswith("//")]
    words = [int(line, 16) for line in lines if line and not line.startswith("//")]
    assert header[0] == "// generated by tests/cases/plant_table.py, do not edit"
    assert header[1].startswith("// source: ") and f"/qvco/{corner}/tuning.txt" in header[1]
    vdd, temp = plant_table.read_corner(corner)
    assert len(words) == 50
    assert words[48] == round(vdd * 1000)
    assert (words[49] - (1 << 24) if words[49] & 0x800000 else words[49]) == temp
    assert all(4.0e6 < word < 6.0e6 for word in words[:48])


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setattr(logic_bench, "TABLES", {"tt": tmp_path / "none.mem"})
    with pytest.raises(BenchError, match="no plant table"):
        logic_bench.main()


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "yosys" else "/bin/true")
    with pytest.raises(BenchError, match="yosys"):
        logic_bench.main()


loop_spec = importlib.util.spec_from_file_location(
    "plant_loop", Path(__file__).resolve().parent / "cases/plant_loop.py")
plant_loop = importlib.util.module_from_spec(loop_spec)
loop_spec.loader.exec_module(plant_loop)


def loop_words(text):
    return [int(line, 16) for line in text.splitlines() if line and not line.startswith("//")]


def test_plant_loop_words():
    loops = {"tt": {"r1_ohm": 16.0e3, "c1_f": 20.0e-12, "icp_a": 200.9e-6}}
    words = loop_words(plant_loop.mem_text("tt", loops, "run"))
    assert words == [16000, 20000, 168700, 184700, 200900, 217100]
    words = loop_words(plant_loop.mem_text("slow"))
    assert words[:2] == [17600, 22000]
    assert words[2] < words[3] < words[4] == 203000 < words[5]


@pytest.mark.parametrize("loop", [
    {"r1_ohm": 16.0e3, "c1_f": 20.0e-12},
    {"r1_ohm": 16.0, "c1_f": 20.0e-12, "icp_a": 240e-6},
    {"r1_ohm": 16.0e3, "c1_f": 20.0, "icp_a": 240e-6},
    {"r1_ohm": 16.0e3, "c1_f": 20.0e-12, "icp_a": -240e-6},
])
def test_plant_loop_garbled(loop):
    with pytest.raises(plant_loop.LoopError):
        plant_loop.mem_text("tt", {"tt": loop}, "run")
    with pytest.raises(plant_loop.LoopError):
        plant_loop.mem_text("ff")


@pytest.mark.parametrize("corner", logic_bench.CORNERS)
def test_committed_loop_matches_its_generator(corner):
    assert logic_bench.LOOPS[corner].read_text() == plant_loop.mem_text(corner)


def test_missing_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setattr(logic_bench, "LOOPS", {"tt": tmp_path / "none.mem"})
    with pytest.raises(BenchError, match="no plant table"):
        logic_bench.main()
