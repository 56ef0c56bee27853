import pytest

from conftest import need
from rislay import magic


def test_tcl_error_raises_with_log_tail(tmp_path):
    need("magic")
    script = magic.Tcl("broken")
    script.add("paint nosuchlayer")
    with pytest.raises(magic.MagicError) as failed:
        magic.run(script.text(), tmp_path / "broken", name="broken")
    assert "Unrecognized layer: nosuchlayer" in str(failed.value)
    assert (tmp_path / "broken" / "broken.log").is_file()


def test_missing_output_raises(tmp_path):
    need("magic")
    script = magic.Tcl("empty")
    with pytest.raises(magic.MagicError, match="wrote no other.gds"):
        magic.run(script.text(), tmp_path / "empty", name="empty", expect=["other.gds"])


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="kit set-up"):
        magic.run(magic.Tcl("x").text(), tmp_path / "x")


def test_missing_magic_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run(magic.Tcl("x").text(), tmp_path / "x")


def test_empty_box_is_refused():
    with pytest.raises(ValueError, match="empty metal1 box"):
        magic.Tcl("x").paint("metal1", 0, 0, 0, 10)


def test_tcl_coordinates_are_exact():
    script = magic.Tcl("x")
    script.paint("metal1", 1, 2, 84, 200)
    assert "box values 0.005um 0.01um 0.42um 1um" in script.text()


def test_tcl_error_is_marked(tmp_path):
    need("magic")
    script = magic.Tcl("thrown")
    script.add('error "planted"')
    with pytest.raises(magic.MagicError, match="RISLAY-ERROR: planted"):
        magic.run(script.text(), tmp_path / "thrown", name="thrown")
