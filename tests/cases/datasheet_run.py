# ============================================================================
# datasheet_run.py    small signoff run folder for the datasheet plots
# ============================================================================

import csv
import statistics
from pathlib import Path

TEMPERATURES = (-40, 27, 125)
SUPPLIES     = (1.62, 1.8, 1.98)
CORNERS      = ("tt", "ss")
SAMPLES      = 4

# ----------------------------------------------------------------------------
# Figures of the case
# ----------------------------------------------------------------------------
# Output k carries 1 uA (1 + 0.001 k) at 27 C, 1.8 V and tt; the ss corner
# adds 1 %, temperature 0.5 %/K and supply 0.2 %/V.
def currents(corner, temp, vdd):
    scale = (1 + 0.01 * (corner == "ss")) * (1 + 0.005 * (temp - 27)) * (1 + 0.002 * (vdd - 1.8))
    return [round(scale * (1 + 0.001 * index), 6) for index in range(4)]


# sample n of output k deviates by (k - 1.5) ((n - 1.5) / 4 + 0.1) % times
# the factor of its point, so each output has a mean of its own
DEVIATIONS      = [[(index - 1.5) * ((sample - 1.5) / 4 + 0.1) for index in range(4)] for sample in range(SAMPLES)]
MISMATCH_POINTS = ("tt temp=27", "tt temp=-40")

# a linear rise to the on state over RISE_US, every output alike, so the
# 90 % point is the first time step at or past 0.9 RISE_US
RISE_US    = 10.0
STEP_US    = 0.1
WINDOW_US  = 20.0
ON_STATE   = (1.0e-6, 1.01e-6, 0.99e-6, 1.02e-6)
RISE_90_US = 9.05


def spread(samples):
    mean = statistics.mean(samples)
    sigma = statistics.stdev(samples)
    return mean - 3 * sigma, mean + 3 * sigma


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------
def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{line}\n" for line in lines))


def waveform_text(on_states=ON_STATE):
    names = ["time", "v(vdd)", "i(vout0)", "i(vout1)", "i(vout2)", "i(vout3)",
             "on_state0", "on_state1", "on_state2", "on_state3"]
    lines = [" ".join(f"{name:<15}" for name in names)]
    points = int(round(WINDOW_US / STEP_US))
    for index in range(points + 1):
        time_us = STEP_US * index + 0.05
        share = min(time_us / RISE_US, 1.0)
        row = [1e-6 * time_us, 1.8 * share, *(share * state for state in on_states), *on_states]
        lines.append(" ".join(f"{value: .8e}" for value in row))
    return "\n".join(lines) + "\n"


def write(root, startup_us=(5.0, RISE_90_US), mismatch_factors=(1.0, 2.0), mismatch_scale=1.0):
    """A run folder under root with every row that the datasheet reads.
    startup_us gives the times of the startup points tt temp=27 and
    tt temp=27 vdd=1.62; the slower one carries the waveform.
    mismatch_factors scale the samples of the two mismatch points, and
    mismatch_scale the mean +- 3 sigma written into values.csv."""
    spec = Path(root) / "spec"
    rows = []

    for corner in CORNERS:
        for temp in TEMPERATURES:
            where = f"{corner} temp={temp} vdd=1.8"
            values = currents(corner, temp, 1.8)
            rows += [("output_current_temperature", where, value, "uA") for value in values]
            write_log(spec / "supply" / folder_name(where),
                      [f"output_current_ua = {value}" for value in values] + ["supply_current_ua = 7.5"])
        for vdd in SUPPLIES:
            where = f"{corner} temp=27 vdd={vdd}"
            values = currents(corner, 27, vdd)
            rows += [("output_current_supply", where, value, "uA") for value in values]
            write_log(spec / "supply" / folder_name(where),
                      [f"output_current_ua = {value}" for value in values] + ["supply_current_ua = 7.5"])

    startups = {"tt temp=27": startup_us[0], "tt temp=27 vdd=1.62": startup_us[1]}
    for where, time_us in startups.items():
        row = "startup_time_supply" if "vdd" in where else "startup_time"
        rows.append((row, where, time_us, "us"))
        folder = spec / "startup" / folder_name(where)
        write_log(folder, [f"startup_time_us = {time_us}", "window_us = 40", "settling_time_us = 11"])
        if time_us == max(startup_us):
            (folder / "restored").mkdir(parents=True, exist_ok=True)
            (folder / "restored" / "startup_wave.txt").write_text(waveform_text())

    for where, factor in zip(MISMATCH_POINTS, mismatch_factors):
        for sample in range(SAMPLES):
            folder = spec / "mismatch" / f"{folder_name(where)}_sample_{sample + 1}"
            write_log(folder, [f"output{index}_deviation_pct = {factor * DEVIATIONS[sample][index]}"
                               for index in range(4)] + ["output0_current_ua = 1.0"])
        for index in range(4):
            samples = [factor * DEVIATIONS[sample][index] for sample in range(SAMPLES)]
            for value in spread(samples):
                rows.append((f"output{index}_mismatch", f"{where}, 3sigma of {SAMPLES} samples",
                             mismatch_scale * value, "%"))

    spec.mkdir(parents=True, exist_ok=True)
    with (spec / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value, unit in rows:
            writer.writerow([row, where, value, unit, "layout"])
    return Path(root)
