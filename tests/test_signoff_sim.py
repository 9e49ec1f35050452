# ============================================================================
# test_signoff_sim.py    reading what signoff sim prints
# ============================================================================

import pytest

from cases import signoff_sim

PRINTED = """\
dvbe tt temp=-40: dvbe_error_pct=0.0193, output0_ua=0.66
dvbe tt temp=27: dvbe_error_pct=0.0248, output0_ua=0.997
startup tt temp=27 vdd=1.62: startup_time_us=5.73
startup tt temp=27: startup_time_us=5.18
mismatch tt temp=27 mismatch: output0_deviation_pct=-0.74..0.98(sigma 0.367)
dvbe ss temp=27: dvbe_error_pct=0.5
row dvbe_error, met on the schematic: 0.21 % (at most 5) at tt temp=125
"""


def test_nominal_lines_are_keyed_by_temperature_and_supply():
    found = signoff_sim.parse(PRINTED, ["dvbe", "startup"])
    assert found["dvbe"] == {(-40.0, None): {"dvbe_error_pct": 0.0193, "output0_ua": 0.66},
                             (27.0, None): {"dvbe_error_pct": 0.0248, "output0_ua": 0.997}}
    assert found["startup"][(27.0, 1.62)] == {"startup_time_us": 5.73}
    assert signoff_sim.at_supply(found["startup"]) == {27.0: {"startup_time_us": 5.18}}


def test_sample_lines_give_the_sigma():
    assert signoff_sim.parse(PRINTED, ["mismatch"], samples=30)["mismatch"] == {
        (27.0, None): {"output0_deviation_pct": 0.367}}


def test_other_corners_are_left_out():
    assert signoff_sim.parse(PRINTED, ["dvbe"], corner="ss")["dvbe"] == {(27.0, None): {"dvbe_error_pct": 0.5}}


def test_bench_that_printed_nothing_fails():
    with pytest.raises(AssertionError, match="no figures of line"):
        signoff_sim.parse(PRINTED, ["line"])


@pytest.mark.parametrize("line", [
    "dvbe tt temp=27: the command of bench dvbe exited with 1",
    "dvbe tt temp=27: dvbe_error_pct=high",
    "mismatch tt temp=27 mismatch: 2 of 30 runs failed: see the log",
])
def test_failed_run_line_fails(line):
    with pytest.raises(ValueError):
        signoff_sim.parse(line, [line.split()[0]], samples=30 if "mismatch:" in line else 0)
