# ============================================================================
# test_startup_overshoot_study.py    start-up overshoot study script
# ============================================================================

import importlib.util
import types
from pathlib import Path

import klayout.db as db
import pytest

_SPEC = importlib.util.spec_from_file_location(
    "startup_overshoot", Path(__file__).parents[1] / "studies" / "startup_overshoot" / "run.py")
study = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(study)

MET     = "row startup_time, met on the schematic: 6.32401 us (at most 20) at ss temp=-40 vdd=1.62; 18 values from 4.5276 to 6.324"
MISSED  = "row startup_settling, missed on the schematic: 21.5 us (at most 20) at ss temp=-40 vdd=1.62"
SPREAD  = ("row output_spread, measured on the schematic: 0.0254836 (no limit) at tt temp=-40, sigma/mean of 30 samples; "
           "9 values from 0.015468 to 0.026303")
VALUES  = "row,where,value,unit,netlist\nstartup_time,tt temp=27,5.26114,us,schematic\nstartup_time,ss temp=-40,5.75924,us,schematic\n"

NETLIST = """\
.subckt ptat_bias_load VDD DET NB OUTA PC PG
XU0_0 DET NB PC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends ptat_bias_load
.subckt ptat_bias_nmos VSS DET E1 NB OUTA PC PG S2 TAIL
XK0_0 DET NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5
XN0_0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5
XK1_0 DET NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5
XS0_0 PG DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5
XR0_0 PC DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5
.ends ptat_bias_nmos
.subckt ptat_bias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3
XKICK DET VDD mim_tile
.ends ptat_bias
"""
DECK = """\
* start-up deck
.nodeset v(xdut.pg)={vdd - 0.82} v(xdut.nb)=0.46
.options method=gear maxord=2
.control
tran 20n 40u 0 20n uic
.endc
.end
"""

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def _cells():
    return [study.NMOS_PATTERN, study.NMOS_WIDTHS.format(**study.BASE), study.LOAD_WIDTHS.format(**study.BASE)]


def _simulate(monkeypatch, tmp_path, stdout, table=VALUES):
    monkeypatch.setattr(study, "SCRATCH", tmp_path)
    monkeypatch.setattr(study, "run", lambda command, folder, log=None: types.SimpleNamespace(stdout=stdout, returncode=0))
    spec = tmp_path / "baseline" / "states" / "spec"
    spec.mkdir(parents=True)
    if table is not None:
        (spec / "values.csv").write_text(table)
    return study.simulate("baseline", study.STATE_BENCHES, "states")


def _restored(tmp_path, netlist=NETLIST, deck=DECK):
    folder = tmp_path / "baseline" / "states/spec/startup" / study.PEAK_POINT / "restored"
    folder.mkdir(parents=True)
    (folder / "netlist.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck)


def _waveform(monkeypatch, tmp_path, lines, zero_start=False):
    decks = []

    def ngspice(deck, folder):
        decks.append(deck)
        (folder / "wave.txt").write_text("".join(f"{line}\n" for line in lines))
        return "peak_output_pct = 150.5\n"

    monkeypatch.setattr(study, "SCRATCH", tmp_path)
    monkeypatch.setattr(study, "spice", types.SimpleNamespace(ngspice=ngspice))
    return study.waveform("baseline", study.PEAK_POINT, zero_start), decks


def _wave_line(time, count=12):
    # seven node and branch vectors, then the probes of K0, K1, S, R and U
    return " ".join(f"{time:e} {value:e}" for value in range(1, count + 1))


def _step(time_us, **values):
    step = {"t": time_us / 1e6, "vdd": 1.0, "det": 0.0, "pg": 1.0, "pc": 0.8, "nb": 0.5, "out0": 0.0,
            "kick": 10e-9, "K": 1e-9, "S": 0.0, "R": 0.0, "U": 0.0}
    return step | values


def _trace(high_first):
    first, second = (2e-6, 1.5e-6) if high_first else (1.5e-6, 2e-6)
    low, other = (0.1, 0.3) if high_first else (0.3, 0.1)
    return [_step(0.5, vdd=0.1, det=0.09, pg=0.05),
            _step(2, vdd=0.4, det=0.36),
            _step(3.5, vdd=0.8, det=0.6, K=2e-9),
            _step(5, det=0.9, K=20e-9, out0=first, S=first, pg=low, pc=low),
            _step(6, det=0.2, out0=second, S=second, pg=other, pc=other),
            _step(40, vdd=1.8, pg=0.9, out0=1e-6)]


def _gds(tmp_path, cell, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    folder = tmp_path / "baseline" / "build/gds"
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
def test_describe_names_only_the_changes():
    assert study.describe("baseline") == "as drawn"
    assert study.describe("k10_sr2") == f"K 5, S 2, R 2, pattern {study.TWO_K}"


def test_edit_cells_swaps_each_entry_once(tmp_path):
    path = tmp_path / "mirror.py"
    path.write_text("\n".join(_cells()))
    study.edit_cells(path, "k10")
    assert path.read_text() == "\n".join([study.NMOS_PATTERN.replace(study.BASE["pattern"], study.TWO_K),
                                          study.NMOS_WIDTHS.format(**study.sizes("k10")),
                                          study.LOAD_WIDTHS.format(**study.BASE)])


@pytest.mark.parametrize("entries", [_cells()[:2], _cells() + _cells()[:1]])
def test_edit_cells_refuses_an_entry_not_held_exactly_once(tmp_path, entries):
    path = tmp_path / "mirror.py"
    path.write_text("\n".join(entries))
    with pytest.raises(SystemExit, match="exactly once"):
        study.edit_cells(path, "k5")


# ----------------------------------------------------------------------------
# Sign-off output
# ----------------------------------------------------------------------------
def test_simulate_reads_rows_and_values(monkeypatch, tmp_path):
    result = _simulate(monkeypatch, tmp_path, "\n".join(["startup tt temp=27: 27 runs", MET, SPREAD, "Not a sign-off."]))
    assert result["rows"]["startup_time"] == {"status": "met on the schematic", "worst": "6.32401", "unit": "us",
                                              "limit": "at most 20", "where": "ss temp=-40 vdd=1.62",
                                              "spread": "18 values from 4.5276 to 6.324"}
    assert result["rows"]["output_spread"]["unit"] == ""
    assert result["rows"]["output_spread"]["where"] == "tt temp=-40, sigma/mean of 30 samples"
    assert result["values"] == {"startup_time": [("tt temp=27", 5.26114), ("ss temp=-40", 5.75924)]}


@pytest.mark.parametrize("stdout, message", [
    (f"{MET}\nrow startup_peak, not measured: ngspice stopped", "cannot read"),
    (f"{MET}\n{MET}", "printed twice"),
    ("startup tt temp=27: 1 of 27 runs failed", "printed no row"),
], ids=["unread", "twice", "none"])
def test_simulate_refuses_unread_rows(monkeypatch, tmp_path, stdout, message):
    with pytest.raises(SystemExit, match=message):
        _simulate(monkeypatch, tmp_path, stdout)


def test_simulate_needs_the_value_table(monkeypatch, tmp_path):
    with pytest.raises(SystemExit, match="wrote no"):
        _simulate(monkeypatch, tmp_path, MET, table=None)


@pytest.mark.parametrize("value, error", [("nan", SystemExit), ("5.2.1", ValueError)])
def test_simulate_refuses_a_garbled_value(monkeypatch, tmp_path, value, error):
    with pytest.raises(error):
        _simulate(monkeypatch, tmp_path, MET, table=VALUES + f"startup_time,ff temp=125,{value},us,schematic\n")


@pytest.mark.parametrize("first, second", [(5.0, 6.3), (6.3, 5.0)])
def test_extreme_takes_the_worst_of_every_row(first, second):
    values = {"startup_time": [("tt", first)], "startup_time_supply": [("ss", second), ("ff", 5.5)]}
    largest = ("tt", 6.3) if first > second else ("ss", 6.3)
    smallest = ("tt", 5.0) if first < second else ("ss", 5.0)
    assert study.extreme(values, ["startup_time", "startup_time_supply"]) == largest
    assert study.extreme(values, ["startup_time", "startup_time_supply"], min) == smallest


@pytest.mark.parametrize("values", [{}, {"startup_time": [("tt", 5.0)]}, {"startup_time": [("tt", 5.0)], "startup_time_supply": []}])
def test_extreme_refuses_a_row_without_values(values):
    with pytest.raises(SystemExit, match="no value of .*startup_time_supply"):
        study.extreme(values, ["startup_time", "startup_time_supply"])


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def _states(peak_points):
    values = {row: [("tt temp=27", 1.0)] for row in ("startup_time", "startup_time_supply", "startup_settling",
                                                      "zero_state_escape", "zero_state_escape_supply",
                                                      "zero_state_end_error", "high_state_escape")}
    return {"baseline": {"rc": 0, "values": values | {"startup_peak": peak_points}}}


def test_states_table_gives_the_peak_and_its_range_at_125_c():
    peaks = [("ss temp=125 vdd=1.98", 123.0), ("ss temp=-40 vdd=1.98", 363.1), ("ff temp=125 vdd=1.62", 103.2)]
    line = study.states_table(_states(peaks))[2]
    assert line.startswith("| baseline | as drawn | 363.1 (ss temp=-40 vdd=1.98) | 103.2-123 | 1 (tt temp=27) |")
    assert line.endswith("| all met |")


def test_states_table_needs_a_peak_at_125_c():
    with pytest.raises(SystemExit, match="no startup_peak value at 125 C"):
        study.states_table(_states([("ss temp=-40 vdd=1.98", 363.1)]))


def test_full_table_marks_misses_and_spreads(monkeypatch, tmp_path):
    run = _simulate(monkeypatch, tmp_path, "\n".join([MET, MISSED, SPREAD]))
    lines = study.full_table({"baseline": run, "k10": run})
    assert lines[2] == "| startup_time | at most 20 | " + " | ".join(["6.324 us at ss temp=-40 vdd=1.62"] * 2) + " |"
    assert lines[3].endswith("| 21.5 us at ss temp=-40 vdd=1.62 (missed on the schematic) |")
    assert lines[4].endswith("| 0.015468 to 0.026303  |")


def test_full_table_refuses_a_row_missing_from_one_variant():
    rows = {"startup_time": {"status": "met", "worst": "6.3", "unit": "us", "limit": "at most 20", "where": "ss", "spread": ""}}
    for order in (["baseline", "k10"], ["k10", "baseline"]):
        results = {name: {"rows": rows if name == "baseline" else {}} for name in order}
        with pytest.raises(SystemExit, match="k10 printed no row startup_time"):
            study.full_table(results)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def test_devices_are_taken_from_their_own_subcircuit():
    assert study.devices(NETLIST, "ptat_bias_nmos", "K") == [("xk0_0", "sky130_fd_pr__nfet_01v8_lvt"),
                                                             ("xk1_0", "sky130_fd_pr__nfet_01v8_lvt")]
    assert study.devices(NETLIST, "ptat_bias_load", "U") == [("xu0_0", "sky130_fd_pr__pfet_01v8_lvt")]
    assert study.probe("xnmos", "xk0_0", "sky130_fd_pr__nfet_01v8_lvt") == "@m.xdut.xnmos.xk0_0.msky130_fd_pr__nfet_01v8_lvt[id]"


@pytest.mark.parametrize("subckt, letter", [("ptat_bias_load", "K"), ("ptat_bias_core", "S")])
def test_devices_refuse_an_empty_group(subckt, letter):
    with pytest.raises(SystemExit, match=f"no {letter} device in subcircuit {subckt}"):
        study.devices(NETLIST, subckt, letter)


def test_waveform_sums_each_device_group(monkeypatch, tmp_path):
    _restored(tmp_path)
    wave, decks = _waveform(monkeypatch, tmp_path, [_wave_line(0.0), _wave_line(40e-6)])
    assert "VKICK VDD KICK 0" in (tmp_path / "baseline" / f"wave_{study.PEAK_POINT}" / "netlist.spice").read_text()
    assert ".ic" not in decks[0] and "wrdata wave.txt v(vdd)" in decks[0]
    assert wave["figures"] == {"peak_output_pct": "150.5"}
    assert wave["rows"][-1] == {"t": 40e-6, "vdd": 1, "det": 2, "pg": 3, "pc": 4, "nb": 5, "out0": 6, "kick": 7,
                                "K": 17, "S": 10, "R": 11, "U": 12}


def test_zero_start_holds_every_node_set_at_zero(monkeypatch, tmp_path):
    _restored(tmp_path)
    _, decks = _waveform(monkeypatch, tmp_path, [_wave_line(0.0), _wave_line(40e-6)], zero_start=True)
    assert ".ic v(xdut.nb)=0 v(xdut.pg)=0\n.options method=gear maxord=2" in decks[0]


@pytest.mark.parametrize("netlist, deck, zero_start, message", [
    (NETLIST.replace("XKICK DET VDD", "XKICK DET VSS"), DECK, False, "no single kick tile"),
    (NETLIST, DECK.replace("20n uic", "10n uic"), False, "no single 'tran"),
    (NETLIST, DECK.replace("method=gear", "method=trap"), True, "no single .options line"),
    (NETLIST, DECK.replace(DECK.splitlines()[1] + "\n", ""), True, "no node set"),
], ids=["kick", "tran", "options", "nodeset"])
def test_waveform_refuses_a_changed_deck(monkeypatch, tmp_path, netlist, deck, zero_start, message):
    _restored(tmp_path, netlist, deck)
    with pytest.raises(SystemExit, match=message):
        _waveform(monkeypatch, tmp_path, [_wave_line(0.0), _wave_line(40e-6)], zero_start)


@pytest.mark.parametrize("lines, message", [
    ([_wave_line(0.0), _wave_line(40e-6, 11)], "22 columns, not 24"),
    ([_wave_line(0.0), _wave_line(39.9e-6)], "does not reach the end"),
    ([], "does not reach the end"),
], ids=["columns", "end", "empty"])
def test_waveform_refuses_a_short_trace(monkeypatch, tmp_path, lines, message):
    _restored(tmp_path)
    with pytest.raises(SystemExit, match=message):
        _waveform(monkeypatch, tmp_path, lines)


def test_waveform_refuses_a_garbled_number(monkeypatch, tmp_path):
    _restored(tmp_path)
    with pytest.raises(ValueError):
        _waveform(monkeypatch, tmp_path, [_wave_line(0.0).replace("e+00", "x", 1), _wave_line(40e-6)])


@pytest.mark.parametrize("time, nearest", [(2.4e-6, 2e-6), (2.8e-6, 3.5e-6), (40e-6, 40e-6), (0.5e-6, 0.5e-6)])
def test_sample_takes_the_nearest_step(time, nearest):
    assert study.sample(_trace(True), time)["t"] == pytest.approx(nearest)


@pytest.mark.parametrize("time", [0.49e-6, 40.01e-6])
def test_sample_refuses_a_time_outside_the_trace(time):
    with pytest.raises(SystemExit, match="no step near"):
        study.sample(_trace(True), time)
    with pytest.raises(SystemExit, match="no step near"):
        study.sample([], 1e-6)


@pytest.mark.parametrize("high_first", [True, False])
def test_mechanism_picks_peaks_and_lows_in_either_order(high_first):
    found = study.mechanism({"rows": _trace(high_first), "figures": {"peak_output_pct": "200"}})
    when = 5.0 if high_first else 6.0
    assert found["peak"][:2] == pytest.approx((2.0, when))
    assert found["s_peak"] == pytest.approx((2.0, when))
    assert found["pg_low"] == pytest.approx((0.1, when))
    assert found["pc_low"] == pytest.approx((0.1, when))
    assert found["det_high"] == pytest.approx((0.9, 5.0))
    assert found["k_early_na"] == pytest.approx(2.0)
    assert found["det_ratio"] == pytest.approx((0.9 + 0.75) / 2)
    assert found["overtakes"] == pytest.approx((5.0, 20.0, 2.0 if high_first else 1.5))
    assert found["released"] == pytest.approx((6.0, 1.5 if high_first else 2.0))
    assert found["on"] == pytest.approx((1.0, 0.9, 0.5))
    assert found["settled"] == pytest.approx(6.0)
    assert found["bench_peak"] == "200"


def test_mechanism_reports_a_kick_never_overtaken():
    rows = [step | {"K": 1e-9} for step in _trace(True)]
    assert study.mechanism({"rows": rows, "figures": {"peak_output_pct": "200"}})["overtakes"] is None


@pytest.mark.parametrize("rows, figures, message", [
    (_trace(True), {}, "no peak_output_pct"),
    ([step for step in _trace(True) if not 1 <= 1e6 * step["t"] <= 4], {"peak_output_pct": "200"}, "from 1 us to 4 us"),
])
def test_mechanism_refuses_missing_inputs(rows, figures, message):
    with pytest.raises(SystemExit, match=message):
        study.mechanism({"rows": rows, "figures": figures})


def test_trace_table_rounds_each_column():
    line = study.trace_table({"rows": _trace(True)}, [5])[2]
    assert line == "| 5.00 | 1.000 | 0.900 | 0.100 | 0.100 | 0.500 | 2.000 | 10 | 20 | 2.000 | 0.000 | 0.00 |"


# ----------------------------------------------------------------------------
# Outline and command line
# ----------------------------------------------------------------------------
def test_outline_reads_the_cell_box(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "SCRATCH", tmp_path)
    _gds(tmp_path, "ptat_bias_nmos", 12.5, 30.25)
    assert study.outline("baseline", "ptat_bias_nmos") == pytest.approx((12.5, 30.25))
    with pytest.raises(SystemExit, match="ptat_bias.gds"):
        study.outline("baseline", "ptat_bias")


def test_outline_refuses_a_gds_without_its_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "SCRATCH", tmp_path)
    _gds(tmp_path, "ptat_bias_nmos", 12.5, 30.25)
    folder = tmp_path / "baseline" / "build/gds"
    (folder / "ptat_bias_nmos.gds").rename(folder / "ptat_bias.gds")
    with pytest.raises(SystemExit, match="holds no cell ptat_bias"):
        study.outline("baseline", "ptat_bias")


def test_unknown_variant_is_refused(capsys):
    assert study.main(["baseline", "k20"]) == 2
    assert "no variant named k20" in capsys.readouterr().err
