import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bohquadsampler import lockrun

from rawwriter import write_raw

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2

spec = importlib.util.spec_from_file_location("plot_lock", ROOT / "benches/plot_lock.py")
plot_lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_lock)


def lock_raw(folder, errors, start=30e-9, step=10e-12, width=3.2e-9, rise=50e-12):
    period = lockrun.REF_PERIOD
    ref_edges = start + period * np.arange(len(errors))
    time = np.arange(0, ref_edges[-1] + period, step)

    def square(edges):
        wave = np.zeros_like(time)
        for edge in edges:
            wave = np.maximum(wave, np.clip((time - edge) / rise + 0.5, 0, 1)
                              * np.clip((edge + width - time) / rise + 0.5, 0, 1))
        return VDD * wave

    write_raw(folder / "lock.raw", {"time": time, "v(ref_clk)": square(ref_edges),
                                    "v(div_clk)": square(ref_edges + np.asarray(errors)),
                                    "v(vtune)": 0.63 + 0 * time, "i(vsupply)": -0.02 + 0 * time})


def bench_args(path, cycles):
    path.write_text(f"--top=spice/pll_analog.spice\n--cycles={cycles}\n--error-ps=110\n--correct-preset\n")
    return path


def test_plot_counts_the_cycles_of_the_bench_arguments(tmp_path, capsys):
    errors = 110e-12 * np.exp(-np.arange(13) / 3.0)
    lock_raw(tmp_path, errors)
    out = tmp_path / "lock.png"
    assert plot_lock.main([str(tmp_path), "--bench-args", str(bench_args(tmp_path / "lock.args", 12)),
                           "--out", str(out), "--title", "test"]) == 0
    assert out.stat().st_size > 0
    assert "13 comparisons, start 110.00 ps" in capsys.readouterr().out


def test_plot_refuses_a_run_shorter_than_the_bench_arguments(tmp_path):
    lock_raw(tmp_path, 110e-12 * np.exp(-np.arange(13) / 3.0))
    with pytest.raises(lockrun.LockBenchError, match="ref_clk edges in the run, need 57"):
        plot_lock.main([str(tmp_path), "--bench-args", str(bench_args(tmp_path / "lock.args", 56)),
                        "--out", str(tmp_path / "lock.png")])
