# ============================================================================
# test_views.py    the views command line
# ============================================================================

from oshprim import views


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert views.main(["--out", str(tmp_path), "nocell"]) == 2
    assert "no cell named nocell" in capsys.readouterr().err


def test_every_cell_is_built(tmp_path):
    assert views.main(["--out", str(tmp_path)]) == 0
    for name in views.CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").is_file()
        assert (tmp_path / "spice" / f"{name}.spice").is_file()


def test_every_primitive_has_a_cell_of_its_name():
    for name in views.PRIMITIVES:
        assert name in views.CELLS
