# ============================================================================
# signoff_sim.py    figures that signoff sim prints, for the tests
# ============================================================================

import re
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ptat_bias.toml"

_LINE  = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
_SIGMA = re.compile(r"\(sigma ([-+.\deE]+)\)")


def run(benches, corner="tt", schematic=False, temps=None, samples=0, folder=None):
    """{bench: {(temp, vdd): figures}} of one corner. With samples, the line
    over the samples, each figure its sigma; else the nominal line. vdd is
    None at the corner's own supply."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    if temps:
        command += ["--at", "temp=" + ",".join(f"{temp:g}" for temp in temps)]
    if folder is not None:
        command += ["--out", str(folder), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert ("Schematic of" if schematic else "Extracted netlists") in log, log
    return parse(done.stdout, benches, corner, samples)


def parse(output, benches, corner="tt", samples=0):
    """The figures of benches in what signoff sim printed, as run() gives them."""
    found = {bench: {} for bench in benches}
    for line in output.splitlines():
        match = _LINE.match(line)
        if not match or match[1] not in found or match[2] != corner or bool(match[4]) != (samples > 0):
            continue
        where = dict(item.split("=") for item in match[3].split())
        key = (float(where.get("temp", 27)), float(where["vdd"]) if "vdd" in where else None)
        figures = {}
        for item in match[5].split(", "):
            name, _, value = item.partition("=")
            sigma = _SIGMA.search(value)
            figures[name] = float(sigma[1]) if sigma else float(value)
        found[match[1]][key] = figures
    for bench, points in found.items():
        assert points, f"signoff sim printed no figures of {bench}\n{output}"
    return found


def at_supply(points):
    """{temp: figures} of the runs at the corner's own supply."""
    return {temp: figures for (temp, vdd), figures in points.items() if vdd is None}
