# ============================================================================
# spice.py    render the jinja2 SPICE templates and run ngspice
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

_ENVIRONMENT = Environment(loader=PackageLoader("oshprim"), undefined=StrictUndefined,
                           keep_trailing_newline=True)

# ----------------------------------------------------------------------------
# ngspice output that voids a run
# ----------------------------------------------------------------------------
# A singular matrix on the first Newton pass is only a warning when gmin
# stepping then converges. Once source stepping fails too, ngspice falls
# back on a transient operating point, which is not trusted.
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|\berror:|simulation\(s\) aborted|"
                     r"simulation interrupted|interrupted due to error|timestep too small|no convergence|"
                     r"source stepping failed|no such (command|vector)|is not a valid .* line, ignored|"
                     r"undefined parameter|unable to open input file|could not find a valid modelname|"
                     r"too (few|many) parameters for subcircuit", re.I)

SPICE_INIT = ("set ngbehavior=hsa", "set num_threads=1")


class SimulationError(RuntimeError):
    """An ngspice run that gave nothing to trust."""


def render(cell, **values):
    return _ENVIRONMENT.get_template(f"{cell}.spice.j2").render(**values)


def ngspice(deck, folder, init=SPICE_INIT):
    """Runs deck in batch in folder with one thread and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SimulationError(f"ngspice did not start in {folder}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        why = failures[0] if failures else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {why}")
    return result.stdout
