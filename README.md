# oshprim

oshprim draws compact SKY130 layout primitives and, from them, `ptat_bias`, a self-starting PTAT reference with four 1.0 uA bias outputs for placing beside an analog block. Every cell is written as a jinja2 SPICE template and a Python generator that writes Magic Tcl. The generator places the kit's devices through Magic's own device generators and draws the arrays, rings, straps and pins above them.

## 1. Cells

The cells below are planned. The state column says which checks of `signoff` pass on each; every item still open is kept in `signoff/pending`, which CI prints.

| cell | contents | state |
|---|---|---|
| pnp_array | 3 x 3 units of sky130_fd_pr__pnp_05v5_W3p40L3p40 at the kit's 6.44 um step, Q1 in the centre and eight Q2 units around it, outer p+ guard ring | DRC, LVS, extraction and its own dVBE row pass |
| guard_ring | closed p+ rings on VSS and n+ rings in n-well on VDD around any box, drawn by every primitive; checked as a diode-connected pfet_01v8_lvt in an n+ ring inside a p+ ring | DRC, LVS and the guard-ring check pass |
| resistor_array | interdigitated res_xhigh_po units with dummies and ring | not built |
| mim_tile | abutting cap_mim_m3_1 tile | not built |
| mirror | PMOS bank with cascodes, NMOS pair and tail | not built |
| ptat_bias | amplifier-assisted dVBE core and four cascoded outputs | not built |

## 2. Set-up and use

Two commands do all set-up on a fresh machine, from the project's root. The first builds every view and runs sign-off on it, and the second runs the tests before the same sign-off.

| command | does |
|---|---|
| `make` | creates `.venv` with the Python packages of `pyproject.toml`, builds every view into `build/`, and runs `signoff run signoff/ptat_bias.toml` |
| `make test` | the same set-up and views, then pytest, the guard-ring check and the sign-off run, and prints `signoff/pending` |

CI runs `bash .ci/run`, which installs what is missing from Debian's packages, checks for the tools below, and calls `make test`.

## 3. Tools

The flow needs the tools listed below on PATH, with the sky130A kit under `$PDK_ROOT`.

| tool | used for |
|---|---|
| `signoff` | DRC, LVS, extraction, the benches over corners, the faults and the lock; the project's sign-off |
| Magic | the layout generators, through `magic::gencell` |
| netgen, ngspice, KLayout | called by `signoff`; KLayout's Python module also reads the GDS for the guard-ring check |
| Python 3.11 | the generators, the hand analysis and the tests |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 4. Layout of the repository

| folder | holds |
|---|---|
| `oshprim/templates/` | jinja2 SPICE templates, one per primitive |
| `oshprim/layout/` | the Magic Tcl writers, one per primitive |
| `oshprim/checks/` | the guard-ring check |
| `oshprim/analysis.py` | the hand analysis |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs written here, `fixtures/` for files from elsewhere and `faults/` for the planted faults |
| `doc/` | datasheet and design review table |
