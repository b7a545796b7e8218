import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = ROOT / "tests/cases/extraction/two_fingers.spice"
PLACES = CASE.with_suffix(".ext")


def schematic(tmp_path, ports="vdd vss in out tune gate"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell {ports}\n.ends\n")
    return path


def lines(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASE), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 0
    return output.read_text().splitlines()


def test_fingers_merge_into_schematic_devices(tmp_path):
    text = lines(tmp_path)
    assert text[1] == ".subckt cell vdd vss in out tune gate"
    transistors = [line for line in text if line.startswith("XM")]
    assert len(transistors) == 2
    switch = next(line for line in transistors if " in " in line)
    assert switch.split()[1:5] == ["mid", "in", "out", "vss"]
    assert "w=6e-06" in switch and "ng=2" in switch and "rfmode" not in switch
    varactor = next(line for line in transistors if " gate " in line)
    assert "w=8e-06" in varactor and "l=2.5e-07" in varactor and "ng=2" in varactor and "rfmode=1" in varactor


def test_wiring_summed_and_bodies_left_out(tmp_path):
    text = lines(tmp_path)
    wiring = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text if line.startswith("Cw")}
    assert wiring[("out", "vss")] == pytest.approx(11e-15)
    assert wiring[("in", "out")] == pytest.approx(2e-15)
    assert not any("a_100_200" in pair for pair in map(" ".join, wiring))
    assert any(line.startswith("XC") and "cap_cmim" in line for line in text)
    assert any(line.startswith("XR") and "rppd" in line and line.endswith("b=0") for line in text)


def test_missing_port_fails(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    ports = "vdd vss in out tune gate spare"
    assert merge_fingers.main([str(CASE), str(schematic(tmp_path, ports)), str(output), "--cell", "cell"]) == 1
    assert "spare" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_line_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=3u l=0.13u\nX1", "w=3x l=0.13u\nX1"))
    garbled.with_suffix(".ext").write_text(PLACES.read_text())
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(garbled), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 1
    assert "3x" in capsys.readouterr().err


def copy_case(tmp_path, places):
    extraction = tmp_path / "cell_flat.spice"
    extraction.write_text(CASE.read_text())
    extraction.with_suffix(".ext").write_text(places)
    return extraction


def test_fingers_on_two_islands_stay_two_devices(tmp_path):
    # the second switch finger moved 1.5 um off its neighbour: a gap in the diffusion, so a unit of its own
    extraction = copy_case(tmp_path, PLACES.read_text().replace("202 0 203 1", "400 0 401 1"))
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(extraction), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 0
    switches = [line for line in output.read_text().splitlines() if line.startswith("XM") and " in " in line]
    assert len(switches) == 2
    assert all("w=3e-06" in line and "ng=1 " in line for line in switches)


def test_fingers_on_two_rows_stay_two_devices(tmp_path):
    extraction = copy_case(tmp_path, PLACES.read_text().replace("1126 2000 1127 2001", "1000 3000 1001 3001"))
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(extraction), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 0
    varactors = [line for line in output.read_text().splitlines() if line.startswith("XM") and " gate " in line]
    assert len(varactors) == 2


def test_places_that_differ_from_the_netlist_fail(tmp_path, capsys):
    places = "\n".join(line for line in PLACES.read_text().splitlines() if not line.startswith("device msubckt sg13_lv_nmos 202"))
    extraction = copy_case(tmp_path, places)
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(extraction), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 1
    assert "different transistors" in capsys.readouterr().err
    assert not output.exists()


def test_missing_places_fail(tmp_path, capsys):
    extraction = tmp_path / "cell_flat.spice"
    extraction.write_text(CASE.read_text())
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(extraction), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 1
    assert "cell_flat.ext" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.schematic_ports(schematic(tmp_path), "nokit_cell")
