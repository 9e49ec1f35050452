# oshprim

oshprim draws compact SKY130 layout primitives and, from them, `ptat_bias`, a self-starting PTAT reference with four 1.0 uA bias outputs for placing beside an analog block. Every cell is written as a jinja2 SPICE template and a Python generator that writes Magic Tcl. The generator places the kit's devices through Magic's own device generators and draws the arrays, rings, straps and pins above them.

## 1. Cells

The cells are listed below. Areas are the bounding boxes that `signoff run signoff/ptat_bias.toml` reports as CELL.area_um2 in the run of `make test`. The state column says which checks of `signoff` pass on each cell, and every item still open is kept in `signoff/pending`, which CI prints.

| cell | contents | area (um2) | state |
|---|---|---|---|
| pnp_array | 3 x 3 units of sky130_fd_pr__pnp_05v5_W3p40L3p40 at the kit's 6.44 um step, Q1 in the centre and eight Q2 units around it, outer p+ guard ring | 470.46 | DRC, LVS, extraction and its own dVBE row pass |
| guard_ring | closed p+ rings on VSS and n+ rings in n-well on VDD around any box, drawn by every primitive; checked as a diode-connected pfet_01v8_lvt in an n+ ring inside a p+ ring | 33.30 | DRC, LVS and the guard-ring check pass |
| resistor_array | R of the core, eight sky130_fd_pr__res_xhigh_po_0p69 units (l = 2.09 um) in series by metal2 straps, pattern DAAAAAAAAD, dummies on VSS, p+ ring; 52.45 kOhm at tt, 27 C | 111.03 | DRC, LVS, extraction and its resistance row pass |
| resistor_pair | two resistors of eight such units interleaved as DABABABABABABABABD, for the trimmed taps | 188.54 | DRC, LVS, extraction and its resistance rows pass |
| mim_tile | one 15.66 x 15.66 um sky130_fd_pr__cap_mim_m3_1 tile, 499.9 fF, bottom plate on metal3 and top plate on metal4, abutting on all four sides | 300.29 | DRC, LVS, extraction and its capacitance row pass |
| mim_tile_2x2 | four mim_tile abutted, 2.0 pF | 1201.2 | DRC, LVS, extraction and its capacitance row pass |
| mirror | PMOS bank of ptat_bias, four cascoded outputs and a diode-connected input of sky130_fd_pr__pfet_01v8_lvt, 7.5 x 20 um units under 7.5 x 1 um cascodes, pattern DABICED, dummies on VDD, n+ ring | 1923.1 | DRC, LVS, extraction and its mismatch and error rows pass |
| mirror_nmos | NMOS side of the amplifier, the input pair in common centroid with the tail, the tail's diode, the start-up detector and the start-up device, sky130_fd_pr__nfet_01v8_lvt units of 5 x 5 um, pattern DKNABTBANSD, p+ ring | 1120.3 | DRC, LVS, extraction and its start-up rows pass |
| ptat_bias_pmos | PMOS bank of ptat_bias: the two core sources, the tail copy and the four outputs, 7.5 x 20 um pfet_01v8_lvt units under 7.5 x 1 um cascodes, the Q2-side source 7.68 um wide, pattern DCAETFBGD, n+ ring | 2605.3 | DRC, LVS and extraction pass; measured inside ptat_bias |
| ptat_bias_load | OTA load pair (2 x 20 um), the cascode-bias diode (0.5 x 20 um) and the detector pull-up (0.42 x 20 um), pattern DLPUMD, n+ ring | 630.21 | DRC, LVS and extraction pass; measured inside ptat_bias |
| ptat_bias_nmos | OTA pair (four units a side) in common centroid with the tail and its diode, the detector, the start-up devices on PG and PC and the cascode-bias sink, 5 x 5 um nfet_01v8_lvt units, pattern DPKNABABTBABANSRD, p+ ring | 1696.1 | DRC, LVS and extraction pass; measured inside ptat_bias |
| ptat_bias | amplifier-assisted dVBE core with self-start and four cascoded 1.0 uA outputs, assembled from the cells above (sections 1.6 and 1.7), 133.16 x 49.51 um | 6592.8 | DRC, LVS, extraction and the guard-ring check pass; every row met after extraction except those in `signoff/pending` |

### 1.1 Ports

The passive cells have the ports below. A resistor runs from its port 0 to its port 1.

| cell | ports |
|---|---|
| resistor_array | A0 A1 VSS |
| resistor_pair | A0 A1 B0 B1 VSS |
| mim_tile, mim_tile_2x2 | TOP (metal4) BOT (metal3) |
| mirror | VDD OUT0 OUT1 OUT2 OUT3 PC PG |
| mirror_nmos | VSS DET INA INB NB OUTA OUTB PG TAIL |
| ptat_bias_pmos | VDD E1 IOUT0 IOUT1 IOUT2 IOUT3 NB PC PG S2 |
| ptat_bias_load | VDD DET NB OUTA PC PG |
| ptat_bias_nmos | VSS DET E1 NB OUTA PC PG S2 TAIL |
| ptat_bias | VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 (iout0 to iout3 of the specification) |

### 1.2 Generator parameters

The generators refuse a parameter outside the ranges below with a message that names it.

| generator | parameter | default | range |
|---|---|---|---|
| resistor_array | width | 0.69 um | 0.69 um only (sky130_fd_pr__res_xhigh_po_0p69) |
| resistor_array | length | 2.09 um | 0.51 to 20 um on a 0.01 um grid |
| resistor_array | pattern | DAAAAAAAAD | D at both ends and nowhere else, resistors A, B, C, E, F in order |
| mim_tile | width, length | 15.66 um | 2 to 30 um on a 0.005 um grid |
| mim_tile | columns, rows | 1 | 1 to 8 |
| mirror | kind | p | p (pfet_01v8_lvt in an n+ ring) or n (nfet_01v8_lvt in a p+ ring) |
| mirror | width | 7.5 um | 0.42 to 100 um a finger, on a 0.01 um grid |
| mirror | length | 20 um | 0.35 um (p) or 0.15 um (n) to 20.2 um, on a 0.01 um grid |
| mirror | cascode | 1.0 um | cascode length in the same range, or none for no cascode row |
| mirror | fingers | 1 | odd, 1 to 9, and at least 0.86 um a finger above one finger |
| mirror | stack | 1 | 1 or 2 devices in series in each unit, with a tap row between them |
| mirror | pattern | DABICED | D at both ends and nowhere else, at most 40 units; it sets the units of every device |
| mirror | widths | none | the finger width of single devices, in the same range |
| mirror | nets | the bank's | gate, drain, source and cascode gate of every device; PMOS sources on VDD |
| mirror | centroid | none | groups of devices that must share one centroid |
| mirror | unmatched | none | PMOS devices whose source may be a net other than VDD; none of them in a centroid group |
| ptat_bias | pc_tiles | 4 | mim_tile from PC to VDD, 0 to 4 |
| ptat_bias | pg_tiles | 1 | mim_tile from PG to VDD, 0 to 2 (at most 1 pF) on the schematic; the layout holds 0 or 1 |

### 1.3 Temperature of the xhigh_po body, and the two model sets of the kit

Every figure of this project comes from the model set that signoff loads, `libs.tech/combined` of the kit. There the xhigh_po body takes its temperature coefficients from a model, `resbody` with tc1 = -1.47e-3 - 5e-7 rs (rs = 2000 ohm/sq at the typical corner, so tc1 = -2.47e-3) and tc2 = 2.7e-6, and ngspice leaves that model unused on a resistor whose value is an expression, so the body is flat over temperature in a plain simulation with this set (google/skywater-pdk issue 169). `python -m oshprim.bench DECK` runs a deck as a signoff command bench and restores it. It copies `$SIGNOFF_NETLIST`, points each xhigh_po instance at a wrapper of the kit device whose body length is scaled by 1 + tc1 (T - 25) + tc2 (T - 25)^2 at `$SIGNOFF_TEMP`, with tc1, tc2 and tnom read from the kit's resistor models in `$SIGNOFF_HEADER`, and runs the deck on that copy. `--flat` also runs the netlist unchanged and prints its figures with the suffix `_flat`, and `--compare CELL` adds the hand figures of `oshprim/passives.py`. Every bench of ptat_bias runs through it.

The kit's other model set, `libs.tech/ngspice` with the device files of `libs.ref/sky130_fd_pr/spice`, puts tc1 = -1.47e-3 and tc2 = 2.7e-6 on the body as instance parameters, and ngspice applies them. A client simulating ptat_bias with that set sees a weaker slope: 0.7105, 1.0116 and 1.5113 uA at -40, 27 and 125 C (ss, tt and ff), where the set that signoff loads gives 0.6605, 0.9969 and 1.6870 uA (mean of the four outputs at 1.8 V on the schematic, `studies/model_sets/report.md`, written by `studies/model_sets/compare.py`). `oshprim.bench` refuses a header that loads any file of that set, by `.lib` or `.include`, with a message that names the file, because its restoration would count the coefficient twice (`tests/test_bench.py`).

### 1.4 Extraction of the MIM tile

Magic's sky130A extraction counts the metal4 to metal3 overlap (84 aF/um2 and 70.5 aF/um of edge) straight through the capm plate. With the kit generator's full via3 array over the plate this adds 24.3 fF to a 499.9 fF tile, 4.9 % more than the kit's own model gives. The tile therefore contacts its top plate through one column of via3 under a 0.33 um metal4 strip (the generator's `ccov` at its least), which leaves 4.6 fF of this coupling in the extracted netlist. The spreading resistance of the top plate towards that column is modelled neither by the kit nor by the extraction.

### 1.5 Mirror units and their match

Each mirror unit is a kit device placed through Magic's generator and turned a quarter, so that the channel runs up the row and the units stand side by side. A cascode sits on top of its unit, and two series devices, when asked for, stack below it with a well or substrate tap row between them. Sources and gates of the main devices reach metal3 tracks under the row on metal2 risers, and drains and cascode gates reach tracks over it. A net that lands on both sides is joined at the right end of the row, and a net of the ring goes straight to the ring.

The unit of the bank was sized from gm/ID tables of one kit device (`oshprim/mos.py`, study in `studies/mirror_sizing/`). A 7.5 x 20 um pfet_01v8_lvt runs at gm/ID = 6.06 /V and VSG = 0.817 V at tt, 27 C and 1.0 uA, and its first-order Pelgrom 3 sigma of one output against the mean of four is 2.04 % at the worst point (ss, -40 C, 0.66 uA). Two such devices in series would halve that, at twice the area and 0.14 V more of VSG. The single unit was kept, because the sampled spread below leaves the rows with over a third of the limit to spare.

The bench `benches/mirror.sp` feeds the input with the current of one core source at each temperature, (kT/q) ln 8 over R with the kit's R(T), divided by the 1.0242 by which the Q2-side source exceeds it (0.664, 1.001 and 1.692 uA at -40, 27 and 125 C, `oshprim.analysis.q1_current`). It holds the cascode gate 0.1 V under PG, which keeps both input devices saturated at every corner, and holds the outputs at the input's drain voltage, or at 0.6 V for the stretch rows. The kit's VTH spread does not move VSG one for one. Over 300 samples of one unit at tt, 27 C the sigma of VSG is 0.71 to 0.78 of the first-order Pelgrom figure between 0.66 and 1.7 uA (`studies/mirror_sizing/spread.md`), so the sampled output spread is smaller by the same factor. `tests/test_signoff_benches.py` holds the ratio of the bank's sampled sigma to the first-order figure between 0.5 and 1.3 at tt, 27 C.

The bench `benches/mirror_nmos.sp` feeds the tail's diode with the same current and sets both inputs at VEB of one PNP unit. It reads the start-up device's current into PG at 1.0 V with its gate at 0 V and at VDD, the tail current against half of the diode's current, and the pair's input offset from its current imbalance and a 1 mV step.

### 1.6 The PTAT core

Two matched PMOS sources feed Q1 (one PNP unit, node E1) and the top of R (node S2), under which the eight Q2 units sit (node E2). The OTA compares S2 with E1 and drives the gate line PG of every PMOS source, so that the current of each source is (kT/q) ln 8 over R. Its pair takes S2 on the side of the load's diode and E1 on the side that drives PG, because a rise of current lifts S2 more than E1. The tail is a copy of half a unit's current, fed from the tail copy T of the PMOS bank into the diode N on NB, so nothing outside the cell biases it. Each side of the pair has four 5 x 5 um units, so that its VGS leaves the tail saturated at 125 C and 1.62 V, where the inputs fall to 0.50 V (`python -m oshprim.core_analysis`, doc/hand_analysis.md, gives 23 mV of margin at ss, 125 C, where the same analysis with two units a side gave -4 mV). The Q2-side source is 7.68 um wide against 7.5 um, which gives it 2.42 % more current (1.0242 at tt, 27 C in ngspice) and centres the dVBE error of the kit's PNP model. R is sized for 1.00 uA in each source at tt, 27 C.

The cascode gate PC is made by a 0.5 x 20 um diode-connected pfet_01v8_lvt from VDD, fed about a quarter of a unit's current by the sink P on NB. Its VSG tracks that of the units over supply, corner and temperature, so both the source and the cascode of every unit stay saturated from ss, -40 C to ff, 125 C at 1.62 V.

The start-up devices S (on PG) and R (on PC) are switched by the detector node DET. The NMOS K, one 5 x 5 um unit on NB that sinks half of the diode N's current, pulls DET down once the core conducts. The pull-up U runs from PC to DET with its gate on NB. In the all-off state PC rests at VDD and NB at 0 V, so U holds DET at VDD and both start-up devices conduct. In the on state NB lies above PC less VTH of U, so U is off and K holds DET at VSS. One mim_tile (0.5 pF) from VDD to DET lifts DET during the supply ramp. A pull-up from VDD with its gate on VSS does not serve. Twelve 0.42 x 20 um devices in series still carry 185 nA at ff, -40 C, 1.98 V, more than K sank there when it was one 2.5 um device, and a chain of diodes leaves DET too low to switch the start-up on in the all-off state at ss, -40 C, 1.62 V (`studies/detector_pullup/report.md`).

K also sets how far the outputs overshoot on a supply ramp. The kick tile holds DET high while VDD rises, so S and R keep PG and PC low until K sinks more than the tile pushes into DET, and by then the sources run past their on-state current. K was widened from 2.5 to 5 um in its own slot, at no area. After extraction (`signoff run signoff/ptat_bias.toml -v` on commit ca129fb against a clone of 81f480e) this brings the highest output on the 10 us ramp from 346.8 % to 200.1 % of its on-state current and the latest settling within 10 % from 13.3 to 11.6 us (both at ss, -40 C), at the cost of the slowest rise to 90 %, 11.6 us at ff, 125 C, 1.62 V against a limit of 20 us. A second K unit brings the peak under 180 % on the schematic, but its extracted netlist found no operating point at -40 C in several DC benches (`studies/startup_overshoot/report.md`). Narrower start-up devices raise the peak.

The units were not stacked in series. The mismatch rows pass with the single 7.5 x 20 um unit, worst -2.06 % against 3 % on the schematic and -1.69 % after extraction, both at ss, -40 C in the signoff run of `make test`. A draw of 300 samples at ss, -40 C gives 1.73 % on the schematic and 1.71 % after extraction, with every sample converged (`studies/mismatch_draw/report.md`). Two devices in series would almost double the PMOS bank (2605 um2 now), double the gate capacitance on PG and with it the start-up time, and raise the units' VSG by 0.14 V (`studies/mirror_sizing/report.md`), which takes that much off the OTA's output room above the tail node (369 mV at ss, -40 C, 1.62 V in `doc/hand_analysis.md`).

The inner nets below keep their names, so that the benches probe them now and the layout labels them later.

| net | node |
|---|---|
| E1 | emitter of Q1, the OTA input that drives PG |
| E2 | emitters of the eight Q2 units, the bottom of R |
| S2 | top of R, the OTA input on the load's diode side |
| PG | gate line of every PMOS source, the OTA output |
| PC | cascode gate line |
| NB | tail bias line, read by the detector |

The benches of `benches/` run through `python -m oshprim.bench` (section 1.3), which also passes the temperature to the node sets. The node sets follow the supply and temperature, so that an operating point does not land in the state with PG near VSS. With `--rails` a run fails when any node of the cell that the deck writes with `print all > rails*.txt` lies outside the supply, so a false operating point is never a figure. Every transient uses Gear integration with a 20 ns step limit, and the decks whose figures differ by parts in 1e4 (dvbe, line, supply, mismatch, psrr, compliance and stability) set their own tighter tolerances. Mismatch, compliance and dvbe run at reltol 1e-5 (dvbe with a 1e15 ohm shunt on every node, rshunt) and the rest at 1e-6. At 1e-6 the extracted netlist found no operating point in 7 of 30 mismatch samples at ss, -40 C, while every sample converged at 1e-5 and the deviations at 1e-4 to 1e-6 agree with it to one step of the sixth digit (`studies/tolerance/report.md`). The dvbe deck found none at -40 C on the extracted 1:7 fault without the shunt, and its figures with it lie within 0.001 points of those at 1e-6 on the clean cell (`studies/tolerance/dvbe.md`). The benches are listed below.

| bench | method | prints |
|---|---|---|
| startup | on-state operating point, then VDD ramped from 0 V in 10 us with every node at 0 V, over a 40 us window; the waveform of the four outputs goes to `startup_wave.txt` in the run's folder for the datasheet | startup_time_us, the window's length when an output never holds 90 %; settling_time_us, the time after which every output stays within 10 %, or the window's length; peak_output_pct, the highest output against its on-state current; end_error_pct, the largest output error at the end |
| zero_state | on-state operating point, then 20 us at full supply from PG and PC at VDD and NB at 0 V | zero_state_output_pct, the least output against its on-state current; end_error_pct |
| high_state | on-state operating point, then 20 us at full supply from PG and PC at VSS and NB at VDD, every source fully on | end_error_pct, the largest output error at the end; high_state_output_pct, the highest output against its on-state current |
| dvbe | operating point | dvbe_error_pct, resistor_voltage_error_pct, and the node voltages |
| line | operating points at 1.62, 1.98 and 1.8 V | line_sensitivity_pct_per_v of the worst output |
| supply | operating point | supply_current_ua, and output_current_ua once for each output |
| mismatch | operating point of one sample | output0_deviation_pct to output3_deviation_pct, output0_current_ua |
| psrr | AC on VDD at 1 MHz | psrr_1mhz_db of the worst output |
| compliance | DC sweep of the four outputs together from 0.6 V | compliance_v |
| stability | a 2 nA step into PG at 5 us, over 60 us | pg_step_overshoot_pct, pg_step_change_pct |
| unused_output | operating points with every output at 0.6 V, with IOUT3 open (1e15 ohm to its source) and with IOUT3 at VSS, every node shunted by 1e15 ohm | open_shift_pct and tied_shift_pct, the largest change of IOUT0 to IOUT2; open_supply_change_ua and tied_supply_change_ua; the figures of IOUT3 itself |

### 1.7 Layout of ptat_bias

`oshprim/layout/ptat_bias.py` places the banks, arrays and tiles as whole cells and routes them in the top cell. The NMOS bank lies along the bottom, and the PMOS bank sits above it with its left edge flush. Seven vertical metal4 columns, carrying E1, S2, NB, PC, PG, OUTA and DET in that order from the left, run in a channel to the right of the PMOS bank. The load bank lies to the right of the channel. The right-hand column holds the resistor array at the bottom, the PNP array above it and the kick tile on DET at the top. Four mim_tile on PC are stacked over the PMOS bank and one mim_tile on PG over the load, so that those five add no area. The kick tile sits above the PNP array, in room that the bounding box holds anyway because the PMOS bank sets the height. Every port and every inner net of section 1.6 is labelled on metal in the top cell, as listed below.

| net | layer | place |
|---|---|---|
| VDD | metal1 | left side of the PMOS bank's n+ ring |
| VSS | metal1 | left side of the NMOS bank's p+ ring |
| IOUT0 to IOUT3 | metal3 | left edge of the cell, near the top of the PMOS bank |
| E1, S2, NB, PC, PG, OUTA, DET | metal4 | the channel's columns |
| TAIL | metal3 | right end of the NMOS bank's tail line |
| E2 | metal2 | the strap from the PNP array to the resistor array |

The area of each part is given below against the plan's budget. Each part is the bounding box of its cell in section 1, as the signoff run of `make test` reports it, and the channel, wiring and spacing are the cell's area less the parts.

| part | budget (um2) | drawn (um2) |
|---|---|---|
| PNP array with its ring | 500 | 470.46 |
| resistor array with its ring | 150 | 111.03 |
| PMOS bank and load bank | 1,800 | 3,235.5 |
| NMOS bank | 400 | 1,696.1 |
| MIM tiles over the banks (five) | 0 | 0 |
| kick tile above the PNP array | | 300.29 |
| channel, wiring and spacing | 1,000 | 779.4 |
| total | 3,850 | 6,592.8 |

The MOS banks take the overrun. Their units are sized by the mismatch rows and by the OTA's headroom (section 1.6), and the cell stays well inside the 12,000 um2 limit. `make picture` draws the built GDS with KLayout into `doc/ptat_bias.png`, with the outline and name of every placed cell, through `oshprim/picture.py`.

![ptat_bias](doc/ptat_bias.png)

### 1.8 Views of ptat_bias

The cell ships with the views below besides its netlist and layout. The datasheet, `doc/ptat_bias.md`, gives the cell's figures for a team that places it, from one named signoff run.

| view | file | written by | held by |
|---|---|---|---|
| LEF abstract | `lef/ptat_bias.lef` | `oshprim/lef.py` in `make views`, with Magic's `lef write -pinonly` | signoff's lef and rebuilt checks, and `make check-lef` |
| xschem symbol and testbench | `symbols/ptat_bias.sym`, `symbols/ptat_bias_tb.sch` | `python -m oshprim.symbol` in `make views` | signoff's rebuilt check, and `tests/test_symbol.py` |
| Verilog-A model | `va/ptat_bias.va` | compiled by OpenVAF into `build/va/` in `make views` | `tests/test_va_model.py` |
| datasheet and its plots | `doc/ptat_bias.md`, `doc/ptat_bias_*.png` | `make plots RUN=...` (`oshprim/datasheet.py`) from one signoff run | every figure names its run |

The LEF abstract is CLASS BLOCK, 133.16 by 49.51 um, the GDS outline. VDD (INOUT, POWER) and VSS (INOUT, GROUND) are pins on metal1, and IOUT0 to IOUT3 (OUTPUT, ANALOG) are pins on metal3, all at the left edge (section 1.7). The gate lines PG and PC and the amplifier's nodes must share no layer with a foreign net, so li1 to metal4 are obstructed over the whole outline except each pin and a lane from it to the nearest edge, and a router may use only metal5 over the cell. A lane is one minimum wire plus the wide spacing on each side, because OpenROAD spaces its wire from a wide blockage and found no access point in a lane as wide as the pin. Magic writes its own box without the implant that GDS output grows round the rings, so the writer fixes the size to the GDS outline, and it paints the blockage in the Magic session only. `make lef` copies a fresh abstract into `lef/`. signoff's lef check passed a trial abstract with drawn metal4 under no PIN or OBS and another whose SIZE box left the output pins outside it (`signoff/pending`, oshprim:tool:lef_cover and oshprim:tool:lef_size), so `make check-lef`, which `make test` runs, holds every drawn metal under a PIN or OBS to the 1 nm grid, the SIZE box round everything the GDS draws, the pins' directions and uses, the blockage and lanes, and a free metal5.

The symbol has its pins in the order of the cell's ports. Each output carries `dir=out current=source` and an arrow out of the cell, and the symbol netlists as a plain `x... ptat_bias` line, so the cell's netlist must be included beside it. Add `symbols/` to `XSCHEM_USER_LIBRARY_PATH` when xschem is started with the kit's xschemrc. The testbench holds IOUT1 to IOUT3 at 0.6 V and feeds IOUT0 into a diode-connected nfet_01v8_lvt (W = 1 um, L = 3 um) through a 0 V source. `tests/test_symbol.py` netlists it with xschem in batch and runs it through `oshprim.bench` on the extracted netlist at tt, 27 C, where its output currents agree with the supply bench's to 2e-6 (0.9906 uA, IOUT0 at 0.604 V, test run on e38b70a).

The Verilog-A model `va/ptat_bias.va` is the module ptat_bias with the cell's ports, for system simulation. `make views` compiles it with OpenVAF (`--target_cpu generic`, since OpenVAF's default target is the host's CPU) into `build/va/ptat_bias.osdi`, which ngspice loads with `osdi FILE` in .spiceinit (`pre_osdi` is no command of ngspice 45). An instance reads `N1 VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 M` with `.model M ptat_bias`. Each output carries i0 (T / 300.15 K) R(27 C) / R(T) / r_scale, with R(T) from the xhigh_po body and head coefficients of libs.tech/combined, times a line term, an output term and a smooth knee of 0.372 V + 1.44 mV/K of headroom, above which the current falls to zero at VDD. Below about 1.2 V of supply the current falls smoothly to zero, and the supply current is the four outputs plus 3.736 times the law. Against the extracted cell at tt, -40, 27 and 125 C, 1.62 and 1.98 V, the worst output error is -0.051 % and the worst supply-current error +0.103 % (limits 2 % and 5 %, `python -m oshprim.va_model` on 9d09f2a), and the same model with a flat temperature law misses by +50.9 % at -40 C and -40.8 % at 125 C (`tests/test_va_model.py`). The model has no start-up, dynamics, noise, mismatch between outputs or MOS corners, its line sensitivity is that of 27 C at every temperature (0.083 %/V against 0.133 %/V of the cell at -40 C), and its knee is softer than the cell's at 125 C (`studies/va_model/report.md`).

### 1.9 Crossings of MOS and passive corners

The locked table runs tt, ss and ff with typical resistors and capacitors. The study `studies/crossings/ptat_bias-crossings.toml`, a variant named ptat_bias-crossings that includes `signoff/ptat_bias.toml`, adds ss and ff with high and with low resistors and capacitors, and sf and fs with typical ones, and is run outside CI (`studies/crossings/report.md`, runs A to C on b53cac2, 06ea287 and 6e7c161). Every row holds at every crossing except output_current, which follows the xhigh_po sheet to 0.863 uA with high and 1.163 uA with low resistors, and stays listed in `signoff/pending` until the trimmed taps of the later work. The slowest start is 13.33 us at fs, 125 C, 1.62 V against 20 us, and no run left the rails or latched. The OTA tail keeps at least +10.2 mV over its VDS,sat at ss with low resistors, 125 C, 1.62 V over 30 extracted samples. At ss with low resistors and -40 C the DC decks at reltol 1e-6 found no operating point in two of three runs, depending on how the extraction numbered its net pieces, so line_sensitivity and loop_overshoot are listed there too. The hand figures of the passive cells read the run's resistor and capacitor corner from `SIGNOFF_RES` and `SIGNOFF_CAP`.

## 2. Set-up and use

Two commands do all set-up on a fresh machine, from the project's root. The first builds every view and runs sign-off on it, and the second runs the tests before the same sign-off. The others redraw committed views after a change, and CI does not run them, although signoff's rebuilt check fails when a committed LEF or symbol differs from a fresh one.

| command | does |
|---|---|
| `make` | creates `.venv` with the Python packages of `pyproject.toml`, builds every view into `build/`, and runs `signoff run signoff/ptat_bias.toml` |
| `make test` | the same set-up and views, then pytest, the guard-ring check and the sign-off run, and prints `signoff/pending` |
| `make picture RUN=...` | redraws `doc/ptat_bias.png` from the built GDS, its title naming the run given |
| `make plots RUN=...` | redraws the datasheet's plots `doc/ptat_bias_*.png` from the signoff run in `build/signoff/ptat_bias`, each naming the run given |
| `make lef` | builds the views and copies the fresh LEF abstract into `lef/` |
| `make check-lef` | the project's own check of the committed abstract against the built GDS |

CI runs `bash .ci/run`, which installs what is missing from Debian's packages, checks for the tools below, and calls `make test`.

## 3. Tools

The flow needs the tools listed below on PATH, with the sky130A kit under `$PDK_ROOT`.

| tool | used for |
|---|---|
| `signoff` | DRC, LVS, extraction, the benches over corners, the faults and the lock; the project's sign-off |
| Magic | the layout generators, through `magic::gencell` |
| netgen, ngspice, KLayout | called by `signoff`; KLayout's Python module also reads the GDS for the guard-ring check |
| xschem | netlisting the symbol's testbench in a test, with the kit's xschemrc |
| OpenVAF (`openvaf`) | compiling the Verilog-A model into `build/va/` |
| Python 3.11 | the generators, the hand analysis and the tests; `make` installs Jinja2, KLayout's module, matplotlib (the datasheet's plots) and pytest into `.venv` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 4. Layout of the repository

| folder | holds |
|---|---|
| `oshprim/templates/` | jinja2 SPICE templates, one per primitive and one for ptat_bias |
| `oshprim/layout/` | the Magic Tcl writers, one per primitive and one for ptat_bias |
| `oshprim/picture.py` | the KLayout drawing of a built GDS for `doc/` |
| `oshprim/gds.py` | the GDS reader that the guard-ring check and the picture share |
| `oshprim/lef.py` | the LEF writer and reader |
| `oshprim/symbol.py` | the writer of the xschem symbol and its testbench |
| `oshprim/datasheet.py` | the datasheet's plots from one signoff run |
| `oshprim/va_model.py` | the Verilog-A model's netlist, runs and comparison with the extracted cell |
| `oshprim/checks/` | the guard-ring check and the LEF check |
| `oshprim/analysis.py` | the hand analysis of the PNP array, the centring and the R sizing |
| `oshprim/core_analysis.py` | the hand analysis of the core: operating point, headroom, loop, start-up and supply |
| `oshprim/cards.py` | the reader of the kit's SPICE cards, for the xhigh_po temperature coefficients |
| `oshprim/mos.py` | gm/ID tables of single kit MOS devices and the kit's Pelgrom coefficients |
| `studies/` | scripts and short reports of studies outside CI |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs written here, `fixtures/` for files from elsewhere and `faults/` for the planted faults |
| `lef/`, `symbols/`, `va/` | the committed LEF abstract, xschem symbol and testbench, and Verilog-A model |
| `doc/` | the datasheet `ptat_bias.md` with its plots, the hand analysis and the design review table |
