# ============================================================================
# spread.py    sampled VSG spread of one mirror unit against Pelgrom
# ============================================================================

import tempfile
from datetime import datetime, timezone
from pathlib import Path

from oshprim import mos, spice

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
WIDTH    = 7.5
LENGTH   = 20.0
SAMPLES  = 300
SEED     = 1
CURRENTS = (1e-9, 0.66e-6, 1e-6, 1.7e-6, 10e-6)
REPORT   = Path(__file__).with_name("spread.md")

DECK = """* spread of VSG over mismatch samples
{header}
xunit gate gate vdd vdd {device} w={width} l={length}
vdd vdd 0 1.8
ibias gate 0 {current}
.control
setseed {seed}
let total = 0
let squares = 0
repeat {samples}
  reset
  op
  let vsg = 1.8 - v(gate)
  let total = total + vsg
  let squares = squares + vsg * vsg
end
let sigma = sqrt(squares / {samples} - (total / {samples}) ^ 2)
echo "sigma_v = $&sigma"
.endc
.end
"""


def sampled_sigma(current, folder):
    header = mos.header("tt", 27.0).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    deck = DECK.format(header=header, device=mos.DEVICES["p"], width=WIDTH, length=LENGTH, current=current,
                       seed=SEED, samples=SAMPLES)
    output = spice.ngspice(deck, folder, mos.SPICE_INIT)
    found = [line.split("=")[1] for line in output.splitlines() if line.startswith("sigma_v =")]
    if len(found) != 1:
        raise SystemExit(f"spread: no sigma printed at {current:g} A, see {folder}/run.log")
    return float(found[0])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main():
    first_order = mos.sigma_vt("p", WIDTH, LENGTH)
    rows = []
    with tempfile.TemporaryDirectory(prefix="oshprim_spread_") as scratch:
        for current in CURRENTS:
            point = mos.operating_point("p", WIDTH, LENGTH, current, "tt", 27.0, vds=0.8)
            sigma = sampled_sigma(current, Path(scratch))
            rows.append(f"| {current * 1e6:g} | {point.gm_id:.2f} | {1e3 * sigma:.3f} | {sigma / first_order:.2f} |")

    stamp = datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y")
    REPORT.write_text("\n".join([
        "# Sampled VSG spread of the mirror unit",
        "",
        "This page is written by `studies/mirror_sizing/spread.py` and is replaced on every run.",
        "",
        f"A diode-connected {WIDTH:g} x {LENGTH:g} um pfet_01v8_lvt is run over {SAMPLES} mismatch samples "
        f"(ngspice seed {SEED}) at tt and 27 C, with the model header that signoff writes. The first-order "
        f"Pelgrom sigma of its VT is {1e3 * first_order:.3f} mV (the kit's 10.89 mV um over the square root "
        "of the gate area). If the kit's VT shift moved VSG one for one, the sampled sigma of VSG would equal it.",
        "",
        f"Run: `.venv/bin/python studies/mirror_sizing/spread.py`, {stamp}.",
        "",
        "## 1. Spread against current",
        "",
        "The table below gives the sampled sigma of VSG at each bias current and its ratio to the first-order "
        "figure. A 300-sample sigma is about 4 % uncertain, one sigma.",
        "",
        "| current (uA) | gm/ID (1/V) | sigma of VSG (mV) | ratio |",
        "|---|---|---|---|",
        *rows,
        "",
    ]))
    print(f"spread: wrote {REPORT}")


if __name__ == "__main__":
    main()
