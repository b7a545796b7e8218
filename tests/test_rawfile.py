from pathlib import Path

import numpy as np
import pytest

from bohquadsampler.rawfile import RawFileError, read, vector
from rawwriter import write_raw

CASES = Path(__file__).parent / "cases"


def sample():
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "v(ref_clk)": np.sin(time * 1e9), "V(Div_Clk)": time * 2}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    vectors = sample()
    data = read(write_raw(tmp_path / "run.raw", vectors, binary=binary))
    assert sorted(data) == ["time", "v(div_clk)", "v(ref_clk)"]
    np.testing.assert_allclose(data["time"], vectors["time"], rtol=1e-15)
    np.testing.assert_allclose(data["v(ref_clk)"], vectors["v(ref_clk)"], rtol=1e-15)
    np.testing.assert_allclose(vector(data, "div_clk"), vectors["V(Div_Clk)"], rtol=1e-15)


def test_last_plot_is_default(tmp_path):
    first = write_raw(tmp_path / "a.raw", {"time": [0.0, 1.0], "v(x)": [1.0, 1.0]}, plotname="Operating Point")
    second = write_raw(tmp_path / "b.raw", {"time": [0.0, 1.0], "v(x)": [2.0, 3.0]})
    joined = tmp_path / "joined.raw"
    joined.write_bytes(first.read_bytes() + second.read_bytes())
    assert read(joined)["v(x)"].tolist() == [2.0, 3.0]
    assert read(joined, "operating")["v(x)"].tolist() == [1.0, 1.0]
    with pytest.raises(RawFileError, match="no plot named"):
        read(joined, "ac analysis")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read(tmp_path / "absent.raw")


def test_missing_vector(tmp_path):
    data = read(write_raw(tmp_path / "run.raw", sample()))
    with pytest.raises(RawFileError, match="no vector 'vtune'"):
        vector(data, "vtune")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated(tmp_path, binary):
    path = write_raw(tmp_path / "run.raw", sample(), binary=binary)
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RawFileError, match="cut short"):
        read(path)


@pytest.mark.parametrize("name, message", [
    ("garbled_header.raw", "unreadable header line"),
    ("wrong_count.raw", "bad variable line"),
    ("garbled_values.raw", "unreadable value"),
    ("no_flags.raw", "no 'flags' line"),
    ("empty.raw", "empty"),
])
def test_garbled(name, message):
    with pytest.raises(RawFileError, match=message) as caught:
        read(CASES / name)
    assert name in str(caught.value)
