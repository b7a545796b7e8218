import pytest

from bohquadsampler import runcache, spice
from bohquadsampler.spice import SpiceError

CELLS = "\n".join([
    "* The cells of bench one",
    ".subckt top a b",
    "x1 a n mid",
    "r1 n b 1k",
    ".ends",
    ".subckt mid a b",
    "r2 a b 2k",
    ".ends",
    ".subckt other a b",
    "r3 a b 3k",
    ".ends",
]) + "\n"


def _files(tmp_path, cells=CELLS, header=".temp 27\n"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text(header)
    return tmp_path


def _deck(folder, body="xtop in 0 top"):
    return f"* deck\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n{body}\n.end\n"


def _key(folder, deck=None, environment=None):
    return runcache.key(deck or _deck(folder), folder, folder / "cells.spice", spice.ROOT,
                        environment or {"PATH": spice.os.environ.get("PATH", "")})


def test_reached_keeps_the_cells_that_the_deck_reaches():
    text = runcache.reached(CELLS, ["xtop in 0 top"])
    assert ".subckt top" in text and ".subckt mid" in text
    assert "other" not in text and "bench one" not in text


def test_reached_keeps_lines_outside_subcircuits():
    text = runcache.reached(".param big=2\n" + CELLS, ["xtop in 0 top"])
    assert ".param big=2" in text


def test_key_ignores_cells_out_of_reach_and_comments(tmp_path):
    first = _key(_files(tmp_path / "a"))
    changed = CELLS.replace("r3 a b 3k", "r3 a b 30k").replace("bench one", "bench two")
    assert _key(_files(tmp_path / "b", changed)) == first


def test_key_follows_a_reached_cell(tmp_path):
    first = _key(_files(tmp_path / "a"))
    assert _key(_files(tmp_path / "b", CELLS.replace("r2 a b 2k", "r2 a b 20k"))) != first


def test_key_follows_the_header_and_the_deck(tmp_path):
    first = _key(_files(tmp_path / "a"))
    assert _key(_files(tmp_path / "b", header=".temp 125\n")) != first
    folder = _files(tmp_path / "c")
    assert _key(folder, _deck(folder, "xtop in 0 top\nr9 in 0 1k")) != first


def _with_file(tmp_path, text, body):
    path = tmp_path / "extra.spice"
    path.write_text(text)
    folder = _files(tmp_path / "a")
    deck = _deck(folder, f".include {path}\n{body}")
    return path, folder, deck


def test_key_follows_an_included_project_file(tmp_path):
    extra, folder, deck = _with_file(tmp_path, ".subckt load a\nc1 a 0 1p\n.ends\n", "xtop in 0 top")
    first = _key(folder, deck)
    extra.write_text(".subckt load a\nc1 a 0 2p\n.ends\n")
    assert _key(folder, deck) != first


def test_key_reaches_cells_through_an_included_file(tmp_path):
    frame, folder, deck = _with_file(tmp_path, ".subckt frame a\nxo a 0 other\n.ends\n", "xf in frame")
    first = _key(folder, deck)
    other = _files(tmp_path / "b", CELLS.replace("r3 a b 3k", "r3 a b 30k"))
    assert _key(other, _deck(other, f".include {frame}\nxf in frame")) != first


def test_no_key_for_trnoise(tmp_path):
    folder = _files(tmp_path)
    assert _key(folder, _deck(folder, "vn n 0 trnoise(1m 1n 0 0)")) is None


def _tiny(setting, value="3k"):
    return "\n".join(["* divider", *spice.includes(setting), "vin a 0 1.2", "r1 a b 1k", f"r2 b 0 {value}",
                      ".control", "set num_threads=1", "op", "let vb = v(b)", "echo vb_v = $&vb",
                      "write tiny.raw v(b) v(a)", ".endc", ".end"]) + "\n"


@pytest.fixture
def cached(monkeypatch, tmp_path):
    for key in list(spice.os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    monkeypatch.setenv(runcache.VARIABLE, str(tmp_path / "memo"))
    return tmp_path


def test_second_run_is_served_with_the_same_files(cached):
    first = spice.setting_from_environment("unused", workdir=cached / "one")
    assert spice.run(first, _tiny(first), "tiny") > 0
    assert not (first.workdir / "tiny.cached").exists()

    second = spice.setting_from_environment("unused", workdir=cached / "two")
    assert spice.run(second, _tiny(second), "tiny") == 0
    assert str(first.workdir) in (second.workdir / "tiny.cached").read_text()
    for name in ("tiny.raw", "tiny.log", "tiny.err"):
        assert (second.workdir / name).read_bytes() == (first.workdir / name).read_bytes()
    assert spice.figures(spice.log_text(second, "tiny"))["vb_v"] == pytest.approx(0.9, rel=1e-6)


def test_a_changed_deck_runs_again(cached):
    first = spice.setting_from_environment("unused", workdir=cached / "one")
    spice.run(first, _tiny(first), "tiny")
    second = spice.setting_from_environment("unused", workdir=cached / "two")
    assert spice.run(second, _tiny(second, "1k"), "tiny") > 0
    assert not (second.workdir / "tiny.cached").exists()
    assert spice.figures(spice.log_text(second, "tiny"))["vb_v"] == pytest.approx(0.6, rel=1e-6)


def test_a_failed_run_fails_again_from_the_memo(cached):
    deck = lambda setting: "\n".join(["* missing model", *spice.includes(setting),  # noqa: E731
                                      "xm d d 0 0 nokit_nmos w=1u l=0.13u", "vd d 0 0.6", ".control", "op",
                                      ".endc", ".end"]) + "\n"
    first = spice.setting_from_environment("unused", workdir=cached / "one")
    with pytest.raises(SpiceError, match="ngspice run broken failed"):
        spice.run(first, deck(first), "broken")
    second = spice.setting_from_environment("unused", workdir=cached / "two")
    with pytest.raises(SpiceError, match="ngspice run broken failed"):
        spice.run(second, deck(second), "broken")
    assert (second.workdir / "broken.cached").exists()


def test_same_deck_under_another_name_runs_again(cached):
    first = spice.setting_from_environment("unused", workdir=cached / "one")
    spice.run(first, _tiny(first), "tiny")
    assert spice.run(first, _tiny(first), "tiny_again") > 0
    assert spice.figures(spice.log_text(first, "tiny_again"))["vb_v"] == pytest.approx(0.9, rel=1e-6)


def test_key_follows_a_file_included_beside_its_includer(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/inner.spice").write_text(".subckt inner a\nr1 a 0 1k\n.ends\n")
    (tmp_path / "lib/outer.spice").write_text(".include inner.spice\n")
    folder = _files(tmp_path / "a")
    deck = _deck(folder, f".include {tmp_path / 'lib/outer.spice'}\nxi in inner")
    first = _key(folder, deck)
    (tmp_path / "lib/inner.spice").write_text(".subckt inner a\nr1 a 0 2k\n.ends\n")
    assert _key(folder, deck) != first


def test_key_follows_a_project_model(tmp_path):
    model = tmp_path / "own.osdi"
    model.write_bytes(b"one")
    folder = _files(tmp_path / "a")
    deck = _deck(folder, f"xtop in 0 top\n.control\npre_osdi {model}\n.endc")
    first = _key(folder, deck)
    model.write_bytes(b"two")
    assert _key(folder, deck) != first


def test_reached_skips_cells_named_only_inside_subcircuits_that_nothing_reaches():
    frame = ".subckt frame a\nxo a 0 other\n.ends\n"
    assert ".subckt other" not in runcache.reached(CELLS, ["xtop in 0 top", frame])
    assert ".subckt other" in runcache.reached(CELLS, ["xf in frame", frame])


def _appending(setting):
    return "\n".join(["* appends", *spice.includes(setting), "vin a 0 1.2", "r1 a 0 1k", ".control",
                      "set num_threads=1", "set appendwrite", "op", "write grow.raw v(a)", ".endc", ".end"]) + "\n"


def test_a_deck_that_appends_runs_itself_where_its_file_is_already_there(cached):
    first = spice.setting_from_environment("unused", workdir=cached / "one")
    spice.run(first, _appending(first), "grow")
    assert len(spice.all_vectors(first, "grow")) == 1

    second = spice.setting_from_environment("unused", workdir=cached / "two")
    (second.workdir / "grow.raw").write_bytes((first.workdir / "grow.raw").read_bytes())
    assert spice.run(second, _appending(second), "grow") > 0
    assert not (second.workdir / "grow.cached").exists()
    assert len(spice.all_vectors(second, "grow")) == 2

    third = spice.setting_from_environment("unused", workdir=cached / "three")
    assert spice.run(third, _appending(third), "grow") == 0
    assert len(spice.all_vectors(third, "grow")) == 1
