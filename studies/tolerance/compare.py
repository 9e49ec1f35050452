# ============================================================================
# compare.py    mismatch figures against the deck's reltol
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from oshprim import spice
from oshprim.bench import RAILS_GLOB, BenchError, check_rails, parse_figures

REPORT    = Path(__file__).with_name("report.md")
RELTOLS   = ("1e-3", "1e-4", "1e-5", "2e-6", "1e-6")
REFERENCE = "1e-5"                      # the reltol the benches use
SEEDED    = "1e-6 from node sets"       # second pass, every node set at the 1e-3 point
FIGURES   = tuple(f"output{number}_deviation_pct" for number in range(4))
OPTIONS   = re.compile(r"^\.options\s.*$", re.M)
NODESET   = re.compile(r"^\.nodeset\s.*$\n?", re.M)
NODE      = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def _deck(restored):
    deck = (restored / "run.sp").read_text()
    if len(OPTIONS.findall(deck)) != 1:
        raise BenchError(f"{restored}/run.sp holds no single .options line")
    return deck


def _simulate(deck, restored, folder):
    """Figures of one deck, or the ngspice line that voided it."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(RAILS_GLOB):
        stale.unlink()
    shutil.copy(restored / "netlist.spice", folder / "netlist.spice")
    try:
        figures = parse_figures(spice.ngspice(deck, folder))
        check_rails(folder)
    except (spice.SimulationError, BenchError) as error:
        return {}, str(error).rpartition(": ")[2]
    if missing := [name for name in FIGURES if name not in figures]:
        return {}, f"{missing[0]} is not printed"
    return figures, ""


def _at(deck, reltol):
    return OPTIONS.sub(f".options reltol={reltol} abstol=1e-15 vntol=1e-8", deck)


def _node_sets(folder):
    """.nodeset lines for every node of the cell in the rails file of folder."""
    lines = []
    for line in (folder / "rails.txt").read_text().splitlines():
        match = NODE.match(line)
        if match and match[1].lower().startswith("xdut.") and not match[1].endswith("#branch"):
            lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise BenchError(f"{folder}/rails.txt holds no node of the cell")
    return "\n".join(lines) + "\n"


def sweep(restored, base):
    """{reltol: (figures, why)} of one sample, the seeded pass included."""
    deck = _deck(restored)
    results = {reltol: _simulate(_at(deck, reltol), restored, base / reltol) for reltol in RELTOLS}
    if results[RELTOLS[0]][1]:
        results[SEEDED] = ({}, f"no point at {RELTOLS[0]} to start from")
        return results
    seeded = NODESET.sub("", _at(deck, "1e-6"))
    seeded = OPTIONS.sub(lambda match: _node_sets(base / RELTOLS[0]) + match[0], seeded)
    results[SEEDED] = _simulate(seeded, restored, base / "seeded")
    return results


def _sample_order(item):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", item[0])]


def largest_difference(results, reltol):
    """Largest deviation difference, in points, from the reference run of the same sample."""
    pairs = [(runs[reltol][0], runs[REFERENCE][0]) for runs in results.values()
             if runs[reltol][0] and runs[REFERENCE][0]]
    if not pairs:
        return None
    return max(abs(run[name] - reference[name]) for run, reference in pairs for name in FIGURES)


def main(argv):
    if "--" not in argv or argv.index("--") in (0, len(argv) - 1):
        print("usage: compare.py SIGNOFF_SIM_COMMAND_WORDS... -- RESTORED_FOLDER...", file=sys.stderr)
        return 2
    split = argv.index("--")
    command, folders = " ".join(argv[:split]), [Path(text) for text in argv[split + 1:]]
    for folder in folders:
        if not (folder / "run.sp").is_file() or not (folder / "netlist.spice").is_file():
            print(f"compare.py: {folder} holds no run.sp and netlist.spice", file=sys.stderr)
            return 1

    # one ngspice thread a sample
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        jobs = {folder.parent.name: pool.submit(sweep, folder, Path("build/tolerance") / folder.parent.name)
                for folder in folders}
        results = {sample: job.result() for sample, job in sorted(jobs.items(), key=_sample_order)}

    methods = (*RELTOLS, SEEDED)
    counts, failures = [], []
    for method in methods:
        converged = sum(not runs[method][1] for runs in results.values())
        difference = largest_difference(results, method)
        shown = "" if difference is None else f"{difference:.3g}"
        counts.append(f"| {method} | {converged} of {len(results)} | {shown} |")
        failures += [f"| {sample} | {method} | {runs[method][1]} |" for sample, runs in results.items()
                     if runs[method][1]]

    reference_failed = sum(bool(runs[REFERENCE][1]) for runs in results.values())
    tight_failed = sum(bool(runs["1e-6"][1]) for runs in results.values())
    seeded_failed = sum(bool(runs[SEEDED][1]) for runs in results.values())
    spread = max((largest_difference(results, method) or 0.0) for method in RELTOLS)
    findings = [
        f"- At reltol 1e-6, {tight_failed} of {len(results)} samples gave no trusted operating point, "
        f"and {seeded_failed} of {len(results)} gave none with every node set at the 1e-3 point.",
        f"- At reltol {REFERENCE}, {reference_failed} of {len(results)} samples failed.",
        f"- Where a run converged, its deviations lie within {spread:.3g} points of the {REFERENCE} run "
        f"of the same sample, against a limit of 3 %. The figures are printed to six digits, so 1e-06 "
        f"is one step of the last digit.",
    ]

    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.split("\n")
    banner = next((line.strip(" *") for line in version if "ngspice-" in line), "ngspice")
    REPORT.write_text("\n".join([
        "# Operating-point tolerance of the mismatch bench after extraction",
        "",
        "This page is written by `studies/tolerance/compare.py` and is replaced on every run.",
        "",
        "The DC benches ask for reltol 1e-6 on the schematic, where the figures differ by parts in 1e4. "
        "The extracted netlist of ptat_bias holds about 3,000 resistors, some of a few hundredths of an "
        "ohm. Each sample deck of the mismatch row is rerun below with only its `.options` line changed "
        "(abstol 1e-15 and vntol 1e-8 kept), and once more at 1e-6 with a node set on every node of the "
        "cell at the 1e-3 point. A run counts only when ngspice reports no failure, source stepping "
        "included, and every node lies within the supply.",
        "",
        "## 1. Run",
        "",
        "The sample folders come from the signoff command below.",
        "",
        "| item | value |",
        "|---|---|",
        f"| samples | `{command}` |",
        f"| folders | {len(folders)}, `{folders[0].parent.parent}/` |",
        f"| rerun | `.venv/bin/python studies/tolerance/compare.py {command} -- FOLDERS` |",
        f"| simulator | {banner} |",
        "",
        "## 2. Convergence and agreement",
        "",
        f"The table gives, for each setting, the samples that converged and the largest difference of "
        f"any output's deviation from the run at reltol {REFERENCE} of the same sample, in points.",
        "",
        "| setting | converged | largest difference |",
        "|---|---|---|",
        *counts,
        "",
        "## 3. Runs without a trusted point",
        "",
        "The runs below are void, each with the line that voided it.",
        "",
        "| sample | setting | line |",
        "|---|---|---|",
        *(failures or ["| none | | |"]),
        "",
        "## 4. Finding",
        "",
        *findings,
        "",
    ]))
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
