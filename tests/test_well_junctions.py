import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("well_junctions", ROOT / "layout/well_junctions.py")
well_junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_junctions)

NETLIST = ".subckt cell vdd vss tune\nXM0 tune g tune tune sg13_lv_nmos w=1e-06 l=2.5e-07 ng=1 m=1\n.ends cell\n"


def run(tmp_path, listing, netlist=NETLIST, bias="0.6"):
    wells = tmp_path / "wells.txt"
    wells.write_text(listing)
    source = tmp_path / "merged.spice"
    source.write_text(netlist)
    output = tmp_path / "out.spice"
    status = well_junctions.main([str(wells), str(source), str(output), "--bias", bias])
    return status, output


def test_junctions_go_before_the_end(tmp_path):
    status, output = run(tmp_path, "tune vdd 70.9 34.38\ntune vdd 70.9 34.38\n")
    assert status == 0
    lines = output.read_text().splitlines()
    assert lines[-1] == ".ends cell"
    added = [line for line in lines if line.startswith("Cwell")]
    assert [line.split()[1:3] for line in added] == [["tune", "vdd"], ["tune", "vdd"]]
    # area and edge terms of the kit's isolbox capacitance diode by hand at 0.6 V
    by_hand = 967.2e-18 * 70.9 / 1.8206 ** 0.3436 + 436e-18 * 31.38 / 1.8528 ** 0.3234
    assert float(added[0].split()[3]) == pytest.approx(by_hand, rel=1e-3)


def test_more_bias_less_capacitance():
    low = well_junctions.capacitance(70.9, 34.38, 0.36)
    high = well_junctions.capacitance(70.9, 34.38, 0.84)
    assert high < low


def test_garbled_listing_fails(tmp_path, capsys):
    status, output = run(tmp_path, "tune vdd 70.9\n")
    assert status == 1
    assert "line 1" in capsys.readouterr().err
    assert not output.exists()


def test_empty_listing_fails(tmp_path, capsys):
    status, output = run(tmp_path, "\n")
    assert status == 1
    assert "no well" in capsys.readouterr().err


def test_netlist_without_one_end_fails(tmp_path, capsys):
    status, output = run(tmp_path, "tune vdd 70.9 34.38\n", netlist=NETLIST + NETLIST)
    assert status == 1
    assert ".ends" in capsys.readouterr().err
