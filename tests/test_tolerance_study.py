# ============================================================================
# test_tolerance_study.py    reltol study of the mismatch bench
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from oshprim.bench import BenchError

_SPEC = importlib.util.spec_from_file_location(
    "compare", Path(__file__).parents[1] / "studies" / "tolerance" / "compare.py")
compare = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(compare)


def _figures(*values):
    return dict(zip(compare.FIGURES, values))


def _runs(reference, other):
    return {compare.REFERENCE: (reference, ""), "1e-3": (other, "")}


@pytest.mark.parametrize("first, second, largest", [
    ((0.5, 0.1, 0.0, 0.0), (0.5, 0.4, 0.0, 0.0), 0.3),
    ((0.5, 0.4, 0.0, 0.0), (0.5, 0.1, 0.0, 0.0), 0.3),
])
def test_largest_difference_takes_the_worst_output_of_any_sample(first, second, largest):
    results = {"a": _runs(_figures(*first), _figures(*second)),
               "b": _runs(_figures(0, 0, 0, 0), _figures(0, 0, 0.1, 0))}
    assert compare.largest_difference(results, "1e-3") == pytest.approx(largest)
    flipped = {"b": results["b"], "a": results["a"]}
    assert compare.largest_difference(flipped, "1e-3") == pytest.approx(largest)


def test_a_void_run_is_left_out_of_the_difference():
    results = {"a": {compare.REFERENCE: (_figures(0, 0, 0, 0), ""), "1e-3": ({}, "source stepping failed")},
               "b": _runs(_figures(0, 0, 0, 0), _figures(0.2, 0, 0, 0))}
    assert compare.largest_difference(results, "1e-3") == pytest.approx(0.2)
    results.pop("b")
    assert compare.largest_difference(results, "1e-3") is None


def test_node_sets_cover_only_the_cell(tmp_path):
    (tmp_path / "rails.txt").write_text("vdd = 1.8\nxdut.pg = 0.9\nxdut.x1.t1 = 0.5\n"
                                        "m.xdut.m1#body = 1e-5\nvsup#branch = -1e-6\n")
    assert compare._node_sets(tmp_path) == ".nodeset v(xdut.pg)=0.9\n.nodeset v(xdut.x1.t1)=0.5\n"


def test_rails_without_a_node_of_the_cell_fail(tmp_path):
    (tmp_path / "rails.txt").write_text("vdd = 1.8\n")
    with pytest.raises(BenchError, match="no node of the cell"):
        compare._node_sets(tmp_path)


def test_deck_needs_one_options_line(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.options reltol=1e-5\n.options gmin=1e-12\n.end\n")
    with pytest.raises(BenchError, match="no single .options line"):
        compare._deck(tmp_path)


@pytest.mark.parametrize("argv", [[], ["signoff", "sim"], ["--", "folder"], ["signoff", "--"]])
def test_usage_is_refused(argv):
    assert compare.main(argv) == 2


def test_folder_without_its_deck_is_refused(tmp_path):
    assert compare.main(["signoff", "sim", "--", str(tmp_path)]) == 1
