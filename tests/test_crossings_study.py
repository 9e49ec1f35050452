# ============================================================================
# test_crossings_study.py    corner-crossing study configuration and tables
# ============================================================================

import importlib.util
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
STUDY  = ROOT / "studies" / "crossings"
CONFIG = STUDY / "ptat_bias-crossings.toml"
LIMITS = ROOT / "signoff" / "ptat_bias.limits.toml"

_SPEC = importlib.util.spec_from_file_location("gather", STUDY / "gather.py")
gather = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(gather)

CROSSINGS = {
    "ss_high": ("ss", "high", "high"),
    "ss_low":  ("ss", "low", "low"),
    "ff_high": ("ff", "high", "high"),
    "ff_low":  ("ff", "low", "low"),
    "sf":      ("sf", None, None),
    "fs":      ("fs", None, None),
}

TOY_CONFIG = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.62
temp    = 125

[[spec]]
name   = "window"
figure = "bench.window"
min    = 0.9
max    = 1.1
unit   = "uA"

[[spec]]
name   = "ceiling"
figure = "bench.ceiling"
max    = 20

[[spec]]
name   = "floor"
figure = "bench.floor"
min    = 90

[[spec]]
name    = "free"
figure  = "bench.free"
stretch = true

[[spec]]
name   = "area"
figure = "cell.area_um2"
max    = 100
"""

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def toy(tmp_path):
    path = tmp_path / "toy.toml"
    path.write_text(TOY_CONFIG)
    return gather.read_config(path, tmp_path)


def _values(corner, *numbers, name="window", where=""):
    return [gather.Value(name, corner, where, number) for number in numbers]


# ----------------------------------------------------------------------------
# The study configuration
# ----------------------------------------------------------------------------
def test_study_configuration_is_valid():
    done = subprocess.run(["signoff", "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "valid" in done.stdout


def test_study_adds_the_crossings_to_the_locked_rows():
    study = tomllib.loads(CONFIG.read_text())
    assert study["name"] == "ptat_bias-crossings"
    found = {corner["name"]: (corner["process"], corner.get("res"), corner.get("cap"))
             for corner in study["corner"]}
    assert found == CROSSINGS
    assert all((corner["vdd"], corner["temp"]) == (1.8, 27) for corner in study["corner"])

    corners, rows = gather.read_config(CONFIG)
    assert list(corners) == ["tt", "ss", "ff", *CROSSINGS]
    locked = [spec["name"] for spec in tomllib.loads(LIMITS.read_text())["spec"]]
    assert set(locked) <= set(rows)


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("numbers", [(1.05, 0.92), (0.92, 1.05)])
def test_window_takes_the_value_nearer_a_limit(toy, numbers):
    _, rows = toy
    (found,) = gather.worst(rows["window"], _values("tt", *numbers))
    assert found.value == 0.92


@pytest.mark.parametrize("numbers", [(12.0, 19.0), (19.0, 12.0)])
def test_ceiling_takes_the_greatest(toy, numbers):
    _, rows = toy
    (found,) = gather.worst(rows["ceiling"], _values("tt", *numbers, name="ceiling"))
    assert found.value == 19.0


@pytest.mark.parametrize("numbers", [(95.0, 99.0), (99.0, 95.0)])
def test_floor_takes_the_least(toy, numbers):
    _, rows = toy
    (found,) = gather.worst(rows["floor"], _values("tt", *numbers, name="floor"))
    assert found.value == 95.0


@pytest.mark.parametrize("numbers", [(3.0, 7.0, 5.0), (7.0, 5.0, 3.0)])
def test_row_without_limit_gives_its_range(toy, numbers):
    _, rows = toy
    least, greatest = gather.worst(rows["free"], _values("tt", *numbers, name="free"))
    assert (least.value, greatest.value) == (3.0, 7.0)
    assert gather.status(rows["free"], (least, greatest)) == "measured"


@pytest.mark.parametrize("name, number, state", [
    ("window", 1.1, "met"), ("window", 1.1001, "missed"),
    ("window", 0.9, "met"), ("window", 0.8999, "missed"),
    ("ceiling", 20.0, "met"), ("ceiling", 20.001, "missed"),
    ("floor", 90.0, "met"), ("floor", 89.999, "missed"),
])
def test_value_just_past_a_limit_is_missed(toy, name, number, state):
    _, rows = toy
    found = gather.worst(rows[name], _values("tt", number, name=name))
    assert gather.status(rows[name], found) == state
    assert gather.cell(rows[name], found).endswith("(missed)") == (state == "missed")


def test_row_without_values_fails(toy):
    _, rows = toy
    with pytest.raises(gather.GatherError, match="no value"):
        gather.worst(rows["window"], [])


def test_point_takes_the_corner_where_the_run_gives_none(toy):
    corners, _ = toy
    assert gather.point(gather.Value("window", "hot", "", 1.0), corners) == "125 C, 1.62 V"
    assert gather.point(gather.Value("window", "hot", "temp=-40", 1.0), corners) == "-40 C, 1.62 V"


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def test_values_are_read_with_their_corner_and_point(toy, tmp_path):
    corners, rows = toy
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'window,"hot temp=-40, 3sigma of 30 samples",1.02,uA,layout\n'
                    "area,the bounding box of toy,90,um2,layout\n")
    first, second = gather.read_values(path, corners, rows)
    assert (first.corner, first.point, first.value) == ("hot", "temp=-40", 1.02)
    assert (second.row, second.corner, second.value) == ("area", "", 90.0)


@pytest.mark.parametrize("text, message", [
    ("", "first line is not"),
    ("row,where,value\nwindow,tt,1.0\n", "first line is not"),
    (HEADER, "no value"),
    (HEADER + "window,tt,1.0,uA\n", "line 2 cannot be read"),
    (HEADER + "window,tt,one,uA,layout\n", "not a number"),
    (HEADER + "window,tt,nan,uA,layout\n", "is nan"),
    (HEADER + "nothing,tt,1.0,uA,layout\n", "no row nothing"),
    (HEADER + "window,nokit temp=27,1.0,uA,layout\n", "names no corner"),
    (HEADER + "window,,1.0,uA,layout\n", "names no corner"),
])
def test_garbled_values_fail(toy, tmp_path, text, message):
    corners, rows = toy
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(gather.GatherError, match=message):
        gather.read_values(path, corners, rows)


def test_missing_values_file_fails(toy, tmp_path):
    corners, rows = toy
    with pytest.raises(gather.GatherError):
        gather.read_values(tmp_path / "values.csv", corners, rows)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def test_included_files_add_up(tmp_path):
    (tmp_path / "toy.toml").write_text(TOY_CONFIG)
    (tmp_path / "study.toml").write_text('include = "toy.toml"\n'
                                         '[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.8\ntemp = -40\n')
    corners, rows = gather.read_config(tmp_path / "study.toml", tmp_path)
    assert list(corners) == ["tt", "hot", "cold"]
    assert "window" in rows


@pytest.mark.parametrize("text, message", [
    ('include = "self.toml"\n', "includes itself"),
    ('include = "nofile.toml"\n', "nofile"),
    ("[[corner]\n", "self.toml"),
    ("kind = 'analog'\n", "no corner"),
    ('[[corner]]\nname = "tt"\nvdd = 1.8\n', "lacks its temp"),
    ('[[corner]]\nname = "tt"\nvdd = 1.8\ntemp = 27\n[[spec]]\nname = "x"\n', "lacks its figure"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    (tmp_path / "self.toml").write_text(text)
    with pytest.raises(gather.GatherError, match=message):
        gather.read_config(tmp_path / "self.toml", tmp_path)


def test_row_given_twice_fails(tmp_path):
    (tmp_path / "toy.toml").write_text(TOY_CONFIG)
    (tmp_path / "twice.toml").write_text('include = "toy.toml"\n[[spec]]\nname = "floor"\nfigure = "bench.x"\n')
    with pytest.raises(gather.GatherError, match="floor"):
        gather.read_config(tmp_path / "twice.toml", tmp_path)


# ----------------------------------------------------------------------------
# Tables and command
# ----------------------------------------------------------------------------
def test_tables_mark_a_missed_corner(toy):
    corners, rows = toy
    values = [*_values("tt", 1.0), *_values("hot", 1.2, where="temp=-40")]
    table = gather.tables(corners, rows, values)
    assert "| window | uA | 0.9 to 1.1 | 1 | 1.2 (missed) |" in table
    points = gather.worst_points(rows, values, corners, ["hot"])
    assert "| window | uA | 0.9 to 1.1 | 1.2 | hot, -40 C, 1.62 V | missed |" in points


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "dvbe_error,tt temp=27,one,%,layout\n")
    assert gather.main([str(path)]) == 1
    assert "gather:" in capsys.readouterr().err


def test_points_table_gives_each_crossing_its_worst_point(toy):
    corners, rows = toy
    values = [*_values("hot", 1.05, where="temp=-40"), *_values("hot", 1.12, where="temp=27"),
              *_values("tt", 0.95)]
    table = gather.points_table(rows, values, corners, ["hot"], ["window"])
    assert "| window | uA | 0.9 to 1.1 | 1.12 (27 C, 1.62 V, missed) |" in table
    with pytest.raises(gather.GatherError, match="no row nothing"):
        gather.points_table(rows, values, corners, ["hot"], ["nothing"])
    with pytest.raises(gather.GatherError, match="no value"):
        gather.points_table(rows, values, corners, ["hot", "cold"], ["window"])
