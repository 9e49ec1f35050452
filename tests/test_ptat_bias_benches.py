# ============================================================================
# test_ptat_bias_benches.py    ptat_bias benches against hand figures
# ============================================================================

import math
from pathlib import Path

import pytest

from cases import kit_header, signoff_sim
from oshprim import analysis, bench, datasheet, mos, views
from oshprim.layout import mirror

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
CELLS   = ("ptat_bias", "ptat_bias_pmos", "ptat_bias_load", "ptat_bias_nmos", "pnp_array", "resistor_array",
           "mim_tile", "mim_tile_2x2")

SUPPLY  = 1.8                   # V, the nominal corner
TOY_UA  = (1.0, 1.1, 0.9, 1.2)  # output currents of the toys at 1.8 V


# ============================================================================
# Runs
# ============================================================================

def toy(name, **params):
    """A toy ptat_bias from tests/cases with its .param lines ahead of it."""
    lines = [f".param {key}={value!r}" for key, value in params.items()]
    return "\n".join([*lines, (CASES / name).read_text()])


def run_bench(name, netlist, folder, temp=27, repeated=()):
    """One bench deck on a toy at tt, as oshprim.bench runs it, rails checked."""
    header = kit_header.write(folder, "tt", temp)
    deck = bench.with_params((BENCHES / f"{name}.sp").read_text(), {"temp_c": temp, "vdd": SUPPLY})
    return bench.run(deck, header, netlist, folder / name, repeated, rails=True)


def schematic_sim(benches, folder, samples=0):
    """Figures that signoff sim prints at tt and 27 C on the schematic, and the
    folder of each bench's run, which holds its header and restored netlist."""
    for cell in CELLS:
        if not (ROOT / "build" / "spice" / f"{cell}.spice").is_file():
            views.build(cell, ROOT / "build")
    printed = signoff_sim.run(benches, schematic=True, temps=[27], samples=samples, folder=folder)
    found = {}
    for name, points in printed.items():
        runs = sorted((folder / "spec" / name).glob("tt*"))
        assert len(runs) == max(samples, 1), runs
        found[name] = (points[(27.0, None)], runs[0])
    return found


def second_run(run, deck, folder, **params):
    """A deck of tests/cases on the header and restored netlist of a signoff run."""
    text = bench.with_params((CASES / deck).read_text(), {"temp_c": 27, **params})
    netlist = (run / "restored" / "netlist.spice").read_text()
    return bench.run(text, run / "header.spice", netlist, folder / Path(deck).stem)


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    return schematic_sim(["line", "psrr", "compliance"], tmp_path_factory.mktemp("signoff"))


# ============================================================================
# stability.sp
# ============================================================================

def _ringing(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_overshoot_meets_the_second_order_figure(tmp_path, zeta):
    figures = run_bench("stability", toy("toy_ptat_bias.spice", zeta=zeta, sense=1), tmp_path)
    assert figures["pg_step_overshoot_pct"] == pytest.approx(_ringing(zeta), abs=0.05)

    # 2 nA into 1 Mohm moves PG by 2 mV, and the outputs by 5 /V of that
    assert figures["pg_step_change_pct"] == pytest.approx(-1.0, abs=0.01)


def test_overdamped_step_reads_no_overshoot(tmp_path):
    figures = run_bench("stability", toy("toy_ptat_bias.spice", zeta=1.5, sense=1), tmp_path)
    assert abs(figures["pg_step_overshoot_pct"]) < 0.01


def test_reversed_sense_cannot_read_as_a_small_overshoot(tmp_path):
    # An output that rises with PG never dips under its final value, so the
    # deck's lowest point is the value before the step and the figure is -100 %
    # whatever the ringing. It cannot pass for a small positive overshoot.
    figures = run_bench("stability", toy("toy_ptat_bias.spice", zeta=0.3, sense=-1), tmp_path)
    assert figures["pg_step_overshoot_pct"] == pytest.approx(-100.0, abs=0.01)
    assert figures["pg_step_change_pct"] == pytest.approx(1.0, abs=0.01)
    assert not 0 <= figures["pg_step_overshoot_pct"] <= 25


# ============================================================================
# startup.sp
# ============================================================================

RAMP   = 10e-6      # s, VDD from 0 to its full value
WINDOW = 40.0       # us, length of the transient
STEP   = 0.02       # us, largest time step of the deck


def _lag_share(time, lag):
    """Share of its final value that a first-order lag holds on the ramp."""
    if time <= RAMP:
        return (time - lag * (1 - math.exp(-time / lag))) / RAMP
    return 1 - lag / RAMP * (1 - math.exp(-RAMP / lag)) * math.exp(-(time - RAMP) / lag)


def _crossing_us(lag_us, share=0.9):
    lag = 1e-6 * lag_us
    low, high = 0.0, RAMP + 50 * lag
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if _lag_share(middle, lag) < share else (low, middle)
    return 1e6 * high


BUMP_AT  = 20.0     # us, start of the toy's added output share
BUMP_TAU = 2.0      # us, its decay


def _lags(values_us, bumps=(0, 0, 0, 0), tau_us=BUMP_TAU):
    params = {f"lag{index}": 1e-6 * value for index, value in enumerate(values_us)}
    params.update({f"bump{index}": float(value) for index, value in enumerate(bumps)})
    return {**params, "bump_at": 1e-6 * BUMP_AT, "bump_tau": 1e-6 * tau_us}


@pytest.mark.parametrize("lags_us", [(2, 2, 2, 2), (4, 1.5, 2, 3), (1.5, 2, 3, 4)])
def test_startup_time_meets_the_slowest_lag(tmp_path, lags_us):
    figures = run_bench("startup", toy("toy_startup.spice", **_lags(lags_us)), tmp_path)
    hand = max(_crossing_us(lag) for lag in lags_us)

    # the deck reads the first time point at or past 90 %
    assert hand - 0.001 <= figures["startup_time_us"] <= hand + 1.5 * STEP
    assert figures["window_us"] == pytest.approx(WINDOW)


def test_output_that_never_reaches_90_pct_reads_the_window(tmp_path):
    lags_us = (30, 30, 30, 30)
    assert _crossing_us(lags_us[0]) > 1.5 * WINDOW
    figures = run_bench("startup", toy("toy_startup.spice", **_lags(lags_us)), tmp_path)
    assert figures["startup_time_us"] == pytest.approx(WINDOW)
    assert figures["settling_time_us"] == pytest.approx(WINDOW)


def test_monotonic_rise_settles_at_its_90_pct_crossing(tmp_path):
    figures = run_bench("startup", toy("toy_startup.spice", **_lags((4, 1.5, 2, 3))), tmp_path)
    assert figures["settling_time_us"] == pytest.approx(figures["startup_time_us"], abs=1e-6)
    assert 100 - 0.01 <= figures["peak_output_pct"] <= 100.01


@pytest.mark.parametrize("bumps", [(0.5, 0.3, 0, 0), (0, 0, 0.3, 0.5)])
def test_overshoot_sets_settling_and_peak(tmp_path, bumps):
    figures = run_bench("startup", toy("toy_startup.spice", **_lags((1, 1, 1, 1), bumps)), tmp_path)

    # the larger bump falls back inside 10 % after tau ln(bump / 0.1)
    hand = BUMP_AT + BUMP_TAU * math.log(max(bumps) / 0.1)
    assert hand - 0.001 <= figures["settling_time_us"] <= hand + 1.5 * STEP

    # the first time point past the bump's start may lie one step into its decay
    highest, lowest = 100 * (1 + max(bumps)), 100 * (1 + max(bumps) * math.exp(-1.5 * STEP / BUMP_TAU))
    assert lowest - 0.001 <= figures["peak_output_pct"] <= highest + 0.001
    assert figures["startup_time_us"] < 12


@pytest.mark.parametrize("bump, late", [(0.09, False), (0.11, True)])
def test_settling_limit_of_10_pct(tmp_path, bump, late):
    figures = run_bench("startup", toy("toy_startup.spice", **_lags((1, 1, 1, 1), (0, bump, 0, 0))), tmp_path)
    assert (figures["settling_time_us"] >= BUMP_AT) is late
    if late:
        hand = BUMP_AT + BUMP_TAU * math.log(bump / 0.1)
        assert hand - 0.001 <= figures["settling_time_us"] <= hand + 1.5 * STEP


def test_latched_high_output_reads_the_window(tmp_path):
    figures = run_bench("startup", toy("toy_startup.spice", **_lags((1, 1, 1, 1), (0, 0, 0.5, 0), 1e4)), tmp_path)
    assert figures["settling_time_us"] == pytest.approx(WINDOW)
    assert figures["startup_time_us"] < 12


@pytest.mark.parametrize("lags_us", [(4, 1.5, 2, 3), (30, 30, 30, 30)])
def test_waveform_file_gives_the_printed_rise(tmp_path, lags_us):
    figures = run_bench("startup", toy("toy_startup.spice", **_lags(lags_us)), tmp_path)
    wave = datasheet.read_waveform(tmp_path / "startup" / datasheet.WAVEFORM)
    assert 1e6 * datasheet.rise_time(wave) == pytest.approx(figures["startup_time_us"], abs=1e-4)
    assert wave.on_states == pytest.approx([1e-6 * current for current in TOY_UA], rel=1e-5)
    assert wave.time[-1] == pytest.approx(1e-6 * WINDOW)
    assert wave.supply[-1] == pytest.approx(SUPPLY)


# ============================================================================
# zero_state.sp
# ============================================================================

@pytest.mark.parametrize("lags_us", [(5, 5, 5, 5), (10, 4, 6, 8), (4, 6, 8, 10)])
def test_zero_state_share_meets_the_slowest_lag(tmp_path, lags_us):
    figures = run_bench("zero_state", toy("toy_zero_state.spice", **_lags(lags_us)), tmp_path)
    hand = min(100 * (1 - math.exp(-20 / lag)) for lag in lags_us)
    assert figures["zero_state_output_pct"] == pytest.approx(hand, abs=0.02)
    assert figures["start_pg_v"] == pytest.approx(SUPPLY)


# an output 100 exp(-20 us / lag) % under its on state at the end; the lag
# of 10 % is 20 us / ln 10 = 8.686 us
@pytest.mark.parametrize("lags_us, late", [((8.6, 4, 4, 4), False), ((4, 4, 4, 8.6), False),
                                           ((8.8, 4, 4, 4), True), ((4, 4, 4, 8.8), True)])
def test_zero_state_end_error_limit_of_10_pct(tmp_path, lags_us, late):
    figures = run_bench("zero_state", toy("toy_zero_state.spice", **_lags(lags_us)), tmp_path)
    hand = max(100 * math.exp(-20 / lag) for lag in lags_us)
    assert figures["end_error_pct"] == pytest.approx(hand, abs=0.02)
    assert (figures["end_error_pct"] > 10) is late


# ============================================================================
# high_state.sp
# ============================================================================

HIGH_START = SUPPLY / 0.82      # share of the toy's on state with PG at VSS


def _holds(lags_us, holds=(0, 0, 0, 0)):
    params = {f"lag{index}": 1e-6 * value for index, value in enumerate(lags_us)}
    params.update({f"hold{index}": float(value) for index, value in enumerate(holds)})
    return params


def _high_error_pct(lag_us, hold=0.0):
    """End error of a toy output that falls from HIGH_START through its lag."""
    return 100 * abs((HIGH_START - 1) * math.exp(-20 / lag_us) + hold)


# the lag of 10 % is 20 us / ln(10 (HIGH_START - 1)) = 8.06 us
@pytest.mark.parametrize("lags_us, late", [((8.0, 3, 3, 3), False), ((3, 3, 3, 8.0), False),
                                           ((8.1, 3, 3, 3), True), ((3, 3, 3, 8.1), True)])
def test_high_state_limit_of_10_pct(tmp_path, lags_us, late):
    figures = run_bench("high_state", toy("toy_high_state.spice", **_holds(lags_us)), tmp_path)
    hand = max(_high_error_pct(lag) for lag in lags_us)
    assert figures["end_error_pct"] == pytest.approx(hand, abs=0.02)
    assert (figures["end_error_pct"] > 10) is late
    assert figures["start_pg_v"] == pytest.approx(0, abs=1e-6)
    assert figures["start_nb_v"] == pytest.approx(SUPPLY)


@pytest.mark.parametrize("holds", [(15, 0, 0, 0), (0, 0, 0, 15)])
def test_latched_high_state_reads_its_share(tmp_path, holds):
    figures = run_bench("high_state", toy("toy_high_state.spice", **_holds((1, 1, 1, 1), holds)), tmp_path)
    assert figures["end_error_pct"] == pytest.approx(1500, abs=0.1)
    assert figures["high_state_output_pct"] == pytest.approx(1600, abs=0.1)


# an output that ends 30 % under its on state is worse than one 20 % over it
@pytest.mark.parametrize("holds", [(-0.3, 0.2, 0, 0), (0.2, 0, 0, -0.3)])
def test_high_state_error_of_either_sense(tmp_path, holds):
    figures = run_bench("high_state", toy("toy_high_state.spice", **_holds((1, 1, 1, 1), holds)), tmp_path)
    assert figures["end_error_pct"] == pytest.approx(30, abs=0.02)
    assert figures["high_state_output_pct"] == pytest.approx(120, abs=0.02)


# ============================================================================
# line.sp, psrr.sp, supply.sp and mismatch.sp on outputs linear in VDD
# ============================================================================

# the steepest output, 3 %/V, first or last and of either sign
SLOPES = [(0.03, 0.02, -0.01, 0.005), (-0.03, 0.02, -0.01, 0.005),
          (0.005, -0.01, 0.02, 0.03), (0.005, -0.01, 0.02, -0.03)]


def _slopes(values):
    return {f"slope{index}": value for index, value in enumerate(values)}


@pytest.mark.parametrize("slopes", SLOPES)
def test_line_sensitivity_meets_the_steepest_slope(tmp_path, slopes):
    figures = run_bench("line", toy("toy_supply.spice", **_slopes(slopes)), tmp_path)
    assert figures["line_sensitivity_pct_per_v"] == pytest.approx(100 * max(map(abs, slopes)), rel=1e-4)


@pytest.mark.parametrize("slopes", SLOPES)
def test_psrr_meets_the_steepest_slope(tmp_path, slopes):
    figures = run_bench("psrr", toy("toy_supply.spice", **_slopes(slopes)), tmp_path)
    hand = 20 * math.log10(1 / (SUPPLY * max(map(abs, slopes))))
    assert figures["psrr_1mhz_db"] == pytest.approx(hand, abs=0.01)


def test_supply_current_is_the_sum_of_the_branches(tmp_path):
    figures = run_bench("supply", toy("toy_supply.spice", **_slopes((0, 0, 0, 0))), tmp_path,
                        repeated=("output_current_ua",))
    bleed_ua = 1e6 * SUPPLY / 600e3
    assert figures["supply_current_ua"] == pytest.approx(sum(TOY_UA) + bleed_ua, rel=1e-5)
    assert figures["output_current_ua"] == pytest.approx(list(TOY_UA), rel=1e-5)


def test_mismatch_deviations_meet_the_toy_currents(tmp_path):
    figures = run_bench("mismatch", toy("toy_supply.spice", **_slopes((0, 0, 0, 0))), tmp_path)
    mean = sum(TOY_UA) / 4
    for index, current in enumerate(TOY_UA):
        assert figures[f"output{index}_deviation_pct"] == pytest.approx(100 * (current / mean - 1), abs=1e-3)
    assert figures["output0_current_ua"] == pytest.approx(TOY_UA[0], rel=1e-5)


# ============================================================================
# compliance.sp
# ============================================================================

# Each edge lies halfway between two points of the deck's 10 mV sweep, since
# an edge on a point reads either side of it with rounding.
@pytest.mark.parametrize("edges, senses, hand", [
    ((1.255, 1.355, 1.455, 1.555), (1, 1, 1, 1), 1.25),
    ((1.555, 1.455, 1.355, 1.255), (1, 1, 1, 1), 1.25),
    ((1.555, 1.455, 1.355, 1.455), (1, 1, -1, 1), 1.35),
    ((1.9, 1.9, 1.9, 1.9), (1, 1, 1, 1), SUPPLY),
])
def test_compliance_meets_the_earliest_edge(tmp_path, edges, senses, hand):
    params = {**{f"edge{index}": value for index, value in enumerate(edges)},
              **{f"sense{index}": value for index, value in enumerate(senses)}}
    figures = run_bench("compliance", toy("toy_compliance.spice", **params), tmp_path)
    assert figures["compliance_v"] == pytest.approx(hand, abs=1e-6)


# ============================================================================
# dvbe.sp
# ============================================================================

@pytest.mark.parametrize("temp", [27, 125])
@pytest.mark.parametrize("dvbe_pct, across_pct", [(2.0, -1.0), (-2.0, 1.0)])
def test_dvbe_figures_meet_the_toy_voltages(tmp_path, temp, dvbe_pct, across_pct):
    ideal = analysis.thermal_voltage(temp) * math.log(analysis.ARRAY_UNITS)
    dvbe = ideal * (1 + dvbe_pct / 100)
    netlist = toy("toy_dvbe.spice", veb1=0.68, dvbe=dvbe, across=ideal * (1 + across_pct / 100))
    figures = run_bench("dvbe", netlist, tmp_path, temp)

    # the deck's constants and those of analysis differ by parts in 1e7
    assert figures["dvbe_error_pct"] == pytest.approx(abs(dvbe_pct), abs=1e-3)
    assert figures["dvbe_signed_pct"] == pytest.approx(dvbe_pct, abs=1e-3)
    assert figures["resistor_voltage_error_pct"] == pytest.approx(abs(across_pct), abs=1e-3)
    assert figures["resistor_voltage_signed_pct"] == pytest.approx(across_pct, abs=1e-3)
    assert figures["veb1_v"] == pytest.approx(0.68, abs=1e-6)
    assert figures["veb2_v"] == pytest.approx(0.68 - dvbe, abs=1e-6)


# ============================================================================
# unused_output.sp
# ============================================================================

TOY_HELD3_UA = 1.2      # IOUT3 of toy_unused.spice
TOY_OPEN_V   = SUPPLY   # where an open IOUT3 of the toy settles


def _pulls(values):
    return {f"pull{index}": value for index, value in enumerate(values)}


# the largest pull first or last, and of either sign
@pytest.mark.parametrize("pulls", [(-0.02, 0.01, 0.005), (0.005, 0.01, -0.02), (0.02, -0.01, 0.005),
                                   (0.005, -0.01, 0.02)])
def test_unused_output_shift_meets_the_largest_pull(tmp_path, pulls):
    figures = run_bench("unused_output", toy("toy_unused.spice", **_pulls(pulls)), tmp_path)
    largest = max(pulls, key=abs)
    assert figures["open_shift_pct"] == pytest.approx(100 * largest * (TOY_OPEN_V - 0.6), abs=1e-3)
    assert figures["tied_shift_pct"] == pytest.approx(100 * largest * -0.6, abs=1e-3)
    assert figures["open_output_v"] == pytest.approx(TOY_OPEN_V, abs=0.01)


def test_unused_output_supply_change_meets_the_branches(tmp_path):
    pulls = (0.01, -0.02, 0.005)
    figures = run_bench("unused_output", toy("toy_unused.spice", **_pulls(pulls)), tmp_path)
    others = sum(current * pull for current, pull in zip(TOY_UA, pulls))
    assert figures["held_supply_ua"] == pytest.approx(sum(TOY_UA[:3]) + TOY_HELD3_UA + 3.0, rel=1e-5)
    assert figures["open_supply_change_ua"] == pytest.approx(others * (TOY_OPEN_V - 0.6) - TOY_HELD3_UA, abs=1e-4)
    assert figures["tied_supply_change_ua"] == pytest.approx(others * -0.6, abs=1e-4)
    assert figures["tied_output3_ua"] == pytest.approx(TOY_HELD3_UA, rel=1e-4)


# ============================================================================
# Schematic at tt and 27 C against second simulations
# ============================================================================

def test_line_sensitivity_meets_one_dc_sweep(schematic_runs, tmp_path):
    figures, run = schematic_runs["line"]
    swept = second_run(run, "cross_line.sp", tmp_path)
    assert [swept["low_v"], swept["middle_v"], swept["high_v"]] == pytest.approx([1.62, SUPPLY, 1.98], abs=1e-9)
    sweep = max(100 * abs(swept[f"change{index}"]) / swept[f"middle{index}"] / 0.36 for index in range(4))
    assert figures["line_sensitivity_pct_per_v"] == pytest.approx(sweep, rel=0.01)


def test_psrr_meets_a_sine_on_the_supply(schematic_runs, tmp_path):
    figures, run = schematic_runs["psrr"]
    ripple = second_run(run, "cross_psrr.sp", tmp_path)
    supply = math.hypot(ripple["supply_sine"], ripple["supply_cosine"])
    assert supply == pytest.approx(10e-3, rel=0.01)
    worst = min(20 * math.log10((supply / SUPPLY)
                                / (math.hypot(ripple[f"sine{index}"], ripple[f"cosine{index}"]) / ripple[f"on{index}"]))
                for index in range(4))
    assert figures["psrr_1mhz_db"] == pytest.approx(worst, abs=1.0)


def test_compliance_meets_separate_operating_points(schematic_runs, tmp_path):
    figures, run = schematic_runs["compliance"]
    edge = figures["compliance_v"]
    points = second_run(run, "cross_compliance.sp", tmp_path, edge=edge)
    assert points["edge_v"] == pytest.approx(edge, abs=1e-9)
    assert points["above_v"] == pytest.approx(edge + 0.02, abs=1e-9)
    shifts = {where: [abs(points[f"{where}{index}"] / points[f"on{index}"] - 1) for index in range(4)]
              for where in ("edge", "above")}
    assert max(shifts["edge"]) <= 0.01, shifts
    assert max(shifts["above"]) > 0.01, shifts


def test_output_mismatch_meets_the_pelgrom_estimate(tmp_path):
    figures = schematic_sim(["mismatch"], tmp_path, samples=30)["mismatch"][0]
    unit = mirror.check(mirror.CELLS["ptat_bias_pmos"])
    point = mos.operating_point("p", unit["width"], unit["length"], analysis.q1_current(27), "tt", 27, vds=0.35)
    hand = mos.sigma_current_pct(point, mos.sigma_vt("p", unit["width"], unit["length"])) * math.sqrt(3 / 4)

    # The kit's VTH spread moves VSG by about three quarters of itself at
    # this bias, and 30 samples leave each sigma about 13 % uncertain.
    sampled = math.sqrt(sum(figures[f"output{index}_deviation_pct"] ** 2 for index in range(4)) / 4)
    assert 0.5 < sampled / hand < 1.3, (figures, hand)


def test_unused_output_meets_the_supply_bench(tmp_path):
    printed = signoff_sim.run(["unused_output", "supply"], schematic=True, temps=[27], folder=tmp_path)
    unused = signoff_sim.at_supply(printed["unused_output"])[27.0]
    supply = signoff_sim.at_supply(printed["supply"])[27.0]

    # the reference case is the supply bench at a looser reltol
    assert unused["held_supply_ua"] == pytest.approx(supply["supply_current_ua"], rel=1e-4)

    # an open output stops its own current and moves nothing else, so the
    # supply falls by that current, about 1 uA
    assert 0.9 < unused["held_output3_ua"] < 1.1
    assert unused["open_supply_change_ua"] == pytest.approx(-unused["held_output3_ua"], rel=0.01)
    assert unused["open_output_v"] == pytest.approx(SUPPLY, abs=0.01)
    assert abs(unused["tied_supply_change_ua"]) < 0.01
    assert unused["tied_output3_ua"] == pytest.approx(unused["held_output3_ua"], rel=0.01)
