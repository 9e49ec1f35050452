# ============================================================================
# test_datasheet.py    datasheet plots from a small run folder
# ============================================================================

import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

from cases import datasheet_run
from oshprim import datasheet

REPO = Path(__file__).resolve().parents[1]
RUN  = "signoff run signoff/ptat_bias.toml on commit 0000000 (test case)"


def build(root, out):
    return datasheet.build(root, RUN, out)


def png_texts(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    texts, position = {}, 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt":
            keyword, _, text = body.partition(b"\0")
            texts[keyword.decode()] = text.decode("latin-1")
        elif kind == b"zTXt":
            keyword, _, rest = body.partition(b"\0")
            texts[keyword.decode()] = zlib.decompress(rest[1:]).decode("latin-1")
        position += length + 12
    return texts


# ============================================================================
# A whole run
# ============================================================================

def test_every_plot_names_its_run(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    build(root, tmp_path / "doc")
    for name in datasheet.PLOTS:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 100_000
        texts = png_texts(path)
        assert texts["Source"] == RUN
        assert texts["Software"] == datasheet.SOFTWARE


def test_command_line_writes_the_plots(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    done = subprocess.run([sys.executable, "-m", "oshprim.datasheet", str(root), "--run", RUN,
                           "--out", str(tmp_path / "doc")], cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "slowest start-up: tt temp=27 vdd=1.62, 9.05 us" in done.stdout
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == sorted(datasheet.PLOTS)


def test_unnamed_run_fails(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    with pytest.raises(datasheet.DatasheetError, match="named"):
        datasheet.build(root, " ", tmp_path / "doc")


def test_curves_follow_the_folders(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    spec = root / "spec"
    values = datasheet.read_values(spec)
    curves = datasheet.current_curves(spec, values, datasheet.TEMPERATURE_ROW, "temp")
    assert list(curves) == ["tt", "ss"]
    assert [temp for temp, _ in curves["ss"]] == [-40, 27, 125]
    assert curves["ss"][0][1] == datasheet_run.currents("ss", -40, 1.8)
    supply = datasheet.current_curves(spec, values, datasheet.SUPPLY_ROW, "vdd")
    assert [vdd for vdd, _ in supply["tt"]] == [1.62, 1.8, 1.98]


# ============================================================================
# Start-up
# ============================================================================

@pytest.mark.parametrize("times", [(5.0, datasheet_run.RISE_90_US), (datasheet_run.RISE_90_US, 5.0)])
def test_slowest_startup_in_both_orders(tmp_path, times):
    root = datasheet_run.write(tmp_path / "run", startup_us=times)
    values = datasheet.read_values(root / "spec")
    slow = "tt temp=27 vdd=1.62" if times[1] > times[0] else "tt temp=27"
    assert datasheet.slowest_startup(values) == (slow, datasheet_run.RISE_90_US)
    point, printed, _ = datasheet.startup_wave(root / "spec", values)
    assert point.label == slow
    assert printed == datasheet_run.RISE_90_US


def test_rise_time_meets_the_hand_figure(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(datasheet_run.waveform_text())
    wave = datasheet.read_waveform(path)
    assert 1e6 * datasheet.rise_time(wave) == pytest.approx(datasheet_run.RISE_90_US, abs=1e-9)


def test_output_that_never_rises_reads_the_window(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(datasheet_run.waveform_text(on_states=(1e-6, 1e-6, 1e-6, 2e-6)))
    wave = datasheet.read_waveform(path)
    wave.outputs[3][:] = [0.5 * value for value in wave.outputs[3]]
    assert datasheet.rise_time(wave) == wave.time[-1]


def test_waveform_that_disagrees_with_the_figure_fails(tmp_path):
    root = datasheet_run.write(tmp_path / "run", startup_us=(5.0, 9.5))
    with pytest.raises(datasheet.DatasheetError, match="reaches 90 % at 9.0500 us"):
        build(root, tmp_path / "doc")


def test_spike_below_zero_is_drawn_off_the_scale(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    path = root / "spec" / "startup" / "tt_temp_27_vdd_1.62" / "restored" / "startup_wave.txt"
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[2:6] = ["-1.26e-04"] * 4
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    build(root, tmp_path / "doc")
    assert (tmp_path / "doc" / "ptat_bias_startup.png").stat().st_size > 0


def test_missing_waveform_fails(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    (root / "spec" / "startup" / "tt_temp_27_vdd_1.62" / "restored" / "startup_wave.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="waveform file .* is missing"):
        build(root, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("damage", ["header", "short", "text"])
def test_garbled_waveform_fails(tmp_path, damage):
    root = datasheet_run.write(tmp_path / "run")
    path = root / "spec" / "startup" / "tt_temp_27_vdd_1.62" / "restored" / "startup_wave.txt"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("i(vout3)", "i(vout9)")
    elif damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    else:
        lines[5] = lines[5].replace("e-06", "e-O6", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="first line|cannot be read"):
        build(root, tmp_path / "doc")


# ============================================================================
# Missing and garbled inputs
# ============================================================================

@pytest.mark.parametrize("folder", ["supply/ss_temp_125_vdd_1.8", "supply/tt_temp_27_vdd_1.98",
                                    "startup/tt_temp_27_vdd_1.62", "mismatch/tt_temp_-40_sample_3"])
def test_missing_point_folder_fails(tmp_path, folder):
    root = datasheet_run.write(tmp_path / "run")
    shutil.rmtree(root / "spec" / folder)
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        build(root, tmp_path / "doc")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("folder, line", [
    ("supply/tt_temp_27_vdd_1.8", "output_current_ua = 0.99 uA"),
    ("supply/tt_temp_27_vdd_1.8", "bench: BenchError: ngspice failed"),
    ("startup/tt_temp_27_vdd_1.62", "startup_time_us = nan"),
    ("mismatch/tt_temp_-40_sample_2", "output2_deviation_pct=0.1"),
])
def test_garbled_figure_line_fails(tmp_path, folder, line):
    root = datasheet_run.write(tmp_path / "run")
    log = root / "spec" / folder / "command.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot be read|is nan"):
        build(root, tmp_path / "doc")


def test_folder_of_another_run_fails(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    log = root / "spec" / "supply" / "ss_temp_-40_vdd_1.8" / "command.log"
    log.write_text(log.read_text().replace("output_current_ua = ", "output_current_ua = 1", 1))
    with pytest.raises(datasheet.DatasheetError, match="not what values.csv holds"):
        build(root, tmp_path / "doc")


@pytest.mark.parametrize("value, message", [("fast", "not a number"), ("nan", "is nan"), ("inf", "is inf")])
def test_garbled_values_line_fails(tmp_path, value, message):
    root = datasheet_run.write(tmp_path / "run")
    path = root / "spec" / "values.csv"
    path.write_text(path.read_text() + f"startup_time,tt temp=27,{value},us,layout\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        build(root, tmp_path / "doc")


def test_missing_row_fails(tmp_path):
    root = datasheet_run.write(tmp_path / "run")
    path = root / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("output_current_supply,")))
    with pytest.raises(datasheet.DatasheetError, match="no row output_current_supply"):
        build(root, tmp_path / "doc")


# ============================================================================
# Mismatch
# ============================================================================

@pytest.mark.parametrize("factors, worst", [((1.0, 2.0), "tt temp=-40"), ((2.0, 1.0), "tt temp=27")])
def test_histogram_takes_the_worst_point_in_both_orders(tmp_path, factors, worst):
    root = datasheet_run.write(tmp_path / "run", mismatch_factors=factors)
    values = datasheet.read_values(root / "spec")
    point, deviations = datasheet.mismatch_samples(root / "spec", values)
    assert point.label == worst
    assert point.samples == datasheet_run.SAMPLES
    assert deviations[1] == [2.0 * row[1] for row in datasheet_run.DEVIATIONS]


def test_sampled_spread_meets_the_hand_figure():
    # output 0 of the case: 0.4125, 0.0375, -0.3375 and -0.7125 %, mean
    # -0.15 %, sigma sqrt(0.703125 / 3) = 0.484123 %
    samples = [row[0] for row in datasheet_run.DEVIATIONS]
    assert samples == pytest.approx([0.4125, 0.0375, -0.3375, -0.7125])
    assert datasheet.spread(samples) == pytest.approx((-1.602369, 1.302369), abs=1e-6)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_statistic_that_disagrees_with_the_samples_fails(tmp_path, scale):
    root = datasheet_run.write(tmp_path / "run", mismatch_scale=scale)
    with pytest.raises(datasheet.DatasheetError, match="the samples give"):
        build(root, tmp_path / "doc")


def test_statistic_within_the_tolerance_passes(tmp_path):
    root = datasheet_run.write(tmp_path / "run", mismatch_scale=1 + 0.1 * datasheet.VALUE_TOLERANCE)
    build(root, tmp_path / "doc")
