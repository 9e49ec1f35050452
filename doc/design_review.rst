.. ============================================================================
.. design_review.rst    findings on the plan and where each is covered
.. ============================================================================

=========================================
ptat_bias design review
=========================================

1. Findings of the first review
===============================

The plan was read by three reviewers, each hunting one kind of failure, and
nothing was simulated for it. The table below holds each finding with its
severity, the fix taken into the design, and the test or run that covers it.
A finding whose test belongs to a part not built yet names the row of
``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - At the 6.70 um cell pitch the PNP collector rings stand 0.26 um apart,
       under diff/tap.3. At the kit's 6.44 um step they merge into one closed
       p+ loop, so DRC and LVS stay clean with the outer ring deleted.
     - serious
     - Units at the 6.44 um step. The guard-ring check counts only tap drawn
       in the primitive's own geometry, wholly outside the kit cell outlines
       and at least 0.27 um from them.
     - Built. DRC of pnp_array in signoff; ``tests/test_guard_ring_check.py``
       with the kit rings alone and with the outer ring removed from a fresh
       build, both failing; the fault ``guard_ring_deleted``, under which DRC
       and LVS of pnp_array still pass.
   * - DR-2
     - The start-up fault leaves the ramp bench without a crossing, which
       voids the run. The all-off state is not a clean DC solution.
     - serious
     - A zero-state transient bench from PG = PC = VDD. The ramp bench prints
       its window length when no output crosses 90 %. A second fault entry
       aims the same patch at ``startup_time``.
     - Built on the schematic. ``benches/zero_state.sp`` and
       ``benches/startup.sp`` at all nine corner and temperature points and at
       1.62 V and 1.98 V; the faults ``startup_removed`` (zero state reads
       0.0001 to 0.05 %) and ``startup_removed_ramp`` (the ramp bench prints
       its 40 us window) are caught at every point, aimed at the schematic
       items. The rows after extraction wait for the layout.
   * - DR-3
     - The clean dVBE error is +1.2 to +1.4 % at equal emitter currents, so
       the 1:7 fault reads only 0.2 points past the 5 % limit.
     - serious
     - The hand analysis models VAR, ISE and NE. The error is centred with a
       2.4 % larger Q2-side source. The array gets its own 2 % row and a
       second fault entry.
     - Built. The row ``pnp_array_dvbe`` and the fault
       ``pnp_one_to_seven_array`` hold the array. In the core the Q2-side
       source is 7.68 um against 7.5 um (1.0242 in ngspice), and
       ``dvbe_error`` reads 0.01 to 0.22 % on the schematic.
       ``tests/test_analysis.py`` holds the hand prediction of the 1:7
       fault at least 1 point past 5 % at every point (-6.28 to -6.50 %), and
       the fault ``pnp_one_to_seven`` is caught on the schematic at 6.30 to
       6.49 %.
   * - DR-4
     - At 1.62 V, -40 C, ss a fixed cascode gate has no window, and a PC
       generator fed from the core current rests at VDD when all is off.
     - serious
     - PC from a long diode-connected pfet_01v8_lvt fed from the tail bias,
       pulled down by the start-up path too.
     - Built on the schematic. PC comes from a 0.5 x 20 um diode fed a
       quarter of a unit's current from NB, and the start-up device R pulls
       PC down with S. The line and zero-state rows pass at ss, -40 C,
       1.62 V, and ``oshprim/core_analysis.py`` reports every headroom
       margin at 1.62 V for ss at -40 C and ff at 125 C, held non-negative
       by ``tests/test_core_analysis.py``.
   * - DR-5
     - With 50 um2 units the true 3 sigma of output mismatch is 3.0 % at
       -40 C, and the first lock sampled only tt at 27 C.
     - serious
     - Mismatch rows locked at every corner and temperature. Units of about
       150 um2 at gm/ID near 6 /V.
     - Bank built. The 7.5 x 20 um unit runs at gm/ID = 6.06 /V at tt, 27 C
       and 1.0 uA (``studies/mirror_sizing/report.md``). The rows
       ``mirror_output0_mismatch`` to ``mirror_output3_mismatch``
       hold the extracted mirror bank at every corner and temperature
       over 30 samples, and ``tests/test_signoff_benches.py`` compares the
       sampled sigma with the Pelgrom figure at tt, 27 C. In ptat_bias the
       four rows are met on the schematic, worst -2.06 % at ss, -40 C, with
       single units; the rows after extraction wait for the layout.
   * - DR-6
     - Several pF of MIM on PG make start-up miss 20 us at -40 C, ss.
     - serious
     - At most 1 pF of MIM on PG, further tiles on PC. The start-up device
       stays on to 40 % of the tail current and sinks at least 1.3 uA.
     - Built on the schematic. One mim_tile (0.5 pF) sits on PG, and a
       mim_tile_2x2 on PC. ``startup_time`` is met at every point, worst
       5.76 us at ss, -40 C and 6.32 us at 1.62 V, and the hand analysis
       computes the start-up time from the whole capacitance on PG. The rows
       after extraction wait for the layout.
   * - DR-7
     - A check that reads layouts finds none on a clean checkout, and in a
       fault's copy it reads the clean build.
     - moderate
     - ``make views`` writes the .mag and GDS of every cell from the
       generator's Magic session and the extracted netlists through
       ``signoff extract``. The configuration reads each layout from
       ``build/gds``.
     - Built. ``tests/test_guard_ring_check.py`` builds pnp_array afresh;
       the fault ``guard_ring_deleted`` has ``make views`` as its build.

2. Cases of the second review
=============================

The second review read the plan and the specification and simulated
nothing. Both of its cases hold for the plan as written. The parts that they
bear on are not built yet, so no simulation could show them. Each rule is now
a locked row of the specification, pending until its part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - rule taken into the design
     - covered by
   * - SR-1
     - No binding row measures the output current. A 10 mV systematic OTA
       offset keeps VEB(1x) - VEB(8x) near 53.8 mV while R sees 63.8 mV, so
       every output gives about 1.19 uA and every locked row still passes.
       A wrongly sized R passes in the same way.
     - Project rows on the extracted cell for each output near 1.0 uA at
       tt, 27 C, and for V(S2) - V(E2) against (kT/q) ln 8 at every corner
       and temperature.
     - Built on the schematic. R is sized for 1.00 uA in each source at tt,
       27 C (eight units of 2.09 um). ``output_current`` reads 0.996 to
       0.997 uA at the three corners and ``resistor_voltage_error`` at most
       0.64 % (ff, -40 C). The resistor itself is held to its hand figure by
       the rows of section 3. The rows after extraction wait for the
       layout.
   * - SR-2
     - Self-start is only tested at 1.8 V. A start-up path that pulls PC
       only to 1.05 V starts the cell at 1.8 V and can stall at 1.62 V.
     - The zero-state and start-up benches also run at 1.62 V and 1.98 V
       over every corner and temperature, as project rows with the same
       limits.
     - Built on the schematic. Both rows are met at 1.62 V and 1.98 V at
       every corner and temperature (start-up at most 6.32 us, zero state at
       least 100.0 % of the on-state current). The rows after extraction
       wait for the layout.

3. Figures of the built parts
=============================

The table below compares the dVBE error of pnp_array from the hand analysis
(``python -m oshprim.analysis``, which takes the PNP model's parameters from
an ngspice run of one kit unit) with the
array's own bench in the signoff run of ``make test`` (report in
``build/signoff/ptat_bias/report.json``). The first review expected +1.2 to
+1.4 % at equal emitter currents. Both the hand analysis and the bench give
slightly less when cold, which leaves more room under the 2 % row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand analysis
     - signoff bench
     - limit
   * - clean array, least to greatest over tt, ss, ff and -40, 27, 125 C
     - +1.12 to +1.33 %
     - 1.12 to 1.32 %
     - 2 %
   * - clean array, tt, 27 C
     - +1.189 %
     - 1.187 %
     - 2 %
   * - clean array over mismatch, mean +- 3 sigma of 30 samples at each
       corner and temperature (stretch row ``pnp_array_dvbe_spread``)
     - not computed
     - +0.30 to +2.00 %
     - none
   * - fault ``pnp_one_to_seven_array``, least to greatest
     - -5.18 to -5.38 %
     - 5.18 to 5.38 %
     - must exceed 2 %

The mismatch spread is widest at -40 C, where the upper bound of mean plus
3 sigma reaches 1.95 to 2.00 % at the three corners. The row gates nothing,
but it shows that Q1 and Q2 mismatch moves the PTAT current by up to about
0.8 % on its own (3 sigma), which the core's output_spread row will include.

The split of the clean error at tt, 27 C in the hand analysis is +0.71
points from VAR, +0.31 from ISE and NE, +0.10 from IKF, +0.09 from NF and
-0.06 from BF, with the series resistances below 0.01 points each.

The resistor and the MIM tile are compared with hand figures from the kit's
model equations (``oshprim/passives.py``) in the tables below. The bench
figures come from the signoff run of ``make test`` on the extracted netlists
with wire resistance, through ``oshprim.bench`` with the xhigh_po temperature
coefficient restored. The first table gives R of resistor_array, 1 uA forced
with its low end at 0.7 V, at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - temperature
     - hand, restored
     - bench, restored
     - bench, flat
     - flat against hand
   * - -40 C
     - 61.47 kOhm
     - 61.84 kOhm (+0.59 %)
     - 53.03 kOhm
     - -13.7 %
   * - 27 C
     - 52.45 kOhm
     - 52.81 kOhm (+0.69 %)
     - 53.07 kOhm
     - +1.2 %
   * - 125 C
     - 41.18 kOhm
     - 41.54 kOhm (+0.88 %)
     - 52.81 kOhm
     - +28.3 %

The extracted netlist adds about 0.36 kOhm of strap and head wiring, which the
hand figure leaves out. It is the whole of the error at each point, and it is
the same at tt, ss and ff because no corner of the specification sets the
kit's resistor or capacitor corner. Without the restoration the resistor
reads 13.7 % low at -40 C and 28.3 % high at 125 C, which the row
``resistor_array_resistance`` (2 %) catches.

The second table gives the mismatch and capacitance figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - hand
     - signoff bench
     - limit
   * - sigma of RA / RB - 1 of resistor_pair, 30 samples, tt, -40, 27 and
       125 C (stretch row ``resistor_pair_ratio_spread``)
     - 1.75, 1.88, 2.12 %
     - 1.45, 1.56, 1.75 %
     - none
   * - mim_tile capacitance at 1 MHz, every corner
     - 499.9 fF
     - 504.5 fF (+0.92 %)
     - 3 %
   * - mim_tile_2x2 capacitance at 1 MHz, every corner
     - 1999.6 fF
     - 2020.7 fF (+1.05 %)
     - 3 %

The sampled sigma of the pair is 17 % below the hand figure at every
temperature, within what 30 samples allow (about 13 % for one sigma). The
same seeds are drawn at each temperature, so the shortfall repeats. The MIM
excess is the metal4 to metal3 coupling that Magic extracts through the capm
plate, 4.6 fF in mim_tile with the single via3 column of its top plate.

4. Findings of the schematic probes
===================================

Four probes were run on the schematic of the core outside CI: twelve
mutations, each through ``signoff run --only spec``, a 300-sample mismatch
draw, the benches at the crossings of MOS and resistor corners, and the cell
biasing a public two-stage op-amp. Their findings are listed below with the
fix and the test or run that covers each. The figures after extraction come
from ``signoff run signoff/ptat_bias.toml -v`` on commit ca129fb, which
takes K at 5 um (SIGNOFF PASS, spec 35 of 35, faults 10 of 10), unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - id
     - failing case
     - fix
     - covered by
   * - PR-1
     - The tail copy T drawn twice in the PMOS bank (pattern DCAETTFBGD)
       leaves a normal operating point (1.016 uA out, 9.6 uA of supply), but
       the zero-state run ends in a high-current state at 14 of 27 points,
       up to 4375 % of the on-state current. Both start-up rows ask only
       for 90 %, and the DC benches start from node sets at the on state,
       so no row caught it.
     - Three rows at every corner, temperature and supply:
       ``startup_settling`` (within 10 % by 20 us), ``zero_state_end_error``
       and ``high_state_escape`` (within 10 % 20 us after full supply from
       PG and PC at VSS and NB at VDD, ``benches/high_state.sp``).
     - The fault ``tail_copy_doubled``, on its own extracted layout, clean
       in LVS. It is caught by ``high_state_escape`` at 18 of 27 points
       (4216 % at ff, -40 C, 1.98 V), by ``zero_state_end_error`` at 15 and
       by ``startup_settling`` at 2 (``signoff sim signoff/ptat_bias.toml
       high_state zero_state startup`` on a patched copy of 81f480e, K at
       2.5 um). The arithmetic of the decks is held on
       toy cells in ``tests/test_ptat_bias_benches.py``.
   * - PR-2
     - The OTA's pair with its gates exchanged ends in the same kind of
       state at every point, and only ``startup_time`` at ff, 125 C caught
       it.
     - The rows of PR-1.
     - The fault ``ota_inputs_swapped``, aimed at ``zero_state_end_error``,
       which it misses at 27 of 27 points (482 to 3539 %). In the same kind
       of run on 81f480e ``high_state_escape`` and ``startup_settling``
       missed at 27 of 27 too.
   * - PR-3
     - The cascode gates on PG instead of PC passed every row.
     - None. The cascodes then run as self-cascodes, which still hold the
       outputs, and only the stretch rows move (compliance 1.51 to 1.35 V,
       PSRR 24.4 to 22.3 dB on the schematic).
     - The stretch rows ``output_compliance`` and ``psrr_1mhz`` report the
       difference.
   * - PR-4
     - Removing the 0.5 pF tile on PG moved no figure past rounding.
     - The tile stays. It is stacked over the load bank and costs no area,
       and removing it would change the layout and every extracted figure
       for no measured gain.
     - Nothing further. The tile is in the LVS netlist of ptat_bias.
   * - PR-5
     - The Q2-side source at 7.5 um instead of 7.68 um passed every row.
     - None. The wider source centres the dVBE error of the kit's PNP model
       (DR-3). At 7.5 um ``dvbe_error`` reads 1.40 % instead of 0.22 %,
       still well inside 5 %.
     - ``dvbe_error`` and the faults ``pnp_one_to_seven`` and
       ``pnp_one_to_seven_array``.
   * - PR-6
     - With the cell biasing the op-amp, the ptat_bias output peaked at 3.08
       times its final value on the ramp at ss, -40 C, 1.8 V, and the
       op-amp's tail settled within 10 % only at 12.2 us. After extraction
       the start-up bench read up to 346.8 % at ss, -40 C, 1.98 V. The kick
       tile holds DET high on the ramp, and K, one 2.5 um device, sank less
       than the tile pushes in until the outputs ran past their on state.
     - K widened from 2.5 to 5 um in its own slot, at no area. After
       extraction the peak falls to 200.1 % and the latest settling from
       13.3 to 11.6 us, while the slowest rise to 90 % grows to 11.6 us at
       ff, 125 C, 1.62 V (limit 20 us). Narrower start-up devices raise the
       peak. A second K unit reached 177.5 % on the schematic, but its
       extracted netlist found no operating point at -40 C in several DC
       benches, so it was not taken.
     - ``startup_settling`` and the stretch row ``startup_peak`` at every
       point (table below), and ``studies/startup_overshoot/report.md`` with
       its script ``run.py``, whose readers are held by
       ``tests/test_startup_overshoot_study.py``.
   * - PR-7
     - In a 300-sample draw at ss, -40 C on the schematic, sample 200 found
       no operating point at reltol 1e-6, abstol 1e-15 and vntol 1e-8.
       Newton, gmin and source stepping failed, and ngspice fell back on a
       transient operating point, which the runner rejects.
     - The mismatch deck runs at reltol 1e-5, set when the layout was
       extracted (``studies/tolerance/report.md``), where the deviations
       agree with every converged run at 1e-6 to one step of the sixth
       digit. Sample 200 converges there on both views. A first point at
       1e-3 used as the node set of a 1e-6 run reaches it on the schematic,
       but failed in 6 of 30 samples after extraction, so it was not taken.
     - ``tests/test_mismatch_sample.py`` runs sample 200 on both views and
       requires every figure. Both 300-sample draws gave figures for 300 of
       300 samples, worst 3 sigma 1.73 % on the schematic and 1.71 % after
       extraction (``studies/mismatch_draw/report.md``).
   * - PR-8
     - README 1.3 said that the xhigh_po body is flat over temperature in
       every plain simulation. That holds only for ``libs.tech/combined``,
       the set that signoff loads. ``libs.tech/ngspice`` carries tc1 =
       -1.47e-3 and tc2 = 2.7e-6 on the body instance, which ngspice
       applies.
     - README 1.3 names the model set of every figure and gives what the
       other set shows (0.7105, 1.0116 and 1.5113 uA at ss, -40 C, tt, 27 C
       and ff, 125 C, against 0.6605, 0.9969 and 1.6870 uA).
       ``oshprim.bench`` refuses a header that loads any file of the other
       set, so the coefficient is never counted twice.
     - ``tests/test_bench.py`` (``.lib`` and ``.include`` of the set, alone
       and beside the combined one) and ``studies/model_sets/report.md``,
       written by ``studies/model_sets/compare.py``.
   * - PR-9
     - The start-up study found that the ramp did not start from 0 V on the
       schematic. Under ``uic`` ngspice takes the deck's node sets as
       initial conditions, so PG, PC and NB began at 1.09, 0.92 and 0.46 V
       with VDD at 0 V, and the peak read 363 % where a start from 0 V
       gives 321 % (ss, -40 C, 1.98 V, K at 2.5 um).
     - The deck holds every node of its node sets at 0 V with ``.ic`` for
       the ramp, and prints the starting voltages of PG, PC, NB and DET.
     - ``tests/test_core_analysis.py`` holds each within 50 mV of 0 V on the
       schematic at tt, 27 C.
   * - PR-10
     - With K at 5 um the dvbe deck found no operating point on the
       extracted 1:7 fault at -40 C, at reltol 1e-6 (tt and ss) and at 1e-5
       (ss), so the fault ``pnp_one_to_seven`` could not be judged there.
     - The dvbe deck runs at reltol 1e-5 with a 1e15 ohm shunt on every
       node (1 fA per volt, at the deck's abstol), and all nine runs of the
       fault converge. More Newton iterations and gmin steps did not serve.
       Its figures on the clean cell move by at most 0.00072 points from
       those at 1e-6, against a limit of 5 %.
     - ``studies/tolerance/dvbe.md`` and the fault ``pnp_one_to_seven``.

The start-up figures after extraction are given below at every point, as
``startup_settling`` and ``startup_peak`` of the same run print them, with
K at 5 um. Each cell holds the settling time and the peak at 1.62, 1.8 and
1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - corner
     - temperature
     - settling (us)
     - peak (%)
   * - ss
     - -40 C
     - 11.63, 11.15, 10.73
     - 167.0, 183.7, 200.1
   * - ss
     - 27 C
     - 6.37, 7.89, 8.24
     - 108.7, 119.4, 130.4
   * - ss
     - 125 C
     - 8.66, 7.19, 6.16
     - 100.0, 100.1, 100.1
   * - tt
     - -40 C
     - 11.39, 10.98, 10.63
     - 163.1, 179.4, 195.6
   * - tt
     - 27 C
     - 6.07, 7.37, 7.87
     - 106.7, 117.4, 128.3
   * - tt
     - 125 C
     - 9.94, 8.56, 7.18
     - 100.0, 100.0, 100.0
   * - ff
     - -40 C
     - 11.15, 10.85, 10.57
     - 158.5, 174.3, 190.0
   * - ff
     - 27 C
     - 5.85, 6.79, 7.55
     - 103.8, 114.8, 126.2
   * - ff
     - 125 C
     - 11.55, 10.27, 9.03
     - 100.0, 100.0, 100.0
