import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = ROOT / "tests/cases/extraction/two_fingers.spice"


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
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(garbled), str(schematic(tmp_path)), str(output), "--cell", "cell"]) == 1
    assert "3x" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.schematic_ports(schematic(tmp_path), "nokit_cell")
