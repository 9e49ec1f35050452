# ptat_bias datasheet

ptat_bias is a self-starting current reference for the SKY130 process. It sources four matched currents of 1.0 uA at 27 C, proportional to absolute temperature over the resistance of an xhigh_po resistor, into the block that it biases. It needs no external bias, trim or capacitor, and measures 133.16 x 49.51 um.

Every figure in this datasheet comes from one sign-off run on the extracted netlist, `signoff run signoff/ptat_bias.toml -v -j 3` on commit 0da0fb3, whose last line reads `SIGNOFF PASS ptat_bias: 6 passed; not applicable: lef, rebuilt, goals`, unless the figure names another run. Tables are read from that run's `spec/values.csv` and the folders of its points, and each plot carries the run's name.

## 1. Description

The core is an amplifier-assisted ΔVBE loop. Two matched PMOS sources feed the emitter of Q1 (one PNP unit, node E1) and the top of R (node S2), under which eight PNP units sit in parallel (node E2). An OTA compares S2 with E1 and drives the gate line PG of every PMOS source, so that each source carries (kT/q) ln 8 / R. At 27 C that is 53.8 mV over 52.5 kOhm in the hand analysis (`python -m oshprim.core_analysis`, doc/hand_analysis.md). The OTA's tail current is a copy of the core current, so the cell biases itself.

The block diagram, in words, is as follows:

- A PMOS bank on VDD holds the two core sources, the OTA's tail copy and the four output sources, each a 7.5 x 20 um unit under a 7.5 x 1 um cascode, with gates on PG and cascode gates on PC. The source on the side of R is 7.68 um wide, which centres the ΔVBE error of the kit's PNP model.
- The cascode gate PC is made by a long diode-connected PMOS fed from the tail bias line NB, so that it follows supply, process and temperature.
- A start-up path pulls PG and PC towards VSS while the core is off. Its detector reads NB and lets go once the core conducts, and a 0.5 pF tile from VDD holds it on during a supply ramp.
- Each output IOUT0 to IOUT3 is a cascoded PMOS source from VDD that copies the core current.

The outputs share one interdigitated bank with dummies at both ends, so their mismatch is set by device area alone. The core's own error (ΔVBE, R and the OTA's offset) moves all four outputs together.

## 2. Ports

The ports are listed below. Each output sources its current out of the cell, from VDD into the load.

| port | direction | current | voltage | description |
|---|---|---|---|---|
| VDD | supply | 7.66 uA drawn at tt, 27 C, 1.8 V, the outputs included | 1.62 to 1.98 V | positive supply |
| VSS | ground | returns the supply current less the outputs | 0 V | the only ground, tied to the substrate |
| IOUT0 to IOUT3 | output, current sourced out of the cell | 0.9905 uA at tt, 27 C (section 6) | from VSS to the compliance voltage at the supply in use, 1.08 V at worst (ff, 125 C, 1.62 V) and 1.26 V at 1.8 V (section 3) | bias current, proportional to T / R(T) |

## 3. Conditions of use

The cell is specified and signed off over the conditions below, and every run of this datasheet stays within their supply, temperature and process.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| process | ss | tt | ff | MOS corner, typical resistors and capacitors |
| output voltage | 0 (VSS) | 0.6 | 1.08 | V, the least compliance voltage at 1.62 V (1.26 at 1.8 V) |

Every bench holds each output at 0.6 V with a voltage source, and there the rows of section 6 with a supply range hold from 1.62 to 1.98 V. An output at 0 V carries 0.016 to 0.053 % more current than at 0.6 V (section 5).

The compliance voltage of section 6 was measured at 1.8 V. It falls with the supply, because each output source and its cascode need a headroom below VDD that grows with temperature. The table below gives it at the lowest and the typical supply, as the range over the three corners, from `signoff sim signoff/ptat_bias.toml compliance --corner C --at vdd=V --at temp=-40,27,125` on commit 35bcd4d, run once for each corner and supply on the extracted netlist. At 1.8 V it agrees with section 6, and at both supplies the least value is at ff.

| temperature (C) | VDD = 1.62 V (V) | VDD = 1.8 V (V) |
|---|---|---|
| -40 | 1.32 to 1.34 | 1.50 to 1.52 |
| 27 | 1.23 to 1.26 | 1.41 to 1.43 |
| 125 | 1.08 to 1.11 | 1.26 to 1.29 |

Above the compliance voltage at the supply in use, an output carries more than 1 % less current than at 0.6 V. At 1.62 V an output at 1.26 V therefore fails at 125 C at every corner, and at 27 C at tt and ff. The loss grows as the supply falls, so the line sensitivity fails as well. With all four outputs held at 1.26 V it reads 17.3 to 24.0 %/V at 125 C against the limit of 3 %/V (a copy of `benches/line.sp` with its outputs at 1.26 V, through the same `signoff sim` on the same commit).

## 4. Typical application

Each output drives the drain and gate of a diode-connected NMOS in the biased block, which mirrors the current into its branches. The gate voltage of that NMOS at the output current must lie below the compliance voltage at the supply in use, at worst 1.08 V (section 3). The benches hold the outputs at 0.6 V, which is close to the gate voltage of such a load. The cell's VSS should be the block's ground, and the outputs may be routed over some distance, since a current is not disturbed by the resistance of the line.

The current rises by 2.55 times from -40 C to 125 C (section 8). A block that needs a constant current over temperature must therefore correct for it.

## 5. Unused outputs

An unused output should be left open. It then draws no current, so the supply current falls by that output's current, and the other three outputs move by less than 0.01 %, far below their mismatch. Tying the output to VSS is equally harmless to the other outputs, but its current keeps flowing.

Both cases were measured with IOUT3 as the unused output (bench `benches/unused_output.sp`, where open is 1e15 ohm to the held source), against all four outputs at 0.6 V. The table gives the range over the three corners and three temperatures.

| IOUT3 | largest change of IOUT0 to IOUT2 | change of supply current | IOUT3 itself |
|---|---|---|---|
| open | -0.0052 to -0.0071 % | -0.656 uA at -40 C to -1.675 uA at 125 C, its own current | rises to VDD, 1.79992 to 1.79997 V at 1.8 V |
| tied to VSS | +0.0000008 to +0.0000029 %, below the solver's tolerance | +0.00025 to +0.00034 uA | carries 0.016 to 0.053 % more than at 0.6 V |

## 6. Electrical characteristics

The table gives the least, typical (tt, 27 C, 1.8 V) and greatest value of each row over the locked corners (tt, ss and ff at 1.8 V) and temperatures (-40, 27 and 125 C), each output held at 0.6 V, with the row's limit. Rows with a supply range also run at 1.62 and 1.98 V. Stretch rows are measured without a limit.

| parameter | row | min | typ | max | limit | unit |
|---|---|---|---|---|---|---|
| output current, each output, 27 C, every corner | output_current | 0.98984 (ff) | 0.9905 | 0.99105 (ss) | 0.9 to 1.1 | uA |
| output current, -40 to 125 C (stretch) | output_current_temperature | 0.6560 (ff, -40 C) | 0.9905 | 1.6746 (ss, 125 C) | | uA |
| supply current, outputs included | supply_current | | 7.662 | | at most 12, tt only | uA |
| supply current at every corner and temperature (stretch) | supply_current_corners | 5.075 (ss, -40 C) | 7.662 | 12.947 (ff, 125 C) | | uA |
| line sensitivity, worst output, 1.62 to 1.98 V | line_sensitivity | 0.063 | 0.083 | 0.148 (ff, -40 C) | at most 3 | %/V |
| output mismatch, mean +- 3 sigma of 30 samples, each output | output0_mismatch to output3_mismatch | -1.687 (IOUT3, ss, -40 C) | -1.082 to +0.994 | +1.556 (IOUT1, ss, -40 C) | -3 to 3 | % |
| spread of one output over 30 samples, core included, sigma / mean (stretch) | output_spread | 1.88 (ff, 125 C) | 2.26 | 2.95 (ss, -40 C) | | % |
| ΔVBE error against (kT/q) ln 8 | dvbe_error | 0.069 | 0.086 | 0.296 (ss, 125 C) | at most 5 | % |
| voltage across R against (kT/q) ln 8 | resistor_voltage_error | 0.094 | 0.374 | 0.583 (ff, -40 C) | at most 5 | % |
| PSRR at 1 MHz, worst output (stretch) | psrr_1mhz | 13.4 (ss, -40 C) | 17.3 | 21.4 (ff, 125 C) | | dB |
| output compliance at 1.8 V, within 1 % of the current at 0.6 V (stretch) | output_compliance | 1.26 (ff, 125 C) | 1.42 | 1.52 (ss, -40 C) | | V |
| overshoot after a 2 nA step into PG | loop_overshoot | 0.00002 | 0.00003 | 0.00013 (ss, -40 C) | at most 25 | % |
| time to 90 % on a 10 us ramp, 1.62 to 1.98 V | startup_time, startup_time_supply | 4.80 (ff, -40 C, 1.98 V) | 5.53 | 11.55 (ff, 125 C, 1.62 V) | at most 20 | us |
| settling within 10 %, 1.62 to 1.98 V | startup_settling | 5.85 (ff, 27 C, 1.62 V) | 7.37 | 11.63 (ss, -40 C, 1.62 V) | at most 20 | us |
| highest output during start-up, of its final value (stretch) | startup_peak | 100.0 | 117.4 | 200.1 (ss, -40 C, 1.98 V) | | % |
| least output 20 us after power-up from the all-off state, 1.62 to 1.98 V | zero_state_escape, zero_state_escape_supply | 100.006 | 100.02 | 100.107 | at least 90 | % |
| end error of that escape, 1.62 to 1.98 V | zero_state_end_error | 0.006 | 0.020 | 0.107 (ff, -40 C, 1.62 V) | at most 10 | % |
| end error 20 us after power-up with every source fully on, 1.62 to 1.98 V | high_state_escape | 0.008 | 0.033 | 0.236 (ff, -40 C, 1.62 V) | at most 10 | % |
| cell area, bounding box | cell_area | | 6592.75 | | at most 12,000 | um2 |

The output current at tt, 27 C is the mean of the four outputs, which lie between 0.99040 and 0.99057 uA. The mismatch rows are worst at ss, -40 C, where the current is lowest and gm/ID of the output devices highest.

## 7. Start-up

VDD ramps from 0 V to its final value in 10 us with every node of the cell at 0 V, and the outputs are read against their operating-point currents over a 40 us window. The table gives, for each temperature and final supply, the range over the three corners of the time until every output holds 90 % of its current, the time after which every output stays within 10 %, and the highest output as a share of its final value.

| temperature (C) | VDD (V) | time to 90 % (us) | settling (us) | peak (%) |
|---|---|---|---|---|
| -40 | 1.62 | 5.70 to 6.24 | 11.15 to 11.63 | 158.5 to 167.0 |
| -40 | 1.8 | 5.20 to 5.70 | 10.85 to 11.15 | 174.3 to 183.7 |
| -40 | 1.98 | 4.80 to 5.24 | 10.57 to 10.73 | 190.1 to 200.1 |
| 27 | 1.62 | 5.85 to 6.37 | 5.85 to 6.37 | 103.8 to 108.7 |
| 27 | 1.8 | 5.33 to 5.79 | 6.79 to 7.89 | 114.8 to 119.4 |
| 27 | 1.98 | 4.91 to 5.34 | 7.55 to 8.24 | 126.2 to 130.4 |
| 125 | 1.62 | 8.66 to 11.55 | 8.66 to 11.55 | 100.0 to 100.1 |
| 125 | 1.8 | 7.19 to 10.27 | 7.19 to 10.27 | 100.0 to 100.1 |
| 125 | 1.98 | 6.16 to 9.03 | 6.16 to 9.03 | 100.0 to 100.1 |

The slowest corner is ss when cold and ff when hot. When cold, the outputs overshoot to as much as twice their final current for a few microseconds, because the start-up devices hold PG and PC low until the detector's NMOS outsinks the kick tile. A biased block must tolerate that during power-up. The plot below shows the slowest point of the run.

![Start-up at the slowest point](ptat_bias_startup.png)

At the start of the ramp the bench's outputs are already held at 0.6 V while the cell's nodes start at 0 V. At the slowest point this draws -126 uA on the first time step and a few microamperes over the first microsecond, while the drain junctions of the output devices conduct into their n-well, which is still below 0.6 V. A diode-connected NMOS load only sinks current, so it cannot drive this current, which belongs to the bench's 0.6 V sources.

## 8. Typical performance curves

The plots below were drawn from the same run by `python -m oshprim.datasheet build/signoff/ptat_bias --run "signoff run signoff/ptat_bias.toml -v -j 3 on commit 0da0fb3" --out doc`. Each curve is the mean of the four outputs at 0.6 V, from the stretch rows output_current_temperature and output_current_supply.

The output current follows T / R(T). At tt it is 0.6565 uA at -40 C, 0.9905 uA at 27 C and 1.6741 uA at 125 C, and the three corners lie within 0.15 % of each other, because the MOS corners leave the ΔVBE and R unchanged.

![Output current over temperature](ptat_bias_temperature.png)

Over the supply range at 27 C the output current changes by 0.03 % (0.99031 to 0.99061 uA at tt).

![Output current over supply](ptat_bias_supply.png)

The histogram gives the deviation of each output from the mean of the four over the 30 mismatch samples at ss, -40 C, the worst point of the mismatch rows. The script checks that each output's mean +- 3 sigma of these samples equals the pair in `spec/values.csv` before it draws them.

![Output mismatch at ss, -40 C](ptat_bias_mismatch.png)

## 9. Model set

Every figure of this datasheet comes from the kit's model set that signoff loads, `libs.tech/combined`. There the xhigh_po body carries its temperature coefficients (tc1 = -1.47e-3 - 5e-7 rs, -2.47e-3 at the typical sheet, and tc2 = 2.7e-6) on a model that ngspice leaves unused, so a plain simulation with this set keeps R flat over temperature. Every bench runs through `python -m oshprim.bench`, which restores the coefficients on a copy of the extracted netlist. In this run the stretch row resistor_array_flat reads the flat resistor 13.7 % low at -40 C and 28.3 % high at 125 C against the hand figure with the kit's coefficients, at every corner.

The kit's other model set, `libs.tech/ngspice`, writes tc1 = -1.47e-3 and tc2 = 2.7e-6 on the body as instance parameters, which ngspice applies, so the current of a client's simulation with that set has a weaker slope. The table gives both sets on the schematic, as the mean of the four outputs at 1.8 V. It comes from another run, `signoff sim signoff/ptat_bias.toml supply --schematic --at temp=-40,27,125` and the same bench on the same netlist under the other set, written by `studies/model_sets/compare.py` into `studies/model_sets/report.md` and committed in 81f480e.

| corner | temperature (C) | libs.tech/combined, restored (uA) | libs.tech/ngspice (uA) | ratio |
|---|---|---|---|---|
| ss | -40 | 0.6605 | 0.7105 | 1.0758 |
| tt | 27 | 0.9969 | 1.0116 | 1.0147 |
| ff | 125 | 1.6870 | 1.5113 | 0.8959 |

`oshprim.bench` refuses a header that loads any file of the other set, because its restoration would count the coefficient twice.

## 10. Layout and views

The cell's bounding box is 133.16 x 49.51 um, 6,592.75 um2 against the limit of 12,000 um2. The picture below was drawn by `oshprim/picture.py` from the GDS that the run judged (`build/gds/ptat_bias.gds`), with the outline and name of every placed cell. Five MIM tiles lie over the MOS banks, and the kick tile sits above the PNP array.

![ptat_bias layout](ptat_bias.png)

The LEF abstract `lef/ptat_bias.lef` is CLASS BLOCK with `SIZE 133.160 BY 49.510`, the layout's bounding box. li1 and metal1 to metal4 are obstructed over the whole outline except each pin and a lane from it to the nearest edge, because PG, PC and the amplifier's nodes must share no layer with a foreign net, so a router may cross the cell only on metal5. The pins lie on the layers and places listed below, VDD (INOUT, POWER), VSS (INOUT, GROUND) and IOUT0 to IOUT3 (OUTPUT, ANALOG).

| pin | layer | place |
|---|---|---|
| VDD | metal1 | left side of the PMOS bank's n+ ring |
| VSS | metal1 | left side of the NMOS bank's p+ ring |
| IOUT0 to IOUT3 | metal3 | left edge of the cell, near the top of the PMOS bank |

The Verilog-A model `va/ptat_bias.va` gives each output i0 (T / 300.15 K) R(27 C) / R(T) with the kit's xhigh_po coefficients, a smooth knee above the compliance voltage, a smooth fall below about 1.2 V of supply, and the supply current. Against the extracted cell at tt, -40, 27 and 125 C, 1.62 and 1.98 V, its worst output error is -0.051 % and its worst supply-current error +0.103 % (`python -m oshprim.va_model` on commit 9d09f2a). It has no start-up, dynamics, noise or mismatch between outputs, and a resistor corner is set by its parameter r_scale.

The cell ships with the views below.

| view | file | made by |
|---|---|---|
| SPICE netlist | build/spice/ptat_bias.spice | the jinja2 template, by `make views` |
| layout | build/gds/ptat_bias.gds | the Magic generators, by `make views` |
| extracted netlist | build/extracted/ptat_bias.spice | `signoff extract`, by `make views` |
| LEF | lef/ptat_bias.lef | Magic's lef write |
| symbol | symbols/ptat_bias.sym | xschem symbol script |
| Verilog-A model | va/ptat_bias.va | compiled by OpenVAF into build/ |
| datasheet | doc/ptat_bias.md | this document, with plots by `oshprim/datasheet.py` |
