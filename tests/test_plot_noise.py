import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plot_noise", ROOT / "benches/plot_noise.py")
plot_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_noise)

COLUMNS = ["offset_hz", "vco", "refbuf", "pfd_pump", "dividers", "r1", "open_loop", "total"]


def spectrum(folder, columns=COLUMNS, rows=40):
    f = np.logspace(4, np.log10(40e6), rows)
    table = np.column_stack([f] + [1e-12 / (1 + (f / 4e6) ** 2)] * (len(columns) - 1))
    header = "phase noise by source, single sideband in 1/Hz, tt, extracted, jitter 0.1680 ps\n" + " ".join(columns)
    np.savetxt(Path(folder) / "phase_noise.txt", table, fmt="%.6e", header=header)


def test_plot_from_a_spectrum(tmp_path):
    spectrum(tmp_path)
    out = tmp_path / "noise.png"
    assert plot_noise.main([str(tmp_path), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_spectrum_without_a_source(tmp_path):
    spectrum(tmp_path, [column for column in COLUMNS if column != "r1"])
    with pytest.raises(plot_noise.PlotError):
        plot_noise.read(tmp_path / "phase_noise.txt")


def test_spectrum_missing(tmp_path):
    with pytest.raises(OSError):
        plot_noise.read(tmp_path / "phase_noise.txt")
