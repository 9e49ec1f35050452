# ============================================================================
# test_mismatch_sample.py    the 200th mismatch sample at ss, -40 C converges
# ============================================================================
# At the deck's first tolerance (reltol 1e-6) this sample found no operating
# point on the schematic: Newton, gmin and source stepping all failed. The
# test runs it as signoff sim's default draw does and requires every figure.
# signoff sim numbers its samples from seed 1 and --seed starts another draw,
# so the sample is rebuilt from the header of sample 1 with its seed line
# changed, and its figures are held to those that signoff sim printed for
# its own sample 200 (tests/cases/mismatch_sample_200.toml). The draw that
# gives that header holds two samples, the fewest that signoff sim takes; a
# 3 sigma over two samples can miss its limit, so the exit status of that
# draw is not read, only its printed figures and its files.

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from oshprim import bench

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
RECORD  = tomllib.loads((CASES / "mismatch_sample_200.toml").read_text())
SEED    = re.compile(r"^\.option seed=1\s*$", re.M)
SAMPLE  = 200
TEMP    = -40


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_sample_200_at_ss_cold_gives_every_figure(tmp_path, view):
    command = ["signoff", "sim", "signoff/ptat_bias.toml", "mismatch", "--corner", "ss", "--samples", "2",
               "--at", f"temp={TEMP}", "--out", str(tmp_path / "signoff"), "-j", "1"]
    if view == "schematic":
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode in (0, 1) and ("Schematic of" if view == "schematic" else "Extracted netlists") in log, log
    first = tmp_path / "signoff" / "spec" / "mismatch" / f"ss_temp_{TEMP:.1f}_sample_1"
    assert "output3_deviation_pct = " in (first / "command.log").read_text(), log
    header = (first / "header.spice").read_text()
    assert len(SEED.findall(header)) == 1, header
    sample = tmp_path / "header.spice"
    sample.write_text(SEED.sub(f".option seed={SAMPLE}", header))

    deck = bench.with_params((ROOT / "benches" / "mismatch.sp").read_text(), {"temp_c": TEMP})
    netlist = (first / "restored" / "netlist.spice").read_text()
    figures = bench.run(deck, sample, netlist, tmp_path / f"sample_{SAMPLE}", rails=True)

    # printed to six digits
    for name, value in RECORD[view].items():
        assert figures[name] == pytest.approx(value, rel=2e-6, abs=2e-6), name
