# ============================================================================
# test_magic.py    batch runs of Magic that must fail loudly
# ============================================================================

import pytest

from oshprim.layout import magic
from oshprim.layout.magic import Rect


def test_unknown_command_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="script failed"):
        magic.run(["no_such_command 1 2 3"], tmp_path, "broken")


def test_gencell_fault_on_stderr_fails(tmp_path):
    # the kit's generator reports a bad device name on stderr and goes on
    with pytest.raises(magic.MagicError):
        magic.run(["load bad -silent", "box values 0 0 0 0",
                   "magic::gencell sky130::sky130_fd_pr__nokit_device X1"], tmp_path, "bad")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(magic.MagicError, match="start-up file"):
        magic.run(["box values 0 0 0 0"], tmp_path, "nokit")


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.run(["box values 0 0 0 0"], tmp_path, "unset")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run(["box values 0 0 0 0"], tmp_path, "nomagic")


def test_clean_script_runs(tmp_path):
    output = magic.run(["load clean -silent"] + magic.paint(Rect(0, 0, 1, 1), "metal1"), tmp_path, "clean")
    assert magic.DONE in output


def test_empty_rectangle_is_refused():
    with pytest.raises(ValueError, match="empty"):
        Rect(1, 0, 1, 2)
